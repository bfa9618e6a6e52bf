* extracted core with wiring capacitance
.subckt csa in out range cal tp vdd vss ibp ibn
X0 out vcp fold vdd sg13_hv_pmos l=1.5u w=15u
X1 in out cap_cmim l=25.77u w=25.77u
C0 in out 1.5f
C1 out in 0.5f
C2 in vss 0.8p
C3 vss in 200f
C4 out vss 0.25p
C5 fold out 20f
C6 fold vss 1p
.ends
.subckt shaper out s vref_q vdd vss ibp
C0 out s 5p
.ends
