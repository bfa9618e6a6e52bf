* model: the transistor channel at 50 fC in each range
.param range_high=0 cal_on=0 ramp=0
.include ../../cells/csa.spice
.include ../../cells/channel.spice
.include ../fixture.spice

* KLU solves the extracted core's large matrix faster
.options klu

Idet in 0 PULSE(0 5u 1u 1n 1n 9n 1)
Vtp tp_drive 0 0

.save v(outp) v(outn) v(vdd)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all
foreach range 0 1
  let level = $range * $supply
  alter vrange dc = $&level
  tran 2n 6u 0 5n
  wrdata channel_pulse_{$range}.txt v(outp) v(outn)
  destroy all
end
.endc
