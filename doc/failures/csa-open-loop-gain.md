# csa: open-loop gain below 80 dB in the first cut

The first cut of csa_amp gave 78 dB of loop gain at 1 mHz, below the 80 dB that the ranges' charge deficit needs.
The cascoded sink sat with only 0.22 V across its bottom device, right at its saturation voltage, and both cascodes were 0.5 um long, so the output resistance was about 200 kOhm on each side.
We raised the drop across the sink to 0.3 V (15 kOhm in the reference branch of the wide-swing mirror) and lengthened the cascodes (NMOS 2 um, PMOS 1.5 um).
The gain is now 98.7 dB at typical, 100.9 dB at the slow corner and 93.3 dB at the fast corner.
The sink still has only about 0.04 V of margin over its saturation voltage at the fast corner, where `out` sits at 0.58 V.

Figures are from the block bench `tb/blocks/csa.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
