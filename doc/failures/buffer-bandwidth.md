# out_buffer: closed-loop bandwidth half the RC pole

The first cut had 8 pF Miller capacitors and a 30 uA input pair, and its differential bandwidth was 0.82 MHz against the 1.6 MHz set by 50 kOhm and 2 pF.
The sg13_hv input pair (100/4 um) runs in moderate inversion with only 0.2 mS, so the loop crossed over at 1.5 MHz, right on the feedback pole, and the phase margin of 104 degrees showed the compensation was far too heavy.
We cut the Miller capacitors and set the nulling resistor to place the zero on the output pole.

Figures are from the block bench `tb/blocks/out_buffer.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
