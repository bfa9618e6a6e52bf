# channel: operating points lost in mismatch samples

The first whole sign-off runs lost one to three of the 150 mismatch runs, always a different sample after each
circuit change. Newton iteration, gmin stepping and source stepping all failed, and ngspice fell back to its
transient operating point, which by default runs for only 10 us. In one slow-corner sample that fallback
"succeeded" with `vref_q` still at 7 mV and `in` at 20 mV, because the 12 MOhm and 19 MOhm filters had not
charged, and the ratio bench read a gain ratio of 0. We then gave the solver first guesses for a dozen main
nodes, 1e13 ohm shunts and a larger pivot tolerance (`rshunt=1e13 pivrel=1e-2` in `signoff/channel.toml`),
and a 20 ms transient fallback (`optran 1 1 1 10u 20m 0` in every deck). Two runs still reached their
operating point through that fallback.

With the 25% longer feedback resistors it got worse: the nominal slow corner itself fell back, and slow sample
15 of the ratio bench found no operating point at all ('timestep too small' in the fallback).

## What Newton loses

The node is the charge amplifier's input, `in`, and with it `out` and the feedback chains. At the slow corner
the low range's feedback is 155 MOhm, 6.4 nS. Gmin stepping hangs a conductance from every node to ground and
lowers it step by step; as long as it is larger than the feedback's, it pulls `in` down harder than the
feedback can pull it up, so the loop is open and `out` sits at the supply. A run with a fixed `gshunt` of
3 nS to 20 nS shows exactly that state (`out` at 3.0 V, `in` near 0 V, `vref_q` dragged down through its own
12 MOhm). The stepping must then cross the point where the amplifier comes out of saturation with 95 dB of
gain, and at the slow corner it stalls there (at 7.2 nS). Source stepping fails in its own first gmin steps.

It is neither a second stable state nor a floating node. Every run that converged, by any route, found the same
operating point, and the start-up bench, which powers the channel up from zero in a transient, settles to that
same baseline (-0.65 mV at the slow corner). Partial first guesses only moved the failures around: a dozen
extra guesses on the feedback chains and the bias block fixed one sample and broke another, and each variant
we tried over the 63 ratio runs of the three corners still lost one to three of them.

## Fix

We give the solver first guesses for every node of the channel, 106 of them, each a line in `vdd` fitted to
the operating points at the three corners (`tb/nodeset.spice`, written by `make nodeset`, included by the
fixture). Newton then converges at once, with no gmin stepping and no fallback, in all 63 ratio runs and all 90
offset runs of the three corners, and in every run at the five crossings (scratch harness over the ratio decks,
`signoff sim signoff/channel.toml offset`, `make crossings`, schematic). The shunts, the pivot tolerance and
the 20 ms fallback stay as a safety net. The guesses must be regenerated after a circuit change that moves a
node by more than about 0.1 V or renames it. A guess for a node that no longer exists stops ngspice with a
syntax error, because each guess is an expression in `vdd`.

## Guesses that survive a redraw

A guess for every node made each drawing a source of stale guesses: the extraction of a drawn block names the
nets that match no schematic net by their position (`net_305_82_189_63`), and those names change with any
redraw. We first kept only the channel's own nets and the ports of its blocks, 12 guesses. With them every
operating point of the sign-off fell back to gmin stepping, and one slow offset sample found none. The core's
inner nets are what Newton needs: the folded cascode's internal levels and the feedback chains' taps.

`make nodeset` now keeps the channel's nets, the bench nets on its ports, the nets labelled in a drawn block's
top cell, and every net inside a block that carries its schematic name, and drops every net named by its
position (`measure/nodeset.py`). A schematic name survives a redraw, because the extraction names each net that
matches the schematic after it.

The peaking code then broke it again. Two static pins select the shaper's segments, and a parked segment's inner
plate sits at a level that the code sets: the plate of a switched C1 segment is at `vss` when the segment is in
and at `mid2` when it is parked, 1.5 V apart, and the DC path's switched rhigh taps and the buffer's hold nodes
move as far. A guess right at 1 us is wrong by volts at the other settings, and every run at another setting
went through gmin stepping. `make nodeset` now also finds the operating point at the three other settings and
in the high range, each started from the 1 us point, and gives no guess for a node that any of them moves by
0.1 V or more (six nets). The runs at every setting then converge at once (`signoff sim signoff/channel.toml
settings transfer --corner tt,slow,fast`, no gmin or source stepping in any log).
