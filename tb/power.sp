* power: supply and bias-input power at idle, from a transient after a converged operating point
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

Idet in 0 0
Vtp tp_drive 0 0

.save v(vdd) i(vdd) i(vbench)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
op
tran 10n 10u 0 100n
let supply_current = 0 - i(vdd)
let bias_current = 0 - i(vbench)
meas tran supply_avg AVG supply_current from=5u to=10u
meas tran bias_avg AVG bias_current from=5u to=10u
meas tran supply_volts AVG v(vdd) from=5u to=10u
let power_mw = supply_volts * (supply_avg + bias_avg) * 1000
let supply_ma = supply_avg * 1000
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
.endc
.end
