# csa: input device noise from the kit's per-instance gate resistance

The first cut drew the input device as one instance (w=4800u, l=1u, ng=480), and .noise gave 1.58 nV/rtHz at 300 kHz referred to the detector, where 0.65 nV/rtHz was expected from the channel noise alone.
The breakdown showed 0.78 nV/rtHz from the gate resistance and 0.64 nV/rtHz each from the bulk and well resistances of that one device.
The kit's hv model adds a fixed gate resistance (rgo, 35 Ohm) to every instance whatever its width, and a bulk resistance that scales with the finger count over the width.
A real array of 480 fingers strapped in metal has far less gate resistance, so the single instance overstated the noise.
We split the device into 16 instances of 300 um with 30 um fingers, which is how the array is drawn anyway.
The input device now contributes 0.94 nV/rtHz at 300 kHz (channel 0.61, 1/f 0.58, induced gate noise 0.33), and the total is 1.01 nV/rtHz in the low range.
The extracted layout has to keep the gate connection as strapped as the schematic assumes, otherwise this noise returns.

Figures are from the block bench `tb/blocks/csa.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
