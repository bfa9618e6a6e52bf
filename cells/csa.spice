* charge amplifier with switchable feedback
.subckt csa in out range cal tp vdd vss ibp ibn
Xamp in out vdd vss ibp ibn csa_amp
Xfeedback in out range cal tp vdd vss csa_feedback
.ends csa
