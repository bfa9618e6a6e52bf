* offset: differential baseline at idle, from a transient after a converged operating point
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

Idet in 0 0
Vtp tp_drive 0 0

.options method=gear reltol=1e-4
.save v(outp) v(outn)

.control
op
tran 10n 20u 0 100n
let diff = v(outp) - v(outn)
meas tran base AVG diff from=10u to=20u
meas tran wander PP diff from=10u to=20u
let baseline_mv = base * 1000
let wander_mv = wander * 1000
echo "baseline_mv = $&baseline_mv"
echo "baseline_wander_mv = $&wander_mv"
.endc
.end
