* recovery: the differential output after 10 times full scale in each range, to the end of a long run
.param range_high=0 cal_on=0 ramp=0
.include ../../cells/csa.spice
.include ../../cells/channel.spice
.include ../fixture.spice

* KLU is left out: on this bench it needed more than twice the Newton iterations of the default solver,
* and its 2 ms run took over six times as long

* 10 ns current pulse of electrons, set per range
Idet in 0 PULSE(0 0 1u 1n 1n 9n 1)
Vtp tp_drive 0 0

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

  * 1 pC low, 4 pC high
  let charge = 1e-12 * (1 + 3 * $range)
  let level = charge / 10n
  alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]

  * the undershoot returns over hundreds of us, so 500 ns steps at most over 2 ms
  tran 50n 2m 0 500n
  let diff = v(outp) - v(outn)
  write recovery_{$range}.raw diff
  destroy all
end
.endc
.end
