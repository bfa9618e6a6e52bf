# Operating points of the benches outside the channel deck

Checking every ngspice run of the sign-off for gmin and source stepping (`measure/convergence.py`) found three
kinds of bench that never had the channel's first guesses working for them, and one that they broke.

## The model's block decks

The shaper's and the buffer's AC decks of the model bench (`tb/model/shaper_ac.sp`, `tb/model/buffer_ac.sp`)
went through gmin stepping, which failed, and then source stepping, in every operating point at every corner.
The decks include the bias block but not the charge amplifier, so the bias block's two outputs for the charge
amplifier, `ibp_csa` and `ibn_csa`, were left open: those nodes went to 0 V and to the supply, about 1.3 and
2.2 V from the channel's guesses, and Newton did not converge from there. A run with every guess
removed failed the same way. Each deck now loads the two pins with a diode of the charge amplifier's reference
geometry (PMOS 15/2 um, NMOS 40/5 um), and every operating point of the model bench converges by Newton alone
at tt, slow and fast (`signoff sim signoff/channel.toml startup model --corner tt,slow,fast`, extracted core).

## The core's own ratio bench

`tb/csa_ratio.sp` of `signoff/csa.toml` had no guesses, and all its operating points used gmin stepping. It
cannot include the channel's guesses, because ngspice stops on a guess for a node that the deck does not have.
`make nodeset` now also writes `tb/nodeset_csa.spice`, the guesses for the core's nets, its input, output and
bias pins, and the bench places the core as `xdut.xcsa` with its bias sources and its load inside `xdut`, as the
channel does. With only the core's inner nets guessed the slow corner still stepped; with its output and bias
pins too, tt, slow and fast converge by Newton alone (`signoff sim signoff/csa.toml ratio --corner
tt,slow,fast`, extracted core). The bench's load is now the pole-zero network's 8 pF in place of the old CR
stage's 10 pF, and its gain ratio reads 4.014 to 4.021.

## The twice-full-scale deck

`make overrange` ran `tb/blocks/overrange.sp` on the schematic core, and the channel's guesses, which carry the
extracted core's net names, stopped it with a `.nodeset` syntax error before any analysis. The deck moved to
`tb/records/overrange.sp` and runs through `signoff sim tb/records.toml overrange` on the extracted core at tt
and slow, like the other transistor records.

## The crossings target

`signoff sim` ends with an error wherever a row misses at a corner it runs, and at the crossings the rows bound at
typical alone always do, so `make crossings` stopped before it wrote its page. The recipe now goes on to
`measure/crossings.py`, which leaves those rows out, judges the others and fails on any value that is missing.
