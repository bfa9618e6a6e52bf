* offset: differential baseline at idle, from a transient after a converged operating point
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

Idet in 0 0
Vtp tp_drive 0 0

.save v(outp) v(outn) v(xdut.s) v(xdut.vref) v(xdut.vref_q) v(xdut.xshaper.stage1)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
op
tran 10n 20u 0 100n
let diff = v(outp) - v(outn)
meas tran base AVG diff from=10u to=20u
meas tran wander PP diff from=10u to=20u
let baseline_mv = base * 1000
let wander_mv = wander * 1000
echo "baseline_mv = $&baseline_mv"
echo "baseline_wander_mv = $&wander_mv"

* each stage's share, for the datasheet
let stage1_shift = v(xdut.xshaper.stage1) - v(xdut.vref_q)
let s_shift = v(xdut.s) - v(xdut.vref)
meas tran stage1_avg AVG stage1_shift from=10u to=20u
meas tran s_avg AVG s_shift from=10u to=20u
let stage1_mv = stage1_avg * 1000
let s_mv = s_avg * 1000
let buffer_mv = baseline_mv - 2 * s_mv
echo "stage1_offset_mv = $&stage1_mv"
echo "s_offset_mv = $&s_mv"
echo "buffer_offset_mv = $&buffer_mv"
.endc
.end
