# Design notes: where the channel departs from the plan

The channel keeps the plan's blocks and ports. The points below are where the built circuit differs from the
plan's values, with the reason for each. Each figure names its run and says whether it comes from the
schematic or the extracted core.

## Pole-zero-cancelled shaper

The plan's CR stage (Ca = 10 pF, Ca' = 0.714 pF, Ra = 544 kOhm) turned the core's slow decay into an
undershoot of about 0.5% of full scale. The shaper's input network is now made of copies of the core's
feedback branches, from the same rhigh and cap_cmim units: four low-range copies (2 pF and nine rhigh units
each) in the low range, one low and one high copy (6 pF and three units) in the high range. Copy 1 is always
in; copies 2 to 4 and the high copy each have an NMOS series switch at both ends and, when parked, are held at
`vrep` (a replica of the core's output level) at the `out` end and at `vref` at the `sum1` end, so that a
parked copy carries no charge across a range change. The network feeds stage 1 four times the charge in the
low range and once in the high range, whatever the shape of the core's decay, because both are built from the
same distributed rhigh line. The high copy uses the 1 pF unit, not the core's 1.3% larger high-range unit,
which brings the gain ratio to 4.008 at typical (`ratio` bench of `signoff run signoff/channel.toml`, commit
75b0eb3, extracted core).

Stage 1's feedback is Ca' = 0.38 pF (15.88 um unit) with Ra in a base and two segments, 0.5 um wide rppd.
Its gain from `out` is 8 pF / 0.38 pF = 21. Its amplifier has nine tail fingers (180 uA) and mirror loads
scaled with them (`doc/failures/shaper-stage1-offset.md`), and its bias gate is low-passed by one rhigh unit and
4 pF (`doc/failures/shaper-tail-noise.md`). Stage 2 is the multiple-feedback low-pass with R1 = 46.6 kOhm and
R2 = R3 = 80.6 kOhm (gain 1.73), and C1, C2 switched by the code with C1 / C2 = 3.48.

| Setting (us) | pk0, pk1 | Ra (kOhm) | Ra Ca' (us) | C1 (pF) | C2 (pF) |
|---|---|---|---|---|---|
| 0.5 | 0, 0 | 493 | 0.19 | 4.27 | 1.23 |
| 1 | 1, 0 | 1081 | 0.41 | 9.04 | 2.60 |
| 1.5 | 0, 1 | 1731 | 0.66 | 16.02 | 4.60 |
| 2 | 1, 1 | 2319 | 0.88 | 20.79 | 5.97 |

The segments are not the plan's binary weights: the fixed delays (the core's rise, the amplifiers' and the
buffer's poles) do not scale with the code, and the values were fitted so that every setting gives 1.0 V at
full scale at typical (`doc/failures/shaper-peaking-segments.md`). Ra's segments are bypassed by
transmission gates, whose on-resistance sits in series with hundreds of kOhm. C1's segments are switched at
their `vss` end; C2's segments by wide NMOS switches at `sum2`, inside stage 2's loop. A parked segment of
either is shorted across itself by a small hold switch, so that it neither loads its node nor floats
(`doc/failures/shaper-parked-segments.md`). At 0.5 us the buffer's 2 pF shunt capacitors are switched out
and shorted to the outputs.

The network passes DC: the core's output sits 0.6 to 0.8 V below `vref_q`, and the current of the 26.5 MOhm
network would lift stage 1 by Ra times that current. A replica of the core's output level (an NMOS of one input
finger, 30/1 um, at the input device's current density, 12 uA) drives a matched rhigh path from `mid2` to
`vrep` (2.51, 2.10 and 1.00 MOhm segments, switched at the `vrep` end with the code), which takes Ra / R1 times
that current out of `mid2`, so `s` stays at `vref_q`. The mean differential baseline of 30 mismatch samples is
-0.8, 0.0 and -2.8 mV at typical, slow and fast (`offset` bench of `signoff run signoff/channel.toml`, commit
75b0eb3, extracted core), and the offset row holds.

The shaper amplifiers' input pairs are 400/2 um (800 um² a side), twice the plan's minimum. With 400 um² the
baseline offset reached -19.4 mV (mean minus 3 sigma of 30 samples) at the fast corner, because stage 2's
offset reaches the output with a gain of 7.4 (`signoff sim signoff/channel.toml offset --corner fast`,
schematic, before the pole-zero network).

### Area estimate

The shaper is not drawn yet. Its units, counted from `cells/shaper.spice`, are 61 MIM units (14 in the network,
Ca', 4 for the tail filter, 20 each in C1 and C2, and the two Miller capacitors), 30900 um² of plate or
0.059 mm² at the core's 31 um array pitch, and 43 rhigh units (39 in the network, the tail filter and three
short DC-path bars), 147 mm of 0.5 um bar. At the core's rhigh pitch (182.2 um bars, 0.98 um apart, rows
184 um tall) the rhigh and rppd bars take about 0.15 mm². The transistors' gates add up to 3800 um², about
0.015 mm² with their diffusion and spacing. The shaper thus needs about 0.23 mm² of units, and some 0.3 mm²
with its wiring and guard rings, about one and a half times the drawn core (0.22 mm²). This is an estimate
from the netlist and the core's pitches, not a drawing.

