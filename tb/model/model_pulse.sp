* model: the Verilog-A channel at 50 fC in each range, at each peaking setting
* model/bench.py puts the eight .model cards, with the fitted parameters, ahead of these lines.

Vtp tp_drive 0 0
Rtp tp_drive tp 50

* one detector and one model instance a setting and range
Cdet_050_0 in_050_0 0 150p
Idet_050_0 in_050_0 0 PULSE(0 5u 1u 1n 1n 9n 1)
N050_0 in_050_0 tp outp_050_0 outn_050_0 channel_050_0
Cdet_050_1 in_050_1 0 150p
Idet_050_1 in_050_1 0 PULSE(0 5u 1u 1n 1n 9n 1)
N050_1 in_050_1 tp outp_050_1 outn_050_1 channel_050_1
Cdet_100_0 in_100_0 0 150p
Idet_100_0 in_100_0 0 PULSE(0 5u 1u 1n 1n 9n 1)
N100_0 in_100_0 tp outp_100_0 outn_100_0 channel_100_0
Cdet_100_1 in_100_1 0 150p
Idet_100_1 in_100_1 0 PULSE(0 5u 1u 1n 1n 9n 1)
N100_1 in_100_1 tp outp_100_1 outn_100_1 channel_100_1
Cdet_150_0 in_150_0 0 150p
Idet_150_0 in_150_0 0 PULSE(0 5u 1u 1n 1n 9n 1)
N150_0 in_150_0 tp outp_150_0 outn_150_0 channel_150_0
Cdet_150_1 in_150_1 0 150p
Idet_150_1 in_150_1 0 PULSE(0 5u 1u 1n 1n 9n 1)
N150_1 in_150_1 tp outp_150_1 outn_150_1 channel_150_1
Cdet_200_0 in_200_0 0 150p
Idet_200_0 in_200_0 0 PULSE(0 5u 1u 1n 1n 9n 1)
N200_0 in_200_0 tp outp_200_0 outn_200_0 channel_200_0
Cdet_200_1 in_200_1 0 150p
Idet_200_1 in_200_1 0 PULSE(0 5u 1u 1n 1n 9n 1)
N200_1 in_200_1 tp outp_200_1 outn_200_1 channel_200_1

.control
* OpenVAF's build of model/channel.va, made in the run folder
pre_osdi channel.osdi
set wr_singlescale
tran 2n 6u 0 5n

* the 1 us pulses keep the names that measure/plots.py reads
wrdata model_pulse_0.txt v(outp_100_0) v(outn_100_0)
wrdata model_pulse_1.txt v(outp_100_1) v(outn_100_1)
foreach setting 050 150 200
  foreach range 0 1
    wrdata model_pulse_{$setting}_{$range}.txt v(outp_{$setting}_{$range}) v(outn_{$setting}_{$range})
  end
end
.endc
