* shaper block bench: pulse response, stage 1 gain and output noise
* The loop gains are measured in the channel by the stability bench.
.include corner_tt.spice
.include ../../cells/shaper.spice
.temp 27
.options method=gear reltol=1e-4

* supplies and references
Vdd vdd 0 3.3
Vref vref_q 0 1.485
Vbuffer buffer_ground 0 1.485

* full-scale and 1/8 steps
Vout out 0 dc 0.7 ac 1 pulse(0.7 0.75 2u 10n 10n 1 2)
Vout_small out_small 0 pulse(0.7 0.70625 2u 10n 10n 1 2)
Ibp ibp 0 20u
Ibp_small ibp_small 0 20u
* low range, 1 us
Vrange range 0 0
Vpk0 pk0 0 3.3
Vpk1 pk1 0 0
Xshaper out s vref_q vref_q range pk0 pk1 vdd 0 ibp shaper
Xshaper_small out_small s_small vref_q vref_q range pk0 pk1 vdd 0 ibp_small shaper

* buffer input load
Rload s buffer_ground 25k
Cload s 0 1p
Rload_small s_small buffer_ground 25k
Cload_small s_small 0 1p

.control
* operating point
op
let supply_ua = -i(vdd)/2*1e6
let stage1_dc_v = v(xshaper.stage1)
let s_dc_v = v(s)
let s_offset_mv = (v(s)-v(vref_q))*1e3
print supply_ua stage1_dc_v s_dc_v s_offset_mv

* stage 1 amplifier gain with its own loads, single-pole region
ac dec 40 1k 1g
let a1 = v(xshaper.stage1)/(v(vref_q)-v(xshaper.sum1))
let a1db = db(a1)
meas ac a1_1meg find a1db at=1e6
let gbw_stage1_mhz = 10^(a1_1meg/20)
let a1k_stage1_db = a1db[0]
print gbw_stage1_mhz a1k_stage1_db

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