## Charge amplifier

The input device is 16 instances of 300/1 um (4800 um in all). The kit adds a fixed gate resistance to each
instance, so one instance of 4800 um overstates the gate-resistance noise that a strapped array has
(`doc/failures/csa-gate-resistance-noise.md`). The PMOS cascode gate is driven by an NMOS follower from the
filtered sink gate, because a filtered high-impedance cascode gate coupled the output step back into `in`
(`doc/failures/csa-cascode-gate-coupling.md`). The source's 300 ohm degeneration puts `ibp` about 2 V below
`vdd`, so the bias block's sink must work down to 0.8 V at the slow corner (`tb/blocks/csa.sp`, schematic).
The open-loop gain is 98.5 dB in the low range and 97.8 dB in the high range at typical (same bench, `make blocks`). No capacitor on `out` was needed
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
time. At the 0.5 us setting NMOS switches in series with the two 2 pF shunt capacitors open, as the plan's
review asked (its row 21), and hold switches driven by the buffer's own inverters short the parked capacitors
to their outputs; the differential loop then keeps 72 degrees at typical and 69 at the fast corner
(`stability`, pm_buffer_dm_050_deg, sign-off run of commit 75b0eb3). The common-mode loop senses the outputs
outside the amplifier core, so that the stability bench can break it at the core's outputs.

`vref` comes from a 20-unit rppd divider through an NMOS follower whose gate is lifted by a matched diode at
the tap, so the follower's Vgs cancels and `vref` sits within 5.2 mV of 0.45 vdd from 3.0 to 3.6 V. `vref_q`
is 12 MOhm of rhigh with 79 pF, a pole of 168 Hz at typical (both from `tb/blocks/bias.sp`, schematic, `make blocks`). Its noise is 1.5 nV/rtHz at 50 kHz at typical but 2.25 nV/rtHz at
the fast corner, over the plan's 2 nV/rtHz (`tb/blocks/bias.sp`, schematic); the bias block's whole share of
the ENC is 268 e in the high range at the fast corner (`noise` bench of the sign-off run of commit 75b0eb3,
extracted core). The bias block holds about 0.1 mm² of MIM for these two filters, which the plan did not count.
Both filter capacitors and the buffer's 6 pF Miller capacitors are arrays of the 1 pF unit, so that the blocks
can be drawn (`doc/failures/bias-buffer-capacitor-units.md`).

## Supply current

At 3.3 V and typical the channel takes 10.95 mW from the supply and the bias input, against the
specification's 14 mW and the plan's 11.5 mW for the pole-zero shaper (`power` bench of `signoff run
signoff/channel.toml`, commit 75b0eb3). Before the pole-zero shaper it took 10.5 mW, of which the charge
amplifier drew 2.23 mA, the shaper 0.44 mA, the buffer 0.34 mA and the bias block 0.15 mA (block benches of
that shaper). The 0.45 mW more are stage 1's tail, 180 uA where it was 60 uA, and the replica's 12 uA, as
designed; the block benches were not rerun for a new split.

