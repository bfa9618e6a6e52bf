# Shaper amplifier wired with its inputs swapped

The first shaper amplifier put the mirror's diode on the drain of the `inp` device, so `inp` became the inverting input.
Both stages then had positive feedback, and the operating point latched with `stage1` and `s` near 0 V.
With a PMOS pair, a rising `inn` lowers the current into the mirror's output side, which pulls the driver's gate down and the output up.
The diode therefore has to sit on the `inn` device's drain and the driver's gate on the `inp` device's drain.
We swapped the two drains, and both stages settled at `vref_q` with the expected signs at `stage1` and `s`.

Figures are from the block bench `tb/blocks/shaper.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
