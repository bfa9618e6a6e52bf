* model: AC transfer of the output buffer with the channel's output load
.param range_high=0 cal_on=0

.subckt buffer_loaded s vref outp outn ibias vdd vss
Xbuffer s vref outp outn vdd vss ibp_buffer out_buffer
* the shaper draws its bias as in the channel; its own output is left idle
Xshaper out s_idle vref_q vdd vss ibp_shaper shaper
Vout out vss 0.7
Xbias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer bias
Cloadp outp vss 5p
Cloadn outn vss 5p
Rload outp outn 100k
.ends buffer_loaded

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 20u

* the shaper's output, riding on vref
Vsignal drive vref DC 0 AC 1
Rsignal drive s 10

Xdut s vref outp outn ibias vdd 0 buffer_loaded

* first guesses, as in the channel
.include ../nodeset.spice

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
op
let common = (v(outp) + v(outn)) / 2
echo "out_cm $&common" > buffer_op.txt
ac dec 20 1k 30meg
wrdata buffer_ac.txt v(s) v(vref) v(outp) v(outn)
.endc
