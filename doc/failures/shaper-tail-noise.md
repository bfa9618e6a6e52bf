# Stage-1 tail noise through the input pair

Stage 1 of the pole-zero-cancelled shaper needed a quieter amplifier, so we raised its tail from 60 to 180 uA.
The amplifier's own share of the high-range ENC fell, but the bias block's share rose from 227 to 319 e at
typical, and the three largest new terms were the shaper's bias diode and the two bias-block devices that feed
it. The tail mirrors the 20 uA diode by 9, so its current carries nine times the diode's noise current. That
noise moves the tail node, and the input pair's gate capacitance (about 2 pF a side at 800 um²) couples the
tail node into `sum1`, where it counts like signal charge. With a 60 uA tail the same path was three times
smaller and hidden among the other terms.

The fix is a low-pass on stage 1's bias gate: one 11.8 MOhm rhigh unit and four 1 pF MIM units to `vdd`, a pole
near 3.4 kHz. The high-range ENC at typical went from 1396 to 1371 e, and the bias share back to about its old
value.

Figures are from `signoff sim signoff/channel.toml noise --corner tt` on the shaper's schematic and the
extracted core, with the noise shares that `measure/noise.py` prints.
