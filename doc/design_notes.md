# Design notes: where the channel departs from the plan

The channel keeps the plan's blocks and ports. The points below are where the built circuit differs from the
plan's values, with the reason for each. Each figure names its run and says whether it comes from the
schematic or the extracted core.

## Shaper input capacitor and RC products

Ca is 10 pF instead of 20 pF (Ca' 0.714 pF, Ra 544 kOhm, gain still 14), and every RC product is 0.389 us
instead of 0.41 us. With 20 pF the charge amplifier's low range rose in about 150 ns instead of 50 ns, which
pushed the slow corner's peaking time past 1.25 us and cost the low range up to 2.2% of its peak at the fast
corner, enough to move the gain ratio under 3.92. `doc/failures/channel-peaking-and-ratio.md` has the numbers.
Stage 2 now uses R1 = 36.9 kOhm, R2 = R3 = 100 kOhm, C1 = 9.15 pF and C2 = 1.65 pF. C1 returns to `vss`
rather than `vref_q`, so that its signal current does not disturb the high-impedance quiet reference.

The shaper amplifiers' input pairs are 400/2 um (800 um² a side), twice the plan's minimum. With 400 um² the
baseline offset reached -19.4 mV (mean minus 3 sigma of 30 samples) at the fast corner, because stage 2's
offset reaches the output with a gain of 7.4. With 800 um² it is -15.4 mV
(`signoff sim signoff/channel.toml offset --corner fast`, schematic).

## Charge amplifier

The input device is 16 instances of 300/1 um (4800 um in all). The kit adds a fixed gate resistance to each
instance, so one instance of 4800 um overstates the gate-resistance noise that a strapped array has
(`doc/failures/csa-gate-resistance-noise.md`). The PMOS cascode gate is driven by an NMOS follower from the
filtered sink gate, because a filtered high-impedance cascode gate coupled the output step back into `in`
(`doc/failures/csa-cascode-gate-coupling.md`). The source's 300 ohm degeneration puts `ibp` about 2 V below
`vdd`, so the bias block's sink must work down to 0.8 V at the slow corner (`tb/blocks/csa.sp`, schematic).
The open-loop gain is 98.4 dB in the low range and 97.6 dB in the high range at typical (same bench). No capacitor on `out` was needed
for stability with `in` open.

## Feedback time constant and gain ratio

Every feedback rhigh unit is a straight 3644 um bar of 0.5 um (11.8 MOhm), 25% longer than the plan's bent
9.44 MOhm unit, so the low range decays with 140 times its peaking time at the fast corner instead of 98.8
times on the schematic, and 143 times on the extracted core (`doc/failures/csa-feedback-time-constant.md`). The low range still has 9 units and the high range 3.
The six high-range capacitor units are 25.94 um square, 1.3% over the 1 pF unit, which centres the gain ratio
against the low range's slower rise and the drawn core's coupling (`doc/failures/channel-gain-ratio-terms.md`).

## Drawn core

`layout/csa.tcl` draws `csa` from the kit's generators in three groups stacked in one column, 372 by 594 um
(0.22 mm², csa.area_um2 of `signoff run signoff/csa.toml`) with the routing, about twice the plan's estimate, because the rhigh row and the MIM arrays are
larger than counted there:

| Group | Contents | Size (um) |
|---|---|---|
| resistors, bottom | one rhigh row of 316 bars of 182.2 um at a 0.98 um pitch: the 12 feedback units of 20 bars in the order L L H L L L H L L H L L with dummy bars at both ends, then the two gate filters of two 16-bar units each | 315 x 197 |
| amplifier, middle | the NMOS sink with its reference inside, the input array of 16 instances with a dummy at each end and gates strapped at both ends of every finger, the PMOS cascode and its follower, the PMOS source of 11 instances with its reference finger in the middle, the rppd units | 300 x 156 |
| capacitors, top | the 3 x 3 feedback array (injection unit in the centre, low-range units on either side, high-range units above and below) in a ring of 16 dummy units, the 30 gate-filter units, the range and calibration switches | 341 x 181 |

`in` reaches the three groups through one Metal5 strap on the left edge and `out` through one on the right
edge, so the two never run side by side. `high`, `gp` and `gn` cross the amplifier in Metal5. The drawn
high-range units sit at positions 3, 7 and 10 of the resistor row, so the two branches' centroids differ by
about 4 um. The generators' `w` is the width of one finger, not the total.

The extraction (`parasitics` bench of `signoff/csa.toml`, extracted core) gives 5.17 fF between `in` and
`out`, 1.12 pF from `in` to every other net and 0.42 pF on `out`, against the plan's 5 fF, 2 pF and 0.5 pF. Of
the 5.17 fF, 5.07 fF is the edge capacitance of the two low-range units themselves (2.5 fF each in a scratch
extraction of one lone unit), so this budget cannot be met with the generator's 1 pF unit. It moves the gain ratio by
about 0.25%, and the ratio rows on the extracted core hold it. The extracted `in` (1.12 pF) is over the
schematic's 0.5 pF estimate, mostly the input array's gate straps; the ENC rows include it.

## Output buffer and bias

The buffer's closed-loop bandwidth is 1.2 MHz at typical rather than the 1.6 MHz of its RC pole
(`tb/blocks/out_buffer.sp`, schematic). We traded the
last 0.4 MHz for lower amplifier noise (`doc/failures/buffer-noise.md`), which adds 15 to 40 ns to the peaking
time. The common-mode loop senses the outputs outside the amplifier core, so that the stability bench can break
it at the core's outputs.

`vref` comes from a 20-unit rppd divider through an NMOS follower whose gate is lifted by a matched diode at
the tap, so the follower's Vgs cancels and `vref` sits within 5 mV of 0.45 vdd from 3.0 to 3.6 V. `vref_q`
is 12 MOhm of rhigh with 79 pF, a pole of 167 Hz at typical (both from `tb/blocks/bias.sp`, schematic). Its noise is 1.5 nV/rtHz at 50 kHz at typical but 2.25 nV/rtHz at
the fast corner, over the plan's 2 nV/rtHz (`tb/blocks/bias.sp`, schematic); the bias block's whole share of
the ENC is 259 e in the high range at the fast corner (`noise` bench). The bias block holds about 0.1 mm² of
MIM for these two filters, which the plan did not count.

## Supply current

At 3.3 V and typical the channel draws 3.16 mA from `vdd` plus the 20 uA bias input, 10.5 mW against the
14 mW limit (`signoff sim signoff/channel.toml power --corner tt`). The charge amplifier takes 2.23 mA, the
shaper 0.44 mA, the buffer 0.34 mA and the bias block 0.15 mA (block benches).

## Simulation aids

Every bench runs with `rshunt=1e13` and `pivrel=1e-2`, and the bench fixture includes `tb/nodeset.spice`, a
first guess for every node of the channel as a line in `vdd` fitted to the three corners (`make nodeset`).
With those guesses Newton converges at once in every run of the sign-off; gmin stepping, which opens the charge
amplifier's 100 MOhm loop, is never reached (`doc/failures/channel-operating-point.md`). The guesses carry the
extracted core's net names, so they must be made again after any change of the drawing. The 1e13 ohm shunts
move the baseline by about 0.04 mV (two offset samples rerun by hand from the sign-off decks with and without
them, schematic). Every deck also sets `optran` so that, should Newton iteration and gmin and source stepping
all fail, ngspice's transient operating point runs for 20 ms instead of its default 10 us, long enough for the
12 MOhm filters to settle.

The pulse and idle decks (transfer, ratio, offset, power) solve with KLU (`.options klu`), which halves the run
time of the extracted core against the default sparse solver, with the same figures to five digits (ratio
bench at typical, extracted core). The noise bench keeps the default solver, because KLU breaks `.noise`, and so
does the start-up bench, whose 25 ms power-up took 41 s at the fast corner with the default solver and had
not finished after 12 minutes with KLU (scratch runs of the sign-off deck, extracted core). The 2 ms recovery
record keeps it too: with KLU its run had not finished after 10 minutes, against 94 s with the default solver
(scratch runs of `tb/records/recovery.sp`, extracted core). The ENC sweep saves its transient nodes with
`save` inside `.control` and clears them after each run, because a `.save` card in the deck stops `.noise`
with "no data saved".

## Verilog-A model

`model/channel.va` is the channel as a chain of linear stages. The charge amplifier is one pole with open-loop
gain a0 and unity-gain frequency f_unity, closed by cf and rf of the selected range; the test pulse injects
through c_inject when `cal_on` is set. The shaper is the CR stage (gain_cr, tau_cr) followed by its
amplifier's closed loop as a second-order section, then the two-pole stage (gain_lp, tau_lp, q_lp) and one pole
for its amplifier. The buffer is a second-order section with gain 2. `range_high` and `cal_on` are parameters,
because the pins are static.

The model bench (`model/bench.py`, run by `signoff run` at every corner) fits every parameter from block runs
on the extracted core, never from the channel's output pulse:

| Run | Parameters |
|---|---|
| 50 fC step of the core with the shaper as its load, low range at 150 and 300 pF, high range at 150 pF | a0 from the gain at the two detector capacitances, cf of each range from its gain, f_unity from the low range's rise |
| 125 us of the same step in each range | rf of each range, from the decay between 20 and 120 us |
| 50 mV test pulse in the low range | c_inject, against the detector's step |
| AC of the shaper with the buffer as its load, 1 kHz to 30 MHz | the CR stage from `stage1 / out`, the two-pole stage from `s / stage1`, fitted from 3 kHz to 5 MHz |
| AC of the buffer with its output load | the buffer's gain and poles, its operating point for out_cm |

The model then runs the 50 fC pulse in each range beside the transistor channel. Its peak is 0.30 to 1.03%
from the transistors' over the three corners and both ranges (`signoff sim signoff/channel.toml model --corner
tt,slow,fast`), against the specification's 3%. The model peaks 7 to 20 ns early, mostly because the
amplifier's rise has a slow tail that one pole does not follow. The first attempts at this extraction, and
why they failed, are in `doc/failures/model-extraction.md`.

The model has no clipping, no noise and no offset. The records that run on it (`make model-linearity`,
`make model-calibration`, `make model-rate`) are only valid inside the transistors' linear range, which the
twice-full-scale run found to reach at least twice full scale at typical and slow.
