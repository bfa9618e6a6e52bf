* channel: charge amplifier, pole-zero-cancelled CR-RC2 shaper, differential buffer, bias
.subckt channel in tp cal range pk0 pk1 ibias outp outn vdd vss
Xcsa in out range cal tp vdd vss ibp_csa ibn_csa csa
Xshaper out s vref_q vref range pk0 pk1 vdd vss ibp_shaper shaper
Xbuffer s vref outp outn pk0 pk1 vdd vss ibp_buffer out_buffer
Xbias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer bias

* routing between the blocks
Cwire_s s vss 0.1p ; wire load
Cwire_vref vref vss 0.2p ; wire load
.ends channel
