* model: the Verilog-A channel at 50 fC in each range
* model/bench.py puts the two .model cards, with the fitted parameters, ahead of these lines.

Cdet in 0 150p
Idet in 0 PULSE(0 5u 1u 1n 1n 9n 1)
Vtp tp_drive 0 0
Rtp tp_drive tp 50

Nlow in tp outp_0 outn_0 channel_low
Cdet_high in_high 0 150p
Idet_high in_high 0 PULSE(0 5u 1u 1n 1n 9n 1)
Nhigh in_high tp outp_1 outn_1 channel_high

.control
* OpenVAF's build of model/channel.va, made in the run folder
pre_osdi channel.osdi
set wr_singlescale
tran 2n 6u 0 5n
wrdata model_pulse_0.txt v(outp_0) v(outn_0)
wrdata model_pulse_1.txt v(outp_1) v(outn_1)
.endc
