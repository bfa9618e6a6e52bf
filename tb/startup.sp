* startup: 10 us supply ramp, low range, baseline settling over 25 ms
.param range_high=0 cal_on=0 ramp=1
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

Idet in 0 0
Vtp tp_drive 0 0

.save v(outp) v(outn)

* a tight truncation-error check for the start-up's fast events, see the tran line
.options trtol=1

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
* Steps of at most 5 us, and a tight truncation-error check (trtol=1, set above .control): stage 1 of the
* shaper leaves its rail with a few us of ringing once vref_q passes about 0.5 V, and with 20 us steps and the
* default check ngspice lost its time step there (fast corner, and the hot crossing at 3.0 V).
tran 1u 25m 0 5u
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup_baseline.txt diff
.endc
.end
