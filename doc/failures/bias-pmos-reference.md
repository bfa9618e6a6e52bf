# bias: PMOS reference current off by 2 to 8 %

The first PMOS reference was a stacked pair of PMOS diodes fed by an NMOS sink without a cascode, because the stack left too little room for one at 3.0 V and -40 C.
That sink ran at 1.1 V drain against the reference diode's 0.8 V, so `ibn_csa` came out 1.4 % high at 3.3 V and 2.6 % high at 3.6 V, and the level-shift current that feeds the `vref` follower was off by the same amount, which moved `vref` by 15 to 23 mV.
We replaced the stack with a low-voltage cascode (a separate small PMOS diode biases the cascode gate), so every NMOS sink can keep its cascode.
The first size of that bias diode (1/2 um) left the lower reference device at 0.18 V, inside triode, and the copies with more drain voltage ran 8 % high.
A longer bias diode (1/6 um) leaves it 0.47 V, and `ibn_csa` now holds 20.00 to 20.02 uA from 3.0 to 3.6 V with `vref` within 5 mV of 0.45 vdd.

Figures are from the block bench `tb/blocks/bias.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
