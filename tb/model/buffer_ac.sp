* model: AC transfer of the output buffer with the channel's output load, shunt capacitors in and out
.param range_high=0 cal_on=0 ramp=0

.subckt buffer_loaded s vref outp outn pk0 ibias vdd vss
Xbuffer s vref outp outn pk0 vss vdd vss ibp_buffer out_buffer
* The shaper's bias diode stands for the whole shaper, which draws its bias through it. The idle shaper
* itself made the operating point fail at the slow corner.
Xshaper_diode ibp_shaper ibp_shaper vdd vdd sg13_hv_pmos w=10u l=2u
Xbias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer bias
* Diodes stand for the charge amplifier's bias inputs: a mirror output left open leaves Newton far from
* the channel's guesses, and every operating point went to gmin and source stepping
Xcsa_pdiode ibp_csa ibp_csa vdd vdd sg13_hv_pmos w=15u l=2u
Xcsa_ndiode ibn_csa ibn_csa vss vss sg13_hv_nmos w=40u l=5u ng=4
Cloadp outp vss 5p
Cloadn outn vss 5p
Rload outp outn 100k
.ends buffer_loaded

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 20u
Vpk0 pk0 0 {vdd}

* the shaper's output, riding on vref
Vsignal drive vref DC 0 AC 1
Rsignal drive s 10

Xdut s vref outp outn pk0 ibias vdd 0 buffer_loaded

* first guesses, as in the channel
.include ../nodeset.spice

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
op
let common = (v(outp) + v(outn)) / 2
echo "out_cm $&common" > buffer_op.txt

* shunt capacitors in (1 us and up), then out (0.5 us)
ac dec 20 1k 30meg
wrdata buffer_ac_in.txt v(s) v(vref) v(outp) v(outn)
destroy all
alter vpk0 dc = 0
ac dec 20 1k 30meg
wrdata buffer_ac_out.txt v(s) v(vref) v(outp) v(outn)
.endc
