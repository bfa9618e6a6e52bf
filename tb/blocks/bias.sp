* bias block bench: mirror currents, vref, vref_q, output resistance, noise
.include corner_tt.spice
.include ../../cells/bias.spice
.temp 27
.options method=gear reltol=1e-4

.param supply=3.3

Vdd vdd 0 {supply}
Vload vload 0 {supply}
Iref 0 ibias 20u
Iprobe 0 vref dc 0 ac 1
Xbias ibias vref vref_q vdd 0 ibp_csa ibn_csa ibp_shaper ibp_buffer bias

* loads: PMOS diodes to the supply, NMOS diode to ground, each through an ammeter
Vmeter_csa load_csa ibp_csa 0
Xload_csa load_csa load_csa vload vload sg13_hv_pmos w=10u l=2u
Vmeter_shaper load_shaper ibp_shaper 0
Xload_shaper load_shaper load_shaper vload vload sg13_hv_pmos w=10u l=2u
Vmeter_buffer load_buffer ibp_buffer 0
Xload_buffer load_buffer load_buffer vload vload sg13_hv_pmos w=10u l=2u
Vmeter_ibn ibn_csa load_ibn 0
Xload_ibn load_ibn load_ibn 0 0 sg13_hv_nmos w=5u l=2u

.control
set noaskquit
op
let ibp_csa_ua = i(vmeter_csa)*1e6
let ibp_shaper_ua = i(vmeter_shaper)*1e6
let ibp_buffer_ua = i(vmeter_buffer)*1e6
let ibn_csa_ua = i(vmeter_ibn)*1e6
let supply_ua = -i(vdd)*1e6
let vref_v = v(vref)
let vref_q_v = v(vref_q)
let vref_error_mv = (v(vref)-0.45*v(vdd))*1e3
let vref_tap_mv = (v(vref)-v(xbias.tap))*1e3
print ibp_csa_ua ibp_shaper_ua ibp_buffer_ua ibn_csa_ua supply_ua
print vref_v vref_q_v vref_error_mv vref_tap_mv
print v(ibias) v(xbias.nbottom) v(xbias.ptop) v(xbias.pcascode) v(xbias.shifted) v(load_csa) v(load_ibn)

ac dec 20 1 10meg
let zout = abs(v(vref))
meas ac vref_rout_100k_ohm find zout at=100k
meas ac vref_rout_1meg_ohm find zout at=1meg
let quiet_ratio = abs(v(vref_q)/v(vref))
meas ac vref_q_pole_hz when quiet_ratio=0.70711

noise v(vref_q) iprobe lin 1 50k 50k
let vref_q_noise_50k_nv = onoise_spectrum*1e9
print vref_q_noise_50k_nv
noise v(vref_q) iprobe lin 1 100k 100k
let vref_q_noise_100k_nv = onoise_spectrum*1e9
print vref_q_noise_100k_nv
noise v(vref) iprobe lin 1 100k 100k
let vref_noise_100k_nv = onoise_spectrum*1e9
print vref_noise_100k_nv

* supply ends
foreach vsupply 3.0 3.6
alter vdd dc=$vsupply
alter vload dc=$vsupply
op
echo "vdd = $vsupply"
let ibp_csa_ua = i(vmeter_csa)*1e6
let ibp_shaper_ua = i(vmeter_shaper)*1e6
let ibp_buffer_ua = i(vmeter_buffer)*1e6
let ibn_csa_ua = i(vmeter_ibn)*1e6
let supply_ua = -i(vdd)*1e6
let vref_v = v(vref)
let vref_error_mv = (v(vref)-0.45*v(vdd))*1e3
print ibp_csa_ua ibp_shaper_ua ibp_buffer_ua ibn_csa_ua supply_ua vref_v vref_error_mv
end
.endc
.end
