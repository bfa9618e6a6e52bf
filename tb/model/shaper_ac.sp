* model: AC transfer of the shaper's two stages, with the buffer as its load
.param range_high=0 cal_on=0

.subckt shaper_loaded out ibias vdd vss
Xshaper out s vref_q vdd vss ibp_shaper shaper
Xbuffer s vref outp outn vdd vss ibp_buffer out_buffer
Xbias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer bias
Cloadp outp vss 5p
Cloadn outn vss 5p
Rload outp outn 100k
.ends shaper_loaded

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 20u

* the charge amplifier's output resistance, closed loop, is a few ohms
Vsignal drive 0 DC 0.7 AC 1
Rsignal drive out 10

Xdut out ibias vdd 0 shaper_loaded

* first guesses, as in the channel
.include ../nodeset.spice

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
ac dec 20 1k 30meg
wrdata shaper_ac.txt v(out) v(xdut.xshaper.stage1) v(xdut.s)
.endc
