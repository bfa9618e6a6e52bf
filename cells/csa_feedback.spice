* charge amplifier feedback network
.subckt csa_feedback in out range cal tp vdd vss

* switch drivers
Xrange_n range_b range vss vss sg13_hv_nmos w=1u l=0.5u
Xrange_p range_b range vdd vdd sg13_hv_pmos w=2u l=0.5u
Xcal_n cal_b cal vss vss sg13_hv_nmos w=1u l=0.5u
Xcal_p cal_b cal vdd vdd sg13_hv_pmos w=2u l=0.5u

* low range, 2 pF and 106 MOhm
Xlow_c1 in out cap_cmim w=25.77u l=25.77u
Xlow_c2 in out cap_cmim w=25.77u l=25.77u
Xlow_r1 in low1 vss rhigh w=0.5u l=3644u ; 11.8 MOhm unit, drawn as straight bars
Xlow_r2 low1 low2 vss rhigh w=0.5u l=3644u
Xlow_r3 low2 low3 vss rhigh w=0.5u l=3644u
Xlow_r4 low3 low4 vss rhigh w=0.5u l=3644u
Xlow_r5 low4 low5 vss rhigh w=0.5u l=3644u
Xlow_r6 low5 low6 vss rhigh w=0.5u l=3644u
Xlow_r7 low6 low7 vss rhigh w=0.5u l=3644u
Xlow_r8 low7 low8 vss rhigh w=0.5u l=3644u
Xlow_r9 low8 out vss rhigh w=0.5u l=3644u

* high range, 6 pF and 35.4 MOhm
Xhigh_switch in range high vss sg13_hv_nmos w=40u l=0.45u ng=4 ; 45 Ohm keeps the 6 pF pole far above crossover
Xhigh_hold high range_b out vss sg13_hv_nmos w=2u l=0.5u
Xhigh_c1 high out cap_cmim w=25.94u l=25.94u ; 1.3% over the low-range unit, for the low range's slower rise
Xhigh_c2 high out cap_cmim w=25.94u l=25.94u
Xhigh_c3 high out cap_cmim w=25.94u l=25.94u
Xhigh_c4 high out cap_cmim w=25.94u l=25.94u
Xhigh_c5 high out cap_cmim w=25.94u l=25.94u
Xhigh_c6 high out cap_cmim w=25.94u l=25.94u
Xhigh_r1 high high1 vss rhigh w=0.5u l=3644u
Xhigh_r2 high1 high2 vss rhigh w=0.5u l=3644u
Xhigh_r3 high2 out vss rhigh w=0.5u l=3644u

* injection
Xinject_c in inject cap_cmim w=25.77u l=25.77u
Xinject_switch inject cal tp vss sg13_hv_nmos w=2u l=0.5u
Xinject_hold inject cal_b vss vss sg13_hv_nmos w=2u l=0.5u
.ends csa_feedback
