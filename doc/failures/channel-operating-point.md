# channel: operating points lost in mismatch samples

The first whole sign-off runs lost one to three of the 150 mismatch runs, always a different sample after each circuit change.
Newton iteration ran the rppd and rhigh units far past their voltage limits, gmin and source stepping failed, and ngspice fell back to its transient operating point, which by default runs for only 10 us.
In one slow-corner sample that fallback "succeeded" with `vref_q` still at 7 mV and `in` at 20 mV, because the 12 MOhm and 19 MOhm filters had not charged, and the ratio bench read a gain ratio of 0.
We give the solver first guesses for the main nodes (`.nodeset` in `tb/fixture.spice`), add 1e13 ohm shunts and a larger pivot tolerance (`rshunt=1e13 pivrel=1e-2` in `signoff/channel.toml`), and let the transient fallback run for 20 ms (`optran 1 1 1 10u 20m 0` in every deck).
Skipping gmin and source stepping and going straight to the 20 ms fallback was tried too, and lost more than 30 runs to 'timestep too small'.
The sign-off run now completes every sample; two of them reach their operating point through the 20 ms fallback.
