* ratio: the charge amplifier alone, 50 fC through the injection capacitor in each range
.include ../cells/csa.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

Vdd vdd 0 {vdd}

* detector, controls through a driver's resistance, test pulse through 50 ohm
Cdet in 0 150p
Vrange range_drive 0 0
Rrange range_drive range 1k
Vcal cal_drive 0 {vdd}
Rcal cal_drive cal 1k
Vtp tp_drive 0 PWL(0 50m 1u 50m 1.02u 0)
Rtp tp_drive tp 50

* The core sits in Xdut as Xcsa with its output, bias inputs and load, as in the channel, so that the
* channel's first guesses name their nets (xdut.out, xdut.ibp_csa, xdut.xcsa.xamp_fold, ...).
.subckt core in range cal tp vdd vss
Xcsa in out range cal tp vdd vss ibp_csa ibn_csa csa
* bias currents from the bench
Iibp ibp_csa vss 20u
Iibn vss ibn_csa 20u
* the pole-zero network's 8 pF (both ranges) into the shaper's virtual ground
Cload out shaper_input 8p
Vshaper_input shaper_input vss {0.45*vdd}
.ends core
Xdut in range cal tp vdd 0 core

* first guesses for the core's nets, from the channel's operating points (make nodeset)
.param ramp=0
.include nodeset_csa.spice

.save v(vdd) v(xdut.out)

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
  meas tran base AVG v(xdut.out) from=0.6u to=1u
  meas tran top MAX v(xdut.out) from=1u to=6u
  meas tran bottom MIN v(xdut.out) from=1u to=6u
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
