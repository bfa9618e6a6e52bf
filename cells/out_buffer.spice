* differential output buffer, gain 2, common-mode feedback to vref

* two-stage fully differential amplifier
.subckt buffer_amp inp inm outp outn cmfb bn vdd vss
* input pair
Xtail tail bn vss vss sg13_hv_nmos w=20u l=2u ng=4 ; 80 uA, keeps the pair's noise below the resistors'
Xinp first_p inp tail vss sg13_hv_nmos w=100u l=4u ng=10 ; 400 um2 a side for offset
Xinm first_n inm tail vss sg13_hv_nmos w=100u l=4u ng=10 ; 400 um2 a side for offset
* loads set by the common-mode loop
Xloadp first_p cmfb vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ; 40 uA, four times the cmfb diode
Xloadn first_n cmfb vdd vdd sg13_hv_pmos w=40u l=2u ng=4 ; 40 uA, four times the cmfb diode
* output stages
Xdrivep outp first_p vdd vdd sg13_hv_pmos w=200u l=1u ng=20 ; gm for the output pole
Xdriven outn first_n vdd vdd sg13_hv_pmos w=200u l=1u ng=20 ; gm for the output pole
Xsinkp outp bn vss vss sg13_hv_nmos w=25u l=2u ng=5 ; 100 uA, 5 times the bias diode
Xsinkn outn bn vss vss sg13_hv_nmos w=25u l=2u ng=5 ; 100 uA, 5 times the bias diode
* Miller compensation
Xzerop first_p millerp vss rppd w=1u l=11.5u ; 3 kOhm, zero onto the output pole
Xzeron first_n millern vss rppd w=1u l=11.5u ; 3 kOhm, zero onto the output pole
Xmillerp1 millerp outp cap_cmim w=25.77u l=25.77u ; 6 pF as 1 pF units, loop crossover near 5 MHz limits the amplifier's noise band
Xmillerp2 millerp outp cap_cmim w=25.77u l=25.77u
Xmillerp3 millerp outp cap_cmim w=25.77u l=25.77u
Xmillerp4 millerp outp cap_cmim w=25.77u l=25.77u
Xmillerp5 millerp outp cap_cmim w=25.77u l=25.77u
Xmillerp6 millerp outp cap_cmim w=25.77u l=25.77u
Xmillern1 millern outn cap_cmim w=25.77u l=25.77u ; 6 pF as 1 pF units, loop crossover near 5 MHz limits the amplifier's noise band
Xmillern2 millern outn cap_cmim w=25.77u l=25.77u
Xmillern3 millern outn cap_cmim w=25.77u l=25.77u
Xmillern4 millern outn cap_cmim w=25.77u l=25.77u
Xmillern5 millern outn cap_cmim w=25.77u l=25.77u
Xmillern6 millern outn cap_cmim w=25.77u l=25.77u
.ends buffer_amp

* output common-mode sense and error amplifier
.subckt buffer_cmfb outp outn vref cmfb bn vdd vss
* output mean
Xsensep outp cm vss rhigh w=1u l=294u ; 400 kOhm, light load on the outputs
Xsensen outn cm vss rhigh w=1u l=294u ; 400 kOhm, light load on the outputs
Xleadp outp cm cap_cmim w=18.26u l=18.26u ; 0.5 pF bypass, no pole at cm
Xleadn outn cm cap_cmim w=18.26u l=18.26u ; 0.5 pF bypass, no pole at cm
* error amplifier
Xtail tail bn vss vss sg13_hv_nmos w=5u l=2u ; 20 uA
Xsense cmfb cm tail vss sg13_hv_nmos w=20u l=2u ng=2
Xref mirror vref tail vss sg13_hv_nmos w=20u l=2u ng=2
Xdiode cmfb cmfb vdd vdd sg13_hv_pmos w=10u l=2u
Xdummy mirror mirror vdd vdd sg13_hv_pmos w=10u l=2u ; keeps the pair's drains equal
.ends buffer_cmfb

.subckt out_buffer s vref outp outn pk0 pk1 vdd vss ibp
* bias
Xbias_p ibp ibp vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA reference diode
Xcopy bn ibp vdd vdd sg13_hv_pmos w=10u l=2u
Xbias_n bn bn vss vss sg13_hv_nmos w=5u l=2u ; 20 uA

* input and feedback resistors, one 25 kOhm unit each
Xinput_s s summing_p vss rppd w=2u l=192.9u
Xinput_ref vref summing_n vss rppd w=2u l=192.9u
Xfeedback_p1 outn feedback_p vss rppd w=2u l=192.9u
Xfeedback_p2 feedback_p summing_p vss rppd w=2u l=192.9u
Xfeedback_n1 outp feedback_n vss rppd w=2u l=192.9u
Xfeedback_n2 feedback_n summing_n vss rppd w=2u l=192.9u
Xshunt_p1 outn shunt_p cap_cmim w=25.77u l=25.77u ; 2 pF sets the 1.6 MHz pole
Xshunt_p2 outn shunt_p cap_cmim w=25.77u l=25.77u
Xshunt_n1 outp shunt_n cap_cmim w=25.77u l=25.77u
Xshunt_n2 outp shunt_n cap_cmim w=25.77u l=25.77u

* shunt capacitors out at 0.5 us, where the 1.6 MHz pole would take 10% of the peak
Xshunt_p_pk0 shunt_p pk0 summing_p vss sg13_hv_nmos w=20u l=0.45u ng=2
Xshunt_p_pk1 shunt_p pk1 summing_p vss sg13_hv_nmos w=20u l=0.45u ng=2
Xshunt_n_pk0 shunt_n pk0 summing_n vss sg13_hv_nmos w=20u l=0.45u ng=2
Xshunt_n_pk1 shunt_n pk1 summing_n vss sg13_hv_nmos w=20u l=0.45u ng=2
* at 0.5 us each shunt capacitor is shorted, so that it does not float
Xpk0_n pk0_b pk0 vss vss sg13_hv_nmos w=1u l=0.5u
Xpk0_p pk0_b pk0 vdd vdd sg13_hv_pmos w=2u l=0.5u
Xpk1_n pk1_b pk1 vss vss sg13_hv_nmos w=1u l=0.5u
Xpk1_p pk1_b pk1 vdd vdd sg13_hv_pmos w=2u l=0.5u
Xhold_p0 shunt_p pk0_b hold_p vss sg13_hv_nmos w=1u l=0.5u
Xhold_p1 hold_p pk1_b outn vss sg13_hv_nmos w=1u l=0.5u
Xhold_n0 shunt_n pk0_b hold_n vss sg13_hv_nmos w=1u l=0.5u
Xhold_n1 hold_n pk1_b outp vss sg13_hv_nmos w=1u l=0.5u

Xamp summing_p summing_n outp outn cmfb bn vdd vss buffer_amp
Xcmfb outp outn vref cmfb bn vdd vss buffer_cmfb
.ends out_buffer
