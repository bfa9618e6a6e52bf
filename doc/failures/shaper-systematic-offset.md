# Shaper amplifier systematic offset

With a 6/8 um mirror the diode side sat at 1.48 V while the driver's gate sat at 0.75 V.
The drain-voltage difference across the mirror and the input pair gave about 1 mV of systematic offset at `s` at typical and 3.2 mV at the fast corner, which would take a large share of the baseline offset after the buffer's gain of 2.
Widening the mirror to 16/12 um lowers its gate voltage to 1.26 V, and the offset at `s` fell to 0.48 mV at typical and 0.81 mV at the fast corner.
The larger area also lowers the random offset from about 0.44 to 0.37 mV (1 sigma, from the kit's mismatch coefficients and the operating point), and the phase margins did not suffer.

Figures are from the block bench `tb/blocks/shaper.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
