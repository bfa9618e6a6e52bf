* stability: the channel's bench circuit for the loop probes
* measure/stability.py inserts a Tian probe at each amplifier's output and sweeps every loop.
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

Idet in 0 0
Vtp tp_drive 0 0

