* CR-RC2 shaper, two inverting stages

* two-stage Miller amplifier
.subckt shaper_amp inp inn o vdd vss pbias
* tail and input pair
XMtail tail pbias vdd vdd sg13_hv_pmos w=30u l=2u ng=3 ; 60 uA from the 20 uA diode
XMinp fold_n inp tail tail sg13_hv_pmos w=400u l=2u ng=16 ; 800 um2 a side for 0.25 mV offset
XMinn fold_p inn tail tail sg13_hv_pmos w=400u l=2u ng=16 ; 800 um2 a side for 0.25 mV offset

* mirror load
XMloadp fold_p fold_p vss vss sg13_hv_nmos w=16u l=12u ; long, low gm for offset
XMloadn fold_n fold_p vss vss sg13_hv_nmos w=16u l=12u ; long, low gm for offset

* output stage
XMdrive o fold_n vss vss sg13_hv_nmos w=80u l=0.6u ng=8 ; short and wide for a high output pole
XMsource o pbias vdd vdd sg13_hv_pmos w=75u l=2u ng=5 ; 150 uA, sources the load current

* Miller compensation
XRzero fold_n comp vss rppd w=1u l=19u ; 5 kOhm puts the zero in the left half plane
XCmiller comp o cap_cmim w=21.9u l=21.9u ; 0.72 pF for 70 MHz GBW
.ends shaper_amp

.subckt shaper out s vref_q vdd vss ibp
* bias diode
XMbias ibp ibp vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA reference

* stage 1, CR with a gain of 14
XCa out sum1 cap_cmim w=81.6u l=81.6u ; Ca 10 pF, light load on the charge amplifier
XCa_fb stage1 sum1 cap_cmim w=21.76u l=21.76u ; Ca' 0.714 pF for a gain of 14
XRa stage1 sum1 vss rppd w=1u l=2110u ; Ra 544 kOhm, tau 0.389 us
Xamp1 vref_q sum1 stage1 vdd vss ibp shaper_amp
Cwire_sum1 sum1 vss 0.1p ; wire load

* stage 2, multiple-feedback low-pass
* C1 returns to vss because its signal current would disturb the high-impedance vref_q.
XR1 stage1 mid2 vss rppd w=1u l=143.7u ; R1 36.9 kOhm
XR2 s mid2 vss rppd w=1u l=389u ; R2 100 kOhm
XR3 mid2 sum2 vss rppd w=1u l=389u ; R3 100 kOhm
XC1 mid2 vss cap_cmim w=78.05u l=78.05u ; C1 9.15 pF
XC2 s sum2 cap_cmim w=33.1u l=33.1u ; C2 1.65 pF, two real poles at 0.389 us
Xamp2 vref_q sum2 s vdd vss ibp shaper_amp
Cwire_sum2 sum2 vss 0.1p ; wire load
.ends shaper
