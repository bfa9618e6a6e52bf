* blocks for the first-guess tests; the shaper has gained vref, range and the peaking code pk0 pk1
.subckt csa in out range cal tp vdd vss ibp ibn
Xamp in out vdd vss ibp ibn csa_amp
.ends csa

.subckt shaper out s vref_q vref range pk0 pk1 vdd vss ibp
Rsum out sum1 10k
Csum sum1 s 1p
.ends shaper

.subckt out_buffer s vref outp outn pk0 pk1 vdd vss ibp
Rp s outp 1k
Rn vref outn 1k
.ends out_buffer

.subckt bias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer
Rtop vdd ptop 100k
.ends bias
