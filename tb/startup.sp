* startup: 10 us supply ramp, low range, baseline settling over 25 ms
.param range_high=0 cal_on=0 ramp=1
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

Idet in 0 0
Vtp tp_drive 0 0

.save v(outp) v(outn)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
tran 1u 25m 0 20u
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup_baseline.txt diff
.endc
.end
