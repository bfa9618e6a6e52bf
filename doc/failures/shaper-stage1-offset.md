# Stage-1 offset after the tail was tripled

To make stage 1 of the pole-zero-cancelled shaper quieter, its amplifier got nine tail fingers (180 uA) in place
of three, with the mirror load left at the three-finger width. The load then ran at three times its designed
current density, its gate sat higher than the output driver's gate needs at the output stage's own current, and
the amplifier took a systematic input offset to balance the two. Stage 1 multiplies that offset by its noise
gain, and the channel's nominal differential baseline moved to about 36 mV at the fast corner, over the
offset row's 20 mV before any mismatch.

The fix scales the mirror loads with the tail (`w = 16u * fingers / 3` in `shaper_amp`), so that the load's
current density, and with it the gate level handed to the output driver, is the same for every tail. The
nominal baseline went back to a few mV (-1.1 mV at typical, -2.6 mV at the fast corner).

Figures are from `signoff sim signoff/channel.toml offset --corner tt,slow,fast --samples 0`, shaper schematic
and extracted core.
