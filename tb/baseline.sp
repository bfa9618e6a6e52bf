* baseline: deepest excursion below the baseline from 5 us to 1 ms after a full-scale pulse, each range
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* full scale of electrons in 10 ns, set per range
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
  let charge = 100e-15 * (1 + 3 * $range)
  let level = charge / 10n
  alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]

  * fine steps over the pulse, then at most 1 us
  tran 10n 1001u 0 1u
  let diff = v(outp) - v(outn)
  meas tran base AVG diff from=0.6u to=1u
  meas tran top MAX diff from=1u to=6u
  meas tran low MIN diff from=6u to=1001u
  meas tran high MAX diff from=6u to=1001u
  meas tran t_low MIN_AT diff from=6u to=1001u

  * a pulse of the wrong sign shows as a negative peak, and a negative peak as a deep excursion
  let peak = top - base
  let below = base - low
  if peak lt 0
    let below = 1
  end
  if below lt 0
    let below = 0
  end
  let below_mv = below * 1000
  let above_mv = (high - base) * 1000
  let t_low_us = (t_low - 1u) * 1e6
  if $range = 0
    echo "undershoot_low_mv = $&below_mv"
    echo "overshoot_low_mv = $&above_mv"
    echo "undershoot_low_at_us = $&t_low_us"
  else
    echo "undershoot_high_mv = $&below_mv"
    echo "overshoot_high_mv = $&above_mv"
    echo "undershoot_high_at_us = $&t_low_us"
  end
  destroy all
end
.endc
.end
