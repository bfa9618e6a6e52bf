* out_buffer block bench: gain, bandwidth, offset, common mode, loop margins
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
Xbuffer s vref outp outn vdd 0 ibp out_buffer
Cloadp outp 0 5p
Cloadn outn 0 5p
Rload outp outn 100k

* copy with Tian probes at the core outputs
.subckt buffer_probed s vref outp outn vdd vss ibp coreoutp coreoutn
Xbias_p ibp ibp vdd vdd sg13_hv_pmos w=10u l=2u
Xcopy bn ibp vdd vdd sg13_hv_pmos w=10u l=2u
Xbias_n bn bn vss vss sg13_hv_nmos w=5u l=2u
Xinput_s s summing_p vss rppd w=2u l=192.9u
Xinput_ref vref summing_n vss rppd w=2u l=192.9u
Xfeedback_p1 outn feedback_p vss rppd w=2u l=192.9u
Xfeedback_p2 feedback_p summing_p vss rppd w=2u l=192.9u
Xfeedback_n1 outp feedback_n vss rppd w=2u l=192.9u
Xfeedback_n2 feedback_n summing_n vss rppd w=2u l=192.9u
Xshunt_p1 outn summing_p cap_cmim w=25.77u l=25.77u
Xshunt_p2 outn summing_p cap_cmim w=25.77u l=25.77u
Xshunt_n1 outp summing_n cap_cmim w=25.77u l=25.77u
Xshunt_n2 outp summing_n cap_cmim w=25.77u l=25.77u
Xamp summing_p summing_n coreoutp coreoutn cmfb bn vdd vss buffer_amp
Xcmfb outp outn vref cmfb bn vdd vss buffer_cmfb
.ends buffer_probed

Vdd2 vdd2 0 {supply}
Vs2 s2 0 {reference}
Xprobed s2 vref loopp loopn vdd2 0 ibp2 corep coren buffer_probed
Ibias2 ibp2 0 20u
Cloop_p loopp 0 5p
Cloop_n loopn 0 5p
Rloop loopp loopn 100k
* voltage probes (return side at the core, forward side at the loads)
Vprobe_p loopp corep dc 0 ac 0
Vprobe_n loopn coren dc 0 ac 0
Iprobe_p 0 loopp dc 0 ac 0
Iprobe_n 0 loopn dc 0 ac 0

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

* differential loop: voltage then current injection
alter vprobe_p acmag=0.5
alter vprobe_n acmag=-0.5
ac dec 40 1k 1g
let vx = v(corep)-v(coren)
let vy = v(loopp)-v(loopn)
let tv = -vx/vy
set voltage_run = $curplot
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=0.5
alter iprobe_n acmag=-0.5
ac dec 40 1k 1g
let ix = i(vprobe_p)-i(vprobe_n)
let ti = ix/(1-ix)
let tdm = ({$voltage_run}.tv*ti-1)/({$voltage_run}.tv+ti+2)
let tdm_db = db(tdm)
let tdm_phase = 180/pi*cph(tdm)
meas ac loop_dm_db find tdm_db at=1k
meas ac ugf_dm_hz when tdm_db=0 fall=1
meas ac phase_dm find tdm_phase when tdm_db=0 fall=1
let pm_dm_deg = 180 + phase_dm
print pm_dm_deg

* common-mode loop
alter iprobe_p acmag=0
alter iprobe_n acmag=0
alter vprobe_p acmag=0.5
alter vprobe_n acmag=0.5
ac dec 40 1k 1g
let vx = v(corep)+v(coren)
let vy = v(loopp)+v(loopn)
let tv = -vx/vy
set voltage_run = $curplot
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=0.5
alter iprobe_n acmag=0.5
ac dec 40 1k 1g
let ix = i(vprobe_p)+i(vprobe_n)
let ti = ix/(1-ix)
let tcm = ({$voltage_run}.tv*ti-1)/({$voltage_run}.tv+ti+2)
let tcm_db = db(tcm)
let tcm_phase = 180/pi*cph(tcm)
meas ac loop_cm_db find tcm_db at=1k
meas ac ugf_cm_hz when tcm_db=0 fall=1
meas ac phase_cm find tcm_phase when tcm_db=0 fall=1
let pm_cm_deg = 180 + phase_cm
print pm_cm_deg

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
