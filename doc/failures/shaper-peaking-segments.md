# Peaking segments that did not scale

## Binary segments

The plan switched one base and two binary segments of Ra, C1 and C2, because the RC products it asks for
(0.13, 0.39, 0.64 and 0.88 us) are linear in the code. The charge amplifier's rise, the amplifiers' poles and
the buffer's pole do not scale with the code, and at 0.5 us they stretch the pulse's rise less than the binary
weights assume: the 0.5 us setting peaked at 0.356 us at typical in the high range and 0.31 to 0.34 us at the
fast corner, under the row's 0.375 us, while 1, 1.5 and 2 us were met. The segments were made non-binary, with
a longer base, so that each setting's RC products land where the fixed delays leave the peak at its nominal
time.

## Ra's body capacitance

The first non-binary Ra was 1 um wide rppd. Its body capacitance, spread along some 2 MOhm at 2 us, delays the
feedback current like an extra pole, so the stage-1 differentiator acted as if its time constant were longer,
and the 1.5 and 2 us settings peaked some 22% higher than full scale. The 0.5 um wide bars have half the area
for the same resistance, and the peaks came back to within a few % of the 1 us value.

## Full scale at each setting

With the narrow Ra the segments still held each setting's full-scale peak apart: at typical 0.966 V at 1 us,
1.057 V at 1.5 us (over the 5% row) and 1.174 V at 1.5 us on the fast corner (over the 15% row). The peak of a
CR-RC² pulse follows the ratio of the differentiator's time constant to the integrator's, and its time both
of them. We fitted the three Ra segments and the three C1, C2 segments together to those two targets at the
four settings, from the measured peaks and times and the ideal shaper's sensitivities (peak as the ratio to the
power 0.68). One step of that fit put every setting within 0.7% of 1.0 V at typical and within 3% of the
middle of its peaking-time band at typical. C1 and C2 now use a second unit size in the pk0 segment, so that
no setting needs a fraction of a unit.

Figures are from `signoff sim signoff/channel.toml settings transfer --corner tt,slow,fast`, shaper schematic
and extracted core.

## The crossings

At the crossing of slow transistors, -40 C and 3.0 V with best-case passives (`cold_fast_passives`) the high
range peaks at 0.373 us at the 0.5 us setting and at 1.498 us at 2 us, under the rows' 0.375 and 1.5 us; every
sign-off corner and the four other crossings hold them (`make crossings`, extracted core). The spread over the
crossings, 0.373 to 0.561 us and 1.498 to 2.291 us in the high range, fits inside each band, so the settings
are off centre rather than too wide. They cannot be centred with the present segments: every element is a base
plus two segments, so each time constant at 2 us is the sum of those at 1 and 1.5 us less that at 0.5 us, and
lengthening 0.5 and 2 us together needs 1 or 1.5 us lengthened too. Both are close to their upper bounds at
`hot_low_supply_slow_passives` (1.223 us against 1.25 at 1 us, 1.826 against 1.875 at 1.5 us). A way out is a
term that no sum of segments gives, for instance keeping one of the buffer's two shunt units in at 0.5 us, which
lengthens that setting alone, with Ra's base raised to restore its full scale. Not tried yet; the misses are
listed in `signoff/pending` as `crossing_peaking_high`.
