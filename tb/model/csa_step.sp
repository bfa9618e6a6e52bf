* model: step of the charge amplifier with the shaper as its load
.param range_high=0 cal_on=0 ramp=0
.include ../../cells/csa.spice

* under the channel's instance names, so that the channel's first guesses apply; the shaper at 1 us
.subckt csa_loaded in tp cal range ibias vdd vss
Xcsa in out range cal tp vdd vss ibp_csa ibn_csa csa
Xshaper out s vref_q vref range vdd vss vdd vss ibp_shaper shaper
Xbias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer bias
* The buffer's bias diode loads the bias block's buffer branch as in the channel. Left open, that branch
* stalled the high range's operating point at the slow corner.
Xbuffer_diode ibp_buffer ibp_buffer vdd vdd sg13_hv_pmos w=10u l=2u
.ends csa_loaded

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 20u
Cdet in 0 150p

Vrange range_drive 0 {range_high*vdd}
Rrange range_drive range 1k
Vcal cal_drive 0 {cal_on*vdd}
Rcal cal_drive cal 1k

* 50 fC of electrons, or 50 mV on tp falling in 20 ns
Idet in 0 PULSE(0 5u 1u 1n 1n 9n 1)
Vtp tp_drive 0 0
Rtp tp_drive tp 50

Xdut in tp cal range ibias vdd 0 csa_loaded

* first guesses, as in the channel
.include ../nodeset.spice

* KLU solves the extracted core's large matrix faster
.options klu
.save v(vdd) v(xdut.out)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all

* low range at 150 pF, its decay, the step at 300 pF, then the high range
tran 2n 6u 0 5n
wrdata csa_step_low_150p.txt v(xdut.out)
destroy all
tran 20n 125u 0 1u
wrdata csa_decay_low.txt v(xdut.out)
destroy all
alter cdet 300p
tran 2n 6u 0 5n
wrdata csa_step_low_300p.txt v(xdut.out)
destroy all
let level = $supply
alter vrange dc = $&level
alter cdet 150p
tran 2n 6u 0 5n
wrdata csa_step_high_150p.txt v(xdut.out)
destroy all
tran 20n 125u 0 1u
wrdata csa_decay_high.txt v(xdut.out)
destroy all

* the test pulse in the low range
alter vrange dc = 0
alter cdet 150p
alter vcal dc = $supply
alter @idet[pulse] = [ 0 0 1u 1n 1n 9n 1 ]
alter @vtp[pwl] = [ 0 50m 1u 50m 1.02u 0 ]
tran 2n 6u 0 5n
wrdata csa_step_tp.txt v(xdut.out)
.endc
