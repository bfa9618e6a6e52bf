* drawn charge amplifier, flat, with the net names that the extraction keeps
.subckt csa in out range cal tp vdd vss ibp ibn
X0 vss in xamp_fold vss sg13_hv_nmos w=30u l=1u
X1 xamp_fold xamp_gp xamp_psrc vdd sg13_hv_pmos w=15u l=2u
X2 xamp_fold xamp_vcp out vdd sg13_hv_pmos w=15u l=1.5u
X3 vdd xamp_gn xamp_vcp vss sg13_hv_nmos w=2u l=2u
X4 out ibn xamp_nsink vss sg13_hv_nmos w=20u l=2u
X5 in range xfeedback_high vss sg13_hv_nmos w=10u l=0.45u
X6 in net_1_2 vss rhigh l=0.1822m w=0.5u
X7 net_1_2 out vss rhigh l=0.1822m w=0.5u
X8 ibp net_3_4 vss rhigh l=0.1822m w=0.5u
X9 net_3_4 xamp_gp vss rhigh l=0.1822m w=0.5u
X10 vdd xamp_psrc vss rppd w=2u l=25.27u
X11 in out cap_cmim l=25.77u w=25.77u
C0 in vss 1f
.ends
