* out_buffer block bench: gain, bandwidth, offset, common mode, noise
* The loop gains are measured in the channel by the stability bench.
.include corner_tt.spice
.include ../../cells/out_buffer.spice
.temp 27
.options method=gear reltol=1e-4

.param supply=3.3 reference=1.485

* buffer under test
Vdd vdd 0 {supply}
Vref vref 0 {reference}
Vs s 0 dc {reference} ac 1 pulse({reference} {reference+0.5} 1u 0.4u 0.4u 3u 10u)
Ibias ibp 0 20u
Vpk0 pk0 0 {supply}
Vpk1 pk1 0 0
Xbuffer s vref outp outn pk0 pk1 vdd 0 ibp out_buffer
Cloadp outp 0 5p
Cloadn outn 0 5p
Rload outp outn 100k


.control
set noaskquit
op
let supply_ua = -i(vdd)*1e6
print supply_ua
let cm_error_mv = ((v(outp)+v(outn))/2 - v(vref))*1e3
let offset_mv = (v(outp)-v(outn))*1e3
print cm_error_mv offset_mv
print v(outp) v(outn) v(xbuffer.cmfb) v(xbuffer.bn) v(xbuffer.xamp.first_p) v(xbuffer.xamp.tail) v(xbuffer.summing_p) v(xbuffer.xcmfb.cm)

* differential closed-loop response
ac dec 40 1k 1g
let gain = (v(outp)-v(outn))
let gain_mag = abs(gain)
meas ac gain_diff find gain_mag at=1k
let gain_phase_deg = cph(gain)*180/pi
meas ac phase_lowfreq find gain_phase_deg at=1k
let bwlevel = gain_diff/sqrt(2)
meas ac bw_3db_hz when gain_mag=bwlevel fall=1

* output noise, differential
noise v(outp,outn) vs dec 20 1k 100meg 1
let noise_out_uv_rms = onoise_total*1e6
print noise_out_uv_rms
noise v(outp,outn) vs lin 1 100k 100k
let noise_out_100k_nv = onoise_spectrum*1e9
print noise_out_100k_nv

* step of 0.5 V at s
tran 5n 8u
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2 - v(vref)
meas tran vd_before find vd at=0.9u
meas tran vd_high find vd at=4u
let gain_step = (vd_high - vd_before)/0.5
print gain_step
meas tran outp_high find v(outp) at=4u
meas tran outn_high find v(outn) at=4u
meas tran cm_swing_max max vc from=0.9u to=8u
meas tran cm_swing_min min vc from=0.9u to=8u
.endc
.end
