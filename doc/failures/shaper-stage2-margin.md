# Stage 2 phase margin once stage 1 had its bandwidth

The first amplifier had a GBW of about 35 MHz, well under the 60 MHz that stage 1 needs.
Raising it to 70 MHz (a wider, shorter driver at 150 uA and a 0.72 pF Miller capacitor) left stage 1 with 80 degrees but dropped stage 2 to 60 degrees.
Stage 2 runs the same core at a feedback factor near 0.6, because C2 dominates the summing node, so its crossover sits near 40 MHz where the output pole and the mirror doublet cost phase.
We raised the nulling resistor from 3 to 5 kOhm, which moves the Miller zero into the left half plane near the crossover.
Beyond about 7 kOhm the zero flattens the loop gain and the crossover runs out past 100 MHz, where the margin collapses, so 5 kOhm keeps room for the rppd spread.
Stage 2 now has 73 degrees at typical, 66 at the fast corner and 82 at the slow one.

Figures are from the block bench `tb/blocks/shaper.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
