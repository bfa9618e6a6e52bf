* pole-zero-cancelled CR-RC2 shaper, two inverting stages, selectable peaking

* two-stage Miller amplifier, tail of 20 uA a finger
.subckt shaper_amp inp inn o vdd vss pbias fingers=3
* tail and input pair
XMtail tail pbias vdd vdd sg13_hv_pmos w={10u*fingers} l=2u ng={fingers}
XMinp fold_n inp tail tail sg13_hv_pmos w=400u l=2u ng=16 ; 800 um2 a side for 0.25 mV offset
XMinn fold_p inn tail tail sg13_hv_pmos w=400u l=2u ng=16 ; 800 um2 a side for 0.25 mV offset

* mirror load
XMloadp fold_p fold_p vss vss sg13_hv_nmos w={16u*fingers/3} l=12u ; long, low gm for offset
XMloadn fold_n fold_p vss vss sg13_hv_nmos w={16u*fingers/3} l=12u ; scaled with the tail, so the output stage sets no offset

* output stage
XMdrive o fold_n vss vss sg13_hv_nmos w=80u l=0.6u ng=8 ; short and wide for a high output pole
XMsource o pbias vdd vdd sg13_hv_pmos w=75u l=2u ng=5 ; 150 uA, sources the load current

* Miller compensation
XRzero fold_n comp vss rppd w=1u l=19u ; 5 kOhm puts the zero in the left half plane
XCmiller comp o cap_cmim w=21.9u l=21.9u ; 0.72 pF for 70 MHz GBW
.ends shaper_amp

* one copy of the core's low-range feedback branch, 2 pF and nine rhigh units
.subckt pz_low a b vss
XC1 a b cap_cmim w=25.77u l=25.77u
XC2 a b cap_cmim w=25.77u l=25.77u
XR1 a n1 vss rhigh w=0.5u l=3644u
XR2 n1 n2 vss rhigh w=0.5u l=3644u
XR3 n2 n3 vss rhigh w=0.5u l=3644u
XR4 n3 n4 vss rhigh w=0.5u l=3644u
XR5 n4 n5 vss rhigh w=0.5u l=3644u
XR6 n5 n6 vss rhigh w=0.5u l=3644u
XR7 n6 n7 vss rhigh w=0.5u l=3644u
XR8 n7 n8 vss rhigh w=0.5u l=3644u
XR9 n8 b vss rhigh w=0.5u l=3644u
.ends pz_low

* one copy of the core's high-range feedback branch, 6 pF and three rhigh units
.subckt pz_high a b vss
XC1 a b cap_cmim w=25.77u l=25.77u ; the core's 1.3% larger high units are not copied, which centres the gain ratio
XC2 a b cap_cmim w=25.77u l=25.77u
XC3 a b cap_cmim w=25.77u l=25.77u
XC4 a b cap_cmim w=25.77u l=25.77u
XC5 a b cap_cmim w=25.77u l=25.77u
XC6 a b cap_cmim w=25.77u l=25.77u
XR1 a n1 vss rhigh w=0.5u l=3644u
XR2 n1 n2 vss rhigh w=0.5u l=3644u
XR3 n2 b vss rhigh w=0.5u l=3644u
.ends pz_high

* a network copy that can be parked: series switches at both ends, held at vrep and vref when off
* Both ends are switched so that a parked chain's body capacitance stays off sum1.
.subckt pz_switch out sum1 a b on off vrep vref vdd vss
Xseries_out out on a vss sg13_hv_nmos w=20u l=0.45u ng=2
Xseries_sum b on sum1 vss sg13_hv_nmos w=20u l=0.45u ng=2
Xhold_out a off vrep vss sg13_hv_nmos w=2u l=0.5u
Xhold_sum b off vref vss sg13_hv_nmos w=2u l=0.5u
.ends pz_switch

.subckt shaper out s vref_q vref range pk0 pk1 vdd vss ibp
* bias diode
XMbias ibp ibp vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA reference

