# Stage-2 phase margin with parked peaking segments

The first switched stage 2 left an unselected C2 segment hanging on `s` through its capacitor, with its
series switch open and its inner plate floating. The floating plate is not free: the open switch's junction and
overlap capacitance tie it to `vss`, so each parked segment put a capacitive divider on `s`, the amplifier's
output. That load lowered the output pole, and the stage-2 loop's phase margin fell from 73 to about 60 degrees
at typical, close to the 55 degree row and under it at the fast corner.

The fix holds every parked segment across its own capacitor: a small NMOS, driven by the inverted code pin,
shorts a parked C2 segment's inner plate to `s` and a parked C1 segment's to `mid2`. A parked segment then
carries no voltage, loads neither node and stores no charge across a change of setting. Stage 2 came back to
73.5 degrees at typical and 66 at the fast corner (`stability` bench, 1 us setting).

Figures are from `signoff sim signoff/channel.toml stability --corner tt,fast`, shaper schematic and extracted
core.
