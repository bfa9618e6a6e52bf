# out_buffer: amplifier noise past the feedback pole

With 2.5 pF Miller capacitors and a 40 uA tail the buffer reached 1.35 MHz, but its output noise was 150 uV rms (1 kHz to 100 MHz), against about 115 uV from its resistors alone.
The feedback capacitors make the noise gain about 1.5 above 1.6 MHz, so the amplifier's own noise, including the Miller nulling resistor's, was integrated out to the 8.8 MHz loop crossover and formed a 20 nV/rtHz tail.
We doubled the tail and load currents and raised the Miller capacitors to 6 pF, which brings the crossover to 5.6 MHz.
The output noise is now 130 uV rms at typical, for a bandwidth of 1.2 MHz and 40 uA more supply current.

Figures are from the block bench `tb/blocks/out_buffer.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