* switch drivers
Xrange_n range_b range vss vss sg13_hv_nmos w=1u l=0.5u
Xrange_p range_b range vdd vdd sg13_hv_pmos w=2u l=0.5u
Xpk0_n pk0_b pk0 vss vss sg13_hv_nmos w=1u l=0.5u
Xpk0_p pk0_b pk0 vdd vdd sg13_hv_pmos w=2u l=0.5u
Xpk1_n pk1_b pk1 vss vss sg13_hv_nmos w=1u l=0.5u
Xpk1_p pk1_b pk1 vdd vdd sg13_hv_pmos w=2u l=0.5u

* pole-zero network, four low-range copies in the low range, one low and one high copy in the high range
Xcopy1 out sum1 vss pz_low
Xcopy2 copy2_a copy2_b vss pz_low
Xswitch2 out sum1 copy2_a copy2_b range_b range vrep vref vdd vss pz_switch
Xcopy3 copy3_a copy3_b vss pz_low
Xswitch3 out sum1 copy3_a copy3_b range_b range vrep vref vdd vss pz_switch
Xcopy4 copy4_a copy4_b vss pz_low
Xswitch4 out sum1 copy4_a copy4_b range_b range vrep vref vdd vss pz_switch
Xcopy_high high_a high_b vss pz_high
Xswitch_high out sum1 high_a high_b range range_b vrep vref vdd vss pz_switch

* stage 1 feedback, Ra in a base and two segments, Ra Ca' of 0.19, 0.41, 0.66 and 0.88 us
* The segments are not binary, because the fixed delays do not scale and the buffer's pole leaves at 0.5 us;
* Ra and C1, C2 of each setting were fitted together for a 1.0 V full scale at typical (settings bench).
XCa_fb stage1 sum1 cap_cmim w=15.88u l=15.88u ; Ca' 0.38 pF, 1.05 V at full scale
XRa_base sum1 ra1 vss rppd w=0.5u l=970.4u ; 493 kOhm, narrow for a quarter of the body capacitance
XRa_pk0 ra1 ra2 vss rppd w=0.5u l=1157.4u ; 588 kOhm
XRa_pk1a ra2 ra3 vss rppd w=0.5u l=1218.5u ; 2 x 619 kOhm
XRa_pk1b ra3 stage1 vss rppd w=0.5u l=1218.5u
Xbypass0_n ra1 pk0_b ra2 vss sg13_hv_nmos w=4u l=0.45u
Xbypass0_p ra1 pk0 ra2 vdd sg13_hv_pmos w=8u l=0.45u
Xbypass1_n ra2 pk1_b stage1 vss sg13_hv_nmos w=4u l=0.45u
Xbypass1_p ra2 pk1 stage1 vdd sg13_hv_pmos w=8u l=0.45u
Xamp1 vref_q sum1 stage1 vdd vss pbias_quiet shaper_amp fingers=9 ; 180 uA, its noise counts 25 times at sum1
* The tail's noise reaches sum1 through the input pair's gate capacitance, so its gate is low-passed.
Xtail_filter ibp pbias_quiet vss rhigh w=0.5u l=3644u ; 11.8 MOhm and 4 pF, 3.4 kHz
Xtail_cap1 pbias_quiet vdd cap_cmim w=25.77u l=25.77u
Xtail_cap2 pbias_quiet vdd cap_cmim w=25.77u l=25.77u
Xtail_cap3 pbias_quiet vdd cap_cmim w=25.77u l=25.77u
Xtail_cap4 pbias_quiet vdd cap_cmim w=25.77u l=25.77u
Cwire_sum1 sum1 vss 0.3p ; wire load