## Simulation aids

Every bench runs with `rshunt=1e13` and `pivrel=1e-2`, and the bench fixture includes `tb/nodeset.spice`,
first guesses as lines in `vdd` fitted to the three corners (`make nodeset`). They cover the nets that keep their
names at a redraw: the channel's own nets, the nets labelled in a drawn block's top cell and every net that
carries its schematic name, 136 of them. A net that the extraction names by its position gets no guess, and
neither do the six nets that the static pins move by 0.1 V or more (the switched segments' inner plates, the
DC path's switched taps and the buffer's hold nodes). A deck that ramps the supply from zero sets `ramp = 1`,
which makes every guess 0 V. With those guesses Newton converges at once in all 181 ngspice runs of the
sign-off, faults included; gmin stepping, which opens the charge amplifier's 100 MOhm loop, is never reached
(`make convergence RUNS=build/signoff/channel` after `signoff run signoff/channel.toml` of commit 75b0eb3;
`doc/failures/channel-operating-point.md`). The core's own ratio bench (`signoff/csa.toml`) places the core as
`xdut.xcsa`, as the channel does, and takes the core's guesses from `tb/nodeset_csa.spice`, which `make nodeset`
writes beside the channel's; its runs at tt, slow and fast then converge by Newton iteration alone too
(`signoff sim signoff/csa.toml ratio --corner tt,slow,fast`, extracted core). The 1e13 ohm shunts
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
gain a0 and unity-gain frequency f_unity, closed by cf and rf of the selected range, with a share of its step
that settles with its own time constant (the loaded output's slow part); the test pulse injects through
c_inject when `cal_on` is set. Stage 1 of the shaper takes the network's current k (cf d/dt + 1/rf) times the
core's output, so its zero sits on the core's own feedback pole and the tail cancels, as the replica network
does on chip; only gain_cr = k cf / Ca' is fitted in each range. Ra Ca' (tau_cr), Ra's lag from its body
capacitance (tau_ra) and stage 1's amplifier follow, then the two-pole stage (gain_lp, tau_lp, q_lp) with its
amplifier's pole, and the buffer as a second-order section with gain 2, whose poles change at 0.5 us where the
shunt capacitors leave. `range_high`, `cal_on`, `pk0` and `pk1` are parameters, because the pins are static;
each peaking setting has its own time constants.

The model bench (`model/bench.py`, run by `signoff run` at every corner) fits every parameter from block runs
on the extracted core, never from the channel's output pulse:

| Run | Parameters |
|---|---|
| 50 fC step of the core with the shaper as its load, low range at 150 and 300 pF, high range at 150 pF | a0 from the gain at the two detector capacitances, cf of each range from its gain, f_unity and the settling share from the rise |
| 125 us of the same step in each range | rf of each range, from the decay between 20 and 120 us |
| 50 mV test pulse in the low range | c_inject, against the detector's step |
| AC of the shaper with the buffer as its load, 1 kHz to 30 MHz, both ranges and every setting | stage 1 from `stage1 / out`, the two-pole stage from `s / stage1` |
| AC of the buffer with its output load, shunt capacitors in and out | the buffer's gain and poles, its operating point for out_cm |

The model then runs the 50 fC pulse in each range at every setting beside the transistor channel. At 1 us its
peak is 0.01 to 0.42% from the transistors' over the three corners and both ranges, and at the other settings
at most 0.40% (`model` bench of `signoff run signoff/channel.toml`, commit 75b0eb3, extracted core), against the
specification's 3%. The first attempts at this extraction, and why they failed, are in
`doc/failures/model-extraction.md`.

The model has no clipping, no noise and no offset, and its lumped rf does not follow the rhigh line's delayed
discharge, which the network on chip is built to cancel and the model cancels by construction (the datasheet's
section Rate says what the transistor channel leaves after a pulse). The records that
run on it (`make model-linearity`, `make model-calibration`, `make model-rate`) are only valid inside the
transistors' linear range, which the twice-full-scale run found to reach at least twice full scale at typical
and slow.
