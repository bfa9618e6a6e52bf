# Start-up bench lost its time step

With the pole-zero-cancelled shaper the start-up bench stopped with "timestep too small" (trouble with node
`ibias`) at 0.76 ms at the slow corner in one sign-off run, at 0.36 ms at the hot crossing at 3.0 V, and, once
the steps were cut to 5 us, at 0.30 ms at the fast corner. Which run failed changed with the operating-point
guesses and the step limit, so the solver, not the circuit, stopped.

A run of the hot crossing with every block's main nodes saved showed what happens there: while `vref_q` is
still charging through its 12 MOhm filter, stage 1 of the shaper sits at its lower rail, and when `vref_q`
passes about 0.5 V stage 1 leaves the rail with a few us of damped ringing (0.53 to 0.26 V and back, about
2.5 us a period), then follows `vref_q` up. Steps of 20 us jump onto that edge, and the truncation-error check
let them, until Newton found no point near it.

The bench now limits steps to 5 us and sets a tight truncation-error check (`.options trtol=1` in
`tb/startup.sp`, default 7). With both it runs at tt, slow and fast and at the five crossings; the settling
times move by under 0.03 ms against the runs that finished before (`signoff sim tb/crossings.toml startup`
with the three corners and five crossings, extracted core). The operating-point guesses were also made 0 V for
a deck that ramps the supply (`ramp = 1`), so that the start-up's operating point at zero supply needs no gmin
stepping. Stage 1's ringing is a large-signal event of the start-up alone; at the operating point its loop has
93 to 104 degrees of phase margin (`stability`).
