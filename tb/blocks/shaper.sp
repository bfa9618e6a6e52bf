* shaper block bench: pulse response, loop gains and output noise
.include corner_tt.spice
.include ../../cells/shaper.spice
.temp 27
.options method=gear reltol=1e-4

* copies of the shaper with a loop probe at one amplifier output
* Keep their passives and bias diode in step with cells/shaper.spice.
.subckt shaper_probe1 out s vref_q vdd vss ibp vinj=0 iinj=0
XMbias ibp ibp vdd vdd sg13_hv_pmos w=10u l=2u
XCa out sum1 cap_cmim w=115.5u l=115.5u
XCa_fb stage1 sum1 cap_cmim w=30.9u l=30.9u
XRa stage1 sum1 vss rppd w=1u l=1116u
Xamp1 vref_q sum1 amp_out vdd vss ibp shaper_amp
Vprobe stage1 amp_out dc 0 ac {vinj}
Iprobe 0 stage1 dc 0 ac {iinj}
XR1 stage1 mid2 vss rppd w=1u l=148u
XR2 s mid2 vss rppd w=1u l=389u
XR3 mid2 sum2 vss rppd w=1u l=389u
XC1 mid2 vss cap_cmim w=79.6u l=79.6u
XC2 s sum2 cap_cmim w=34.6u l=34.6u
Xamp2 vref_q sum2 s vdd vss ibp shaper_amp
.ends shaper_probe1

.subckt shaper_probe2 out s vref_q vdd vss ibp vinj=0 iinj=0
XMbias ibp ibp vdd vdd sg13_hv_pmos w=10u l=2u
XCa out sum1 cap_cmim w=115.5u l=115.5u
XCa_fb stage1 sum1 cap_cmim w=30.9u l=30.9u
XRa stage1 sum1 vss rppd w=1u l=1116u
Xamp1 vref_q sum1 stage1 vdd vss ibp shaper_amp
XR1 stage1 mid2 vss rppd w=1u l=148u
XR2 s mid2 vss rppd w=1u l=389u
XR3 mid2 sum2 vss rppd w=1u l=389u
XC1 mid2 vss cap_cmim w=79.6u l=79.6u
XC2 s sum2 cap_cmim w=34.6u l=34.6u
Xamp2 vref_q sum2 amp_out vdd vss ibp shaper_amp
Vprobe s amp_out dc 0 ac {vinj}
Iprobe 0 s dc 0 ac {iinj}
.ends shaper_probe2

* supplies and references
Vdd vdd 0 3.3
Vref vref_q 0 1.485
Vbuffer buffer_ground 0 1.485

* full-scale and 1/8 steps
Vout out 0 dc 0.7 ac 1 pulse(0.7 0.75 2u 10n 10n 1 2)
Vout_small out_small 0 pulse(0.7 0.70625 2u 10n 10n 1 2)
Ibp ibp 0 20u
Ibp_small ibp_small 0 20u
Xshaper out s vref_q vdd 0 ibp shaper
Xshaper_small out_small s_small vref_q vdd 0 ibp_small shaper

* buffer input load
Rload s buffer_ground 25k
Cload s 0 1p
Rload_small s_small buffer_ground 25k
Cload_small s_small 0 1p

* loop probes, voltage and current injection
Vout_dc out_dc 0 0.7
Ibp_v1 ibp_v1 0 20u
Ibp_i1 ibp_i1 0 20u
Ibp_v2 ibp_v2 0 20u
Ibp_i2 ibp_i2 0 20u
Xprobe_v1 out_dc s_v1 vref_q vdd 0 ibp_v1 shaper_probe1 vinj=1 iinj=0
Xprobe_i1 out_dc s_i1 vref_q vdd 0 ibp_i1 shaper_probe1 vinj=0 iinj=1
Xprobe_v2 out_dc s_v2 vref_q vdd 0 ibp_v2 shaper_probe2 vinj=1 iinj=0
Xprobe_i2 out_dc s_i2 vref_q vdd 0 ibp_i2 shaper_probe2 vinj=0 iinj=1
Rload_v1 s_v1 buffer_ground 25k
Cload_v1 s_v1 0 1p
Rload_i1 s_i1 buffer_ground 25k
Cload_i1 s_i1 0 1p
Rload_v2 s_v2 buffer_ground 25k
Cload_v2 s_v2 0 1p
Rload_i2 s_i2 buffer_ground 25k
Cload_i2 s_i2 0 1p

.control
* operating point
op
let supply_ua = -i(vdd)/6*1e6
let stage1_dc_v = v(xshaper.stage1)
let s_dc_v = v(s)
let s_offset_mv = (v(s)-v(vref_q))*1e3
print supply_ua stage1_dc_v s_dc_v s_offset_mv

* loop gains by Tian's method
ac dec 40 1k 1g
let tv1 = -v(xprobe_v1.amp_out)/v(xprobe_v1.stage1)
let ia1 = -i(v.xprobe_i1.vprobe)
let ti1 = -ia1/(ia1+1)
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac f_cross1 when t1db=0
meas ac ph1 find t1ph when t1db=0
meas ac f_invert1 when t1ph=-180
meas ac t1db_invert find t1db when t1ph=-180
let tv2 = -v(xprobe_v2.amp_out)/v(s_v2)
let ia2 = -i(v.xprobe_i2.vprobe)
let ti2 = -ia2/(ia2+1)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac f_cross2 when t2db=0
meas ac ph2 find t2ph when t2db=0
meas ac f_invert2 when t2ph=-180
meas ac t2db_invert find t2db when t2ph=-180

* stage 1 amplifier gain with its own loads, single-pole region
let a1 = v(xprobe_v1.amp_out)/(v(vref_q)-v(xprobe_v1.sum1))
let a1db = db(a1)
meas ac a1_1meg find a1db at=1e6
let pm_stage1_deg = 180+ph1
let pm_stage2_deg = 180+ph2
let gm_stage1_db = -t1db_invert
let gm_stage2_db = -t2db_invert
let fc_stage1_mhz = f_cross1/1e6
let fc_stage2_mhz = f_cross2/1e6
let gbw_stage1_mhz = 10^(a1_1meg/20)
let a1k_stage1_db = a1db[0]
print gbw_stage1_mhz a1k_stage1_db pm_stage1_deg fc_stage1_mhz gm_stage1_db pm_stage2_deg fc_stage2_mhz gm_stage2_db

* output noise
noise v(s) vout lin 2 300k 301k
setplot noise1
let noise_300k_nv = onoise_spectrum[0]*1e9
print noise_300k_nv

* pulse response, step at 2 us
tran 2n 8u
meas tran s_base find v(s) at=1.9u
meas tran stage1_base find v(xshaper.stage1) at=1.9u
meas tran s_max max v(s) from=2u to=8u
meas tran t_max max_at v(s) from=2u to=8u
meas tran stage1_min min v(xshaper.stage1) from=2u to=8u
meas tran small_base find v(s_small) at=1.9u
meas tran small_max max v(s_small) from=2u to=8u
let s_peak_v = s_max-s_base
let stage1_jump_v = stage1_min-stage1_base
let t_peak_us = (t_max-2.005e-6)*1e6
let s_peak_small_v = small_max-small_base
let small_linearity = 8*s_peak_small_v/s_peak_v
print s_peak_v stage1_jump_v t_peak_us s_peak_small_v small_linearity
.endc
.end
