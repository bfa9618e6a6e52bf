* flat charge amplifier, as an extraction writes it
.subckt csa in out range cal tp vdd vss ibp ibn
X0 out net_12_4 net_3_7 vdd sg13_hv_pmos l=1.5u w=15u
X1 net_3_7 net_12_4 out vdd sg13_hv_pmos l=1.5u w=15u
X2 out ibn net_9_9 vss sg13_hv_nmos l=2u w=20u
X3 net_7_1 range vss vss sg13_hv_nmos l=0.5u w=1u
X4 net_7_1 range vdd vdd sg13_hv_pmos l=0.5u w=2u
X5 net_5_5 net_7_1 out vss sg13_hv_nmos l=0.5u w=2u
X6 in range net_5_5 vss sg13_hv_nmos l=0.45u w=10u
X7 in out cap_cmim l=25.77u w=25.77u
X8 in net_8_8 vss rhigh l=0.1822m w=0.5u
C0 out vss 0.3f
.ends
.subckt shaper out s vref_q vdd vss ibp
X0 s out vss vss sg13_hv_nmos l=1u w=1u
.ends
