* ratio: 50 fC through the injection capacitor in each range
.param range_high=0 cal_on=1 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

* tp sits at 50 mV from the operating point and falls in 20 ns
Vtp tp_drive 0 PWL(0 50m 1u 50m 1.02u 0)
Idet in 0 0

.save v(vdd) v(outp) v(outn)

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
  let diff = v(outp) - v(outn)
  meas tran base AVG diff from=0.6u to=1u
  meas tran top MAX diff from=1u to=6u
  meas tran bottom MIN diff from=1u to=6u
  let rise = top - base
  let fall = base - bottom
  set rise_$range = "$&rise"
  set fall_$range = "$&fall"
  destroy all
end

* electrons must give a positive pulse in both ranges
let right_sign = ($rise_0 gt $fall_0) & ($rise_1 gt $fall_1)
echo "peak_50fc_low_v = $rise_0"
echo "peak_50fc_high_v = $rise_1"
if right_sign
  let ratio = $rise_0 / $rise_1
else
  let ratio = 0
  echo "wrong output polarity"
end
echo "gain_ratio = $&ratio"
.endc
.end
