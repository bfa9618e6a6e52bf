* bias currents and the vref and vref_q references

.subckt bias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer
* reference diodes
Xref_cascode ibias ibias nbottom vss sg13_hv_nmos w=20u l=2u ng=2
Xref nbottom nbottom vss vss sg13_hv_nmos w=20u l=2u ng=2 ; W/L 10 keeps the sinks' compliance near 1 V

* cascoded sinks, 20 uA each
Xsink_csa sink_csa nbottom vss vss sg13_hv_nmos w=20u l=2u ng=2
Xsink_csa_cascode ibp_csa ibias sink_csa vss sg13_hv_nmos w=20u l=2u ng=2
Xsink_shaper sink_shaper nbottom vss vss sg13_hv_nmos w=20u l=2u ng=2
Xsink_shaper_cascode ibp_shaper ibias sink_shaper vss sg13_hv_nmos w=20u l=2u ng=2
Xsink_buffer sink_buffer nbottom vss vss sg13_hv_nmos w=20u l=2u ng=2
Xsink_buffer_cascode ibp_buffer ibias sink_buffer vss sg13_hv_nmos w=20u l=2u ng=2

* PMOS reference, 10 uA, with a low-voltage cascode
Xsink_pmos sink_pmos nbottom vss vss sg13_hv_nmos w=10u l=2u
Xsink_pmos_cascode ptop ibias sink_pmos vss sg13_hv_nmos w=10u l=2u
Xpref_cascode ptop pcascode pmid vdd sg13_hv_pmos w=20u l=2u
Xpref pmid ptop vdd vdd sg13_hv_pmos w=20u l=2u
Xsink_pbias sink_pbias nbottom vss vss sg13_hv_nmos w=2u l=2u ; 2 uA
Xsink_pbias_cascode pcascode ibias sink_pbias vss sg13_hv_nmos w=2u l=2u
Xpbias pcascode pcascode vdd vdd sg13_hv_pmos w=1u l=6u ; leaves the lower reference device 0.47 V

* cascoded source for csa_amp, 20 uA
Xsource_csa source_csa ptop vdd vdd sg13_hv_pmos w=40u l=2u ng=2
Xsource_csa_cascode ibn_csa pcascode source_csa vdd sg13_hv_pmos w=40u l=2u ng=2

* divider at 0.45 vdd, 9 of 20 equal units below the tap, 10 uA at 3.3 V
Xdivider_top1 vdd divider1 vss rppd w=2u l=127.6u
Xdivider_top2 divider1 divider2 vss rppd w=2u l=127.6u
Xdivider_top3 divider2 divider3 vss rppd w=2u l=127.6u
Xdivider_top4 divider3 divider4 vss rppd w=2u l=127.6u
Xdivider_top5 divider4 divider5 vss rppd w=2u l=127.6u
Xdivider_top6 divider5 divider6 vss rppd w=2u l=127.6u
Xdivider_top7 divider6 divider7 vss rppd w=2u l=127.6u
Xdivider_top8 divider7 divider8 vss rppd w=2u l=127.6u
Xdivider_top9 divider8 divider9 vss rppd w=2u l=127.6u
Xdivider_top10 divider9 divider10 vss rppd w=2u l=127.6u
Xdivider_top11 divider10 tap vss rppd w=2u l=127.6u
Xdivider_bottom1 tap divider12 vss rppd w=2u l=127.6u
Xdivider_bottom2 divider12 divider13 vss rppd w=2u l=127.6u
Xdivider_bottom3 divider13 divider14 vss rppd w=2u l=127.6u
Xdivider_bottom4 divider14 divider15 vss rppd w=2u l=127.6u
Xdivider_bottom5 divider15 divider16 vss rppd w=2u l=127.6u
Xdivider_bottom6 divider16 divider17 vss rppd w=2u l=127.6u
Xdivider_bottom7 divider17 divider18 vss rppd w=2u l=127.6u
Xdivider_bottom8 divider18 divider19 vss rppd w=2u l=127.6u
Xdivider_bottom9 divider19 vss vss rppd w=2u l=127.6u

* level shift by one follower Vgs
* The shift current enters and leaves the tap, so the divider carries none of it.
Xshift_source shifted ptop vdd vdd sg13_hv_pmos w=4u l=2u ; 2 uA, small so that mirror errors move the tap little
Xshift shifted shifted tap vss sg13_hv_nmos w=11.5u l=1u ; follower's density, 15% wider for the follower's higher Vds
Xshift_sink shift_sink nbottom vss vss sg13_hv_nmos w=2u l=2u ; 2 uA
Xshift_sink_cascode tap ibias shift_sink vss sg13_hv_nmos w=2u l=2u

* gate low-pass, 1.6 kHz
Xgate_filter1 shifted gate_filter vss rhigh w=1u l=1691u ; 2.5 MOhm
Xgate_filter2 gate_filter gate vss rhigh w=1u l=1691u ; 2.5 MOhm
Xgate_cap1 gate vss cap_cmim w=25.77u l=25.77u ; 20 pF as 1 pF units, each under the MIM area limit
Xgate_cap2 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap3 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap4 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap5 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap6 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap7 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap8 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap9 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap10 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap11 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap12 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap13 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap14 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap15 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap16 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap17 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap18 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap19 gate vss cap_cmim w=25.77u l=25.77u
Xgate_cap20 gate vss cap_cmim w=25.77u l=25.77u

* follower, 110 uA
Xfollower vdd gate vref vss sg13_hv_nmos w=550u l=1u ng=55 ; 370 ohm output
Xfollower_sink follower_sink nbottom vss vss sg13_hv_nmos w=110u l=2u ng=11
Xfollower_sink_cascode vref ibias follower_sink vss sg13_hv_nmos w=110u l=2u ng=11

* quiet copy, 12 MOhm and 79 pF
* Narrow rhigh has less body capacitance for its resistance, so the line's noise above 10 kHz stays low.
Xquiet1 vref quiet1 vss rhigh w=0.5u l=925u ; 3 MOhm
Xquiet2 quiet1 quiet2 vss rhigh w=0.5u l=925u
Xquiet3 quiet2 quiet3 vss rhigh w=0.5u l=925u
Xquiet4 quiet3 vref_q vss rhigh w=0.5u l=925u
Xquiet_cap1 vref_q vss cap_cmim w=25.77u l=25.77u ; 79 pF as 1 pF units, pole near 170 Hz, above 100 Hz at the slow corner
Xquiet_cap2 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap3 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap4 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap5 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap6 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap7 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap8 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap9 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap10 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap11 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap12 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap13 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap14 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap15 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap16 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap17 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap18 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap19 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap20 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap21 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap22 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap23 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap24 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap25 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap26 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap27 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap28 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap29 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap30 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap31 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap32 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap33 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap34 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap35 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap36 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap37 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap38 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap39 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap40 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap41 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap42 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap43 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap44 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap45 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap46 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap47 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap48 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap49 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap50 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap51 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap52 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap53 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap54 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap55 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap56 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap57 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap58 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap59 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap60 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap61 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap62 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap63 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap64 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap65 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap66 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap67 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap68 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap69 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap70 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap71 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap72 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap73 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap74 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap75 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap76 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap77 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap78 vref_q vss cap_cmim w=25.77u l=25.77u
Xquiet_cap79 vref_q vss cap_cmim w=25.77u l=25.77u
.ends bias
