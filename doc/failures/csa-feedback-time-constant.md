# csa: feedback decay too short at the fast corner

The first cut's low range decayed with an effective 84.5 us at the fast corner (`transfer`, tau_f_us, measured from
21 to 121 us after the pulse), which is 98.8 times that corner's 0.855 us peaking time, under the 100 times that
the specification asks for. R times Cf of the kit's values was 100 us there, and the low range decays faster than
that product because its 9-unit rhigh line carries about 3 pF to the substrate, more than its 2 pF of Cf.

We made every feedback rhigh unit 25% longer (3644 um straight instead of the 9.44 MOhm bent unit), so both
branches keep one time constant and the 9:3 unit counts stay. `transfer` now prints tau_f_over_tpeak_low and
tau_f_over_tpeak_high. The fast corner reads 140 and 149, the other corners and all five crossings more
(`signoff sim signoff/channel.toml transfer --corner fast` and doc/crossings.md, schematic).

The low range's decay is not a single exponential, because of the same line capacitance. At typical it falls
with 280 us over the first 100 us, 176 us from 50 to 250 us and 138 us after 300 us; at the fast corner 120, 86
and 75 us, with a small undershoot near 1 ms (scratch runs of the tt and fast circuits, schematic). The shaper
sees only the first microseconds, where the decay is slowest. ENC, start-up and gain ratio were rerun after the
change: ENC moved by less than 1%, and start-up at the slow corner took 9.2 ms instead of 8.7 ms.
