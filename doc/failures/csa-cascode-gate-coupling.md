# csa: charge lost through the filtered cascode gate

With the PMOS cascode gate low-passed by 9.4 MOhm and 10 pF, a 100 fC step in the low range came out 1.25% short, and the gain ratio was 3.965 against 4.00.
The step on `out` coupled through the cascode's gate-drain overlap into its high-impedance gate and raised the fold node by 0.44 mV for 50 mV at `out`.
The fold node then pulled charge from `in` through the input device's gate-drain capacitance, and the input device's output conductance needed 4.4 uV more at `in`.
Both act like an extra feedback capacitance of about 25 fF that is the same in both ranges, so they pull the ratio down.
The filter was there because the unfiltered reference branch added 0.24 nV/rtHz at 300 kHz.
We now drive the cascode gate from the filtered sink gate through an NMOS follower at 10 uA, which is both quiet and low impedance, and lengthened the cascodes.
The deficit is 0.25% and the gain ratio 4.006 at typical.

Figures are from the block bench `tb/blocks/csa.sp` on the schematic, at typical unless a corner is named; the corner runs swapped its corner file.
