# channel: peaking time at the slow corner and gain ratio at the fast corner

The first joined channel (Ca = 20 pF, RC products of 0.41 us) missed two rows in its first full sign-off run.
The low range peaked at 1.275 us at the slow corner (limit 1.25 us), and the gain ratio fell to 3.910 at the fast corner (limit 3.92).
Both came from the charge amplifier's rise in the low range.
Its output is loaded by Ca and about 6 pF of feedback and wiring capacitance, so with the 150 pF detector the low-range loop crosses over at 2.2 MHz and the output rises in about 150 ns (10 to 90%), three times the 50 ns that the plan assumed.
The slow rise delays the peak and costs the low range about 1.2% of its peak at typical and 2.2% at the fast corner, against 0.1% in the faster high range.

We halved Ca to 10 pF (Ca' 0.714 pF, Ra 544 kOhm, still a gain of 14), which takes the loop to 4.3 MHz, and shortened every RC product to 0.389 us.
Stage 2 keeps two equal real poles with R1 = 36.9 kOhm, C1 = 9.15 pF and C2 = 1.65 pF, and its gain rises by 3% to centre full scale.
After the change the gain ratio reads 3.976 at typical, 3.986 at the slow corner and 3.955 at the fast corner, and the low range peaks at 1.013, 1.182 and 0.859 us (runs of `signoff sim signoff/channel.toml ratio|transfer --corner C`, schematic).
The price is stage 1 noise: Ra's current noise now reaches the charge amplifier's output through 10 pF instead of 20 pF, and the high range read 1691 e at the fast corner (1667 e once the shaper input pairs were doubled, see `doc/design_notes.md`).
