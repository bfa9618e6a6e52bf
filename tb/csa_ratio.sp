* ratio: the charge amplifier alone, 50 fC through the injection capacitor in each range
.include ../cells/csa.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

Vdd vdd 0 {vdd}

* bias currents from the bench
Iibp ibp 0 20u
Iibn 0 ibn 20u

* detector, controls through a driver's resistance, test pulse through 50 ohm
Cdet in 0 150p
Vrange range_drive 0 0
Rrange range_drive range 1k
Vcal cal_drive 0 {vdd}
Rcal cal_drive cal 1k
Vtp tp_drive 0 PWL(0 50m 1u 50m 1.02u 0)
Rtp tp_drive tp 50

* the shaper's 10 pF input capacitor into its virtual ground
Cload out shaper_input 10p
Vshaper_input shaper_input 0 {0.45*vdd}

Xcsa in out range cal tp vdd 0 ibp ibn csa

.save v(vdd) v(out)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all
foreach range 0 1
  let range_level = $range * $supply
  alter vrange dc = $&range_level
  tran 2n 6u 0 5n
  meas tran base AVG v(out) from=0.6u to=1u
  meas tran top MAX v(out) from=1u to=6u
  meas tran bottom MIN v(out) from=1u to=6u
  let rise = top - base
  let fall = base - bottom
  set rise_$range = "$&rise"
  set fall_$range = "$&fall"
  destroy all
end

* electrons must raise out in both ranges
let right_sign = ($rise_0 gt $fall_0) & ($rise_1 gt $fall_1)
echo "step_50fc_low_v = $rise_0"
echo "step_50fc_high_v = $rise_1"
if right_sign
  let ratio = $rise_0 / $rise_1
else
  let ratio = 0
  echo "wrong output polarity"
end
echo "gain_ratio = $&ratio"
.endc
.end
