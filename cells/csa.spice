* charge amplifier with switchable feedback
.subckt csa in out range cal tp vdd vss ibp ibn
Xamp in out vdd vss ibp ibn csa_amp
Xfeedback in out range cal tp vdd vss csa_feedback
Cwire_in in vss 0.5p ; wire load
Cwire_out out vss 0.3p ; wire load
.ends csa