* stage 2, multiple-feedback low-pass, gain 1.73
* C1 returns to vss because its signal current would disturb the high-impedance vref_q.
XR1 stage1 mid2 vss rppd w=1u l=180.8u ; R1 46.6 kOhm
XR2 s mid2 vss rppd w=1u l=312.6u ; R2 80.6 kOhm
XR3 mid2 sum2 vss rppd w=1u l=312.6u ; R3 80.6 kOhm
* An idle segment is shorted by its hold switch, so that it neither loads its node nor floats.
XC1_base1 mid2 vss cap_cmim w=26.63u l=26.63u ; C1: base 4 x 1.068 pF, pk0 5 x 0.953 pF, pk1 11 x 1.068 pF
XC1_base2 mid2 vss cap_cmim w=26.63u l=26.63u
XC1_base3 mid2 vss cap_cmim w=26.63u l=26.63u
XC1_base4 mid2 vss cap_cmim w=26.63u l=26.63u
XC1_pk0_1 mid2 c1_pk0 cap_cmim w=25.16u l=25.16u
XC1_pk0_2 mid2 c1_pk0 cap_cmim w=25.16u l=25.16u
XC1_pk0_3 mid2 c1_pk0 cap_cmim w=25.16u l=25.16u
XC1_pk0_4 mid2 c1_pk0 cap_cmim w=25.16u l=25.16u
XC1_pk0_5 mid2 c1_pk0 cap_cmim w=25.16u l=25.16u
XC1_pk1_1 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_2 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_3 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_4 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_5 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_6 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_7 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_8 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_9 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_10 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_pk1_11 mid2 c1_pk1 cap_cmim w=26.63u l=26.63u
XC1_switch0 c1_pk0 pk0 vss vss sg13_hv_nmos w=10u l=0.45u
XC1_hold0 c1_pk0 pk0_b mid2 vss sg13_hv_nmos w=1u l=0.5u
XC1_switch1 c1_pk1 pk1 vss vss sg13_hv_nmos w=20u l=0.45u ng=2
XC1_hold1 c1_pk1 pk1_b mid2 vss sg13_hv_nmos w=1u l=0.5u
XC2_base1 s sum2 cap_cmim w=14.27u l=14.27u ; C2: the same counts of 0.307 and 0.274 pF units, C1 / C2 = 3.48
XC2_base2 s sum2 cap_cmim w=14.27u l=14.27u
XC2_base3 s sum2 cap_cmim w=14.27u l=14.27u
XC2_base4 s sum2 cap_cmim w=14.27u l=14.27u
XC2_pk0_1 s c2_pk0 cap_cmim w=13.48u l=13.48u
XC2_pk0_2 s c2_pk0 cap_cmim w=13.48u l=13.48u
XC2_pk0_3 s c2_pk0 cap_cmim w=13.48u l=13.48u
XC2_pk0_4 s c2_pk0 cap_cmim w=13.48u l=13.48u
XC2_pk0_5 s c2_pk0 cap_cmim w=13.48u l=13.48u
XC2_pk1_1 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_2 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_3 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_4 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_5 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_6 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_7 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_8 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_9 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_10 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_pk1_11 s c2_pk1 cap_cmim w=14.27u l=14.27u
XC2_switch0 c2_pk0 pk0 sum2 vss sg13_hv_nmos w=20u l=0.45u ng=2 ; wide, its resistance sits in stage 2's loop
XC2_hold0 c2_pk0 pk0_b s vss sg13_hv_nmos w=1u l=0.5u
XC2_switch1 c2_pk1 pk1 sum2 vss sg13_hv_nmos w=40u l=0.45u ng=4
XC2_hold1 c2_pk1 pk1_b s vss sg13_hv_nmos w=1u l=0.5u
Xamp2 vref_q sum2 s vdd vss ibp shaper_amp
Cwire_sum2 sum2 vss 0.1p ; wire load

* network DC path
* The network carries (vref_q - out) / 26.5 MOhm out of sum1, which lifts stage 1 by Ra times that current.
* A matched rhigh path from mid2 to a replica of the core's output level takes Ra / R1 times the current
* out of mid2, so s stays at vref_q. Its conductance follows Ra with the peaking code.
XMrep_source vrep ibp vdd vdd sg13_hv_pmos w=6u l=2u ; 12 uA
XMrep vrep vrep vss vss sg13_hv_nmos w=30u l=1u ; one finger of the input device at its current density
XRm_base mid2 vrep vss rhigh w=0.5u l=774.5u ; 2.51 MOhm, R_pz R1 / Ra at the base
XRm_pk0 mid2 rm_pk0 vss rhigh w=0.5u l=649.4u ; 2.10 MOhm
XRm_pk1 mid2 rm_pk1 vss rhigh w=0.5u l=308.2u ; 1.00 MOhm
XRm_switch0 rm_pk0 pk0 vrep vss sg13_hv_nmos w=1u l=0.5u
XRm_switch1 rm_pk1 pk1 vrep vss sg13_hv_nmos w=1u l=0.5u
.ends shaper
