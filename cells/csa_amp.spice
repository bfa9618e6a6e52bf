* charge amplifier core
.subckt csa_amp in out vdd vss ibp ibn

* input device
* Sixteen instances because the kit adds a fixed gate resistance to each instance.
Xinput1 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10 ; 4800 um in all for the lowest series noise at 150 pF
Xinput2 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput3 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput4 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput5 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput6 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput7 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput8 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput9 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput10 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput11 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput12 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput13 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput14 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput15 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10
Xinput16 fold in vss vss sg13_hv_nmos w=300u l=1u ng=10

* pmos reference, 20 uA
Xref_r1 vdd pref1 vss rppd w=2u l=25.27u ; ten 3.3 kOhm units, 110 times the source degeneration
Xref_r2 pref1 pref2 vss rppd w=2u l=25.27u
Xref_r3 pref2 pref3 vss rppd w=2u l=25.27u
Xref_r4 pref3 pref4 vss rppd w=2u l=25.27u
Xref_r5 pref4 pref5 vss rppd w=2u l=25.27u
Xref_r6 pref5 pref6 vss rppd w=2u l=25.27u
Xref_r7 pref6 pref7 vss rppd w=2u l=25.27u
Xref_r8 pref7 pref8 vss rppd w=2u l=25.27u
Xref_r9 pref8 pref9 vss rppd w=2u l=25.27u
Xref_r10 pref9 pref vss rppd w=2u l=25.27u
Xpref ibp ibp pref vdd sg13_hv_pmos w=15u l=2u ng=1 ; one finger of the source

* source gate low-pass
Xgp_r1 ibp gp1 vss rhigh w=0.5u l=2915u ; 19 MOhm and 20 pF, 420 Hz
Xgp_r2 gp1 gp vss rhigh w=0.5u l=2915u
Xgp_c1 gp vdd cap_cmim w=25.77u l=25.77u ; 1 pF units, under the MIM area limit
Xgp_c2 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c3 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c4 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c5 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c6 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c7 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c8 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c9 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c10 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c11 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c12 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c13 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c14 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c15 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c16 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c17 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c18 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c19 gp vdd cap_cmim w=25.77u l=25.77u
Xgp_c20 gp vdd cap_cmim w=25.77u l=25.77u

* pmos source, 2.2 mA
Xsource1 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10 ; 110 fingers of the reference
Xsource2 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource3 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource4 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource5 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource6 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource7 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource8 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource9 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource10 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource11 fold gp psrc vdd sg13_hv_pmos w=150u l=2u ng=10
Xsource_r1 vdd psrc vss rppd w=2u l=25.27u ; 300 Ohm and 0.66 V, for low source noise
Xsource_r2 vdd psrc vss rppd w=2u l=25.27u
Xsource_r3 vdd psrc vss rppd w=2u l=25.27u
Xsource_r4 vdd psrc vss rppd w=2u l=25.27u
Xsource_r5 vdd psrc vss rppd w=2u l=25.27u
Xsource_r6 vdd psrc vss rppd w=2u l=25.27u
Xsource_r7 vdd psrc vss rppd w=2u l=25.27u
Xsource_r8 vdd psrc vss rppd w=2u l=25.27u
Xsource_r9 vdd psrc vss rppd w=2u l=25.27u
Xsource_r10 vdd psrc vss rppd w=2u l=25.27u
Xsource_r11 vdd psrc vss rppd w=2u l=25.27u

* folding cascode
Xcascode_p out vcp fold vdd sg13_hv_pmos w=900u l=1.5u ng=60 ; long for output resistance, charge deficit 0.25%
* The cascode gate is driven from the filtered sink gate by a follower: a filtered but
* high-impedance gate would let out couple into fold and lose charge through the input device.
Xvcp_follower vdd gn vcp vss sg13_hv_nmos w=100u l=1u ng=10 ; 10 uA
Xvcp_sink vcp gn vss vss sg13_hv_nmos w=20u l=5u ng=2 ; half the reference

* nmos reference, 20 uA, wide-swing cascode
Xbias_r ibn nref vss rppd w=1u l=57.7u ; 15 kOhm, 0.3 V across the sink
Xref_casc nref ibn nmid vss sg13_hv_nmos w=40u l=2u ng=2
Xnref nmid nref vss vss sg13_hv_nmos w=40u l=5u ng=4

* sink gate low-pass
Xgn_r1 nref gn1 vss rhigh w=0.5u l=2915u ; 19 MOhm and 10 pF, 840 Hz
Xgn_r2 gn1 gn vss rhigh w=0.5u l=2915u
Xgn_c1 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c2 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c3 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c4 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c5 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c6 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c7 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c8 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c9 gn vss cap_cmim w=25.77u l=25.77u
Xgn_c10 gn vss cap_cmim w=25.77u l=25.77u

* cascoded sink, 0.2 mA
Xsink_casc out ibn nsink vss sg13_hv_nmos w=400u l=2u ng=20
Xsink nsink gn vss vss sg13_hv_nmos w=400u l=5u ng=40 ; ten times the reference, long for low 1/f noise
.ends csa_amp
