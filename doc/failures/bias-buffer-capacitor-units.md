# Bias and buffer capacitors too large to draw

A review of the netlists before drawing the shaper, buffer and bias found four capacitors that no drawing could
hold: the bias block's 20 pF gate filter (115.5 um square) and 79 pF `vref_q` filter (230 um square), and the
buffer amplifier's two 6 pF Miller capacitors (63 um square). Magic's cap_cmim generator stops at 30 um a side,
and the kit's MIM.g rule allows 5625 um² a device, as the core's own filters had shown (design review, row 12).
They were sized as single devices before that limit was known, and only the core had been changed.

Each is now an array of the 1 pF unit (25.77 um square) written as separate instances: 20 and 79 units in the
bias block, six on each side of the buffer. The totals move by under 1% (79.37 to 79.0 pF, 5.96 to 6.0 pF), the
`vref_q` pole from 167.2 to 168.0 Hz (`tb/blocks/bias.sp`, schematic), and the channel's rows hold
(`signoff run signoff/channel.toml`, extracted core). Every capacitor of the channel is now a unit of 30 um or
less.

The first sign-off run after the change failed the two baseline rows for a figure in range: the deepest
excursion below the baseline went from exactly 0 to 0.012 mV at the fast corner, and signoff read a figure a
hundred times under its 1 mV limit as one printed in volts. The deck prints mV (`tb/baseline.sp`), so the bench
declares its two figures `as_printed`; the limit is unchanged.
