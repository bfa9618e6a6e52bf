* overrange: twice full scale in each range, each stage's excursion from its baseline
.param range_high=0 cal_on=0 ramp=0
.include ../../cells/csa.spice
.include ../../cells/channel.spice
.include ../fixture.spice

Idet in 0 PULSE(0 0 1u 1n 1n 9n 1)
Vtp tp_drive 0 0

.save v(vdd) v(outp) v(outn) v(xdut.out) v(xdut.xshaper.stage1) v(xdut.s)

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
  let charge = 200e-15 * (1 + 3 * $range)
  let level = charge / 10n
  alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]
  tran 2n 8u 0 5n
  let diff = v(outp) - v(outn)
  foreach node xdut.out xdut.xshaper.stage1 xdut.s outp outn diff
    meas tran base AVG v($node) from=0.6u to=1u
    meas tran top MAX v($node) from=1u to=8u
    meas tran bottom MIN v($node) from=1u to=8u
    let up = top - base
    let down = bottom - base
    echo "range $range $node: baseline $&base V, excursion $&down to $&up V"
  end
  destroy all
end
.endc
.end
