# bias: vref_q noise above 2 nV/rtHz at 50 kHz

The first `vref_q` filter was 16 MOhm of 1 um wide rhigh, built from four units, and 55 pF of cap_cmim.
A lumped RC of those values gives 1.9 nV/rtHz at 50 kHz, but the bench showed 2.4 nV/rtHz.
The rhigh line's own body capacitance (about 1.5 pF) shorts its far sections above a few kHz, so the noise current into the capacitor rises above 4kT/R, and splitting the resistor into units shows this where one lumped instance would hide it.
We moved to 0.5 um wide rhigh, which has less body capacitance for its resistance, and to 12 MOhm with 79 pF, which keeps the pole at 105 Hz at the slow corner.
The noise is now 1.5 nV/rtHz at 50 kHz at typical and 2.25 nV/rtHz at the fast corner.

Figures are from the block bench `tb/blocks/bias.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
