* channel under test with the bench's sources and loads
* The deck sets range_high, cal_on and ramp (0 or 1) with .param, and drives tp_drive and the charge itself.
* The peaking code comes from pk0 and pk1, 1 and 0 (1 us) unless the deck sets them.
* With ramp = 1 the supply and the bias current rise from zero in 10 us.
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})
Vbench vbench 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})
Ibias vbench ibias PWL(0 {20u*(1-ramp)} 10u 20u)

* detector
Cdet in 0 150p

* peaking code, 1 us
.param pk0=1 pk1=0

* range, cal and the peaking code through a driver's resistance
Vrange range_drive 0 {range_high*vdd}
Rrange range_drive range 1k
Vcal cal_drive 0 {cal_on*vdd}
Rcal cal_drive cal 1k
Vpk0 pk0_drive 0 PWL(0 {pk0*vdd*(1-ramp)} 10u {pk0*vdd})
Rpk0 pk0_drive pk0 1k
Vpk1 pk1_drive 0 PWL(0 {pk1*vdd*(1-ramp)} 10u {pk1*vdd})
Rpk1 pk1_drive pk1 1k

* test pulse through 50 ohm
Rtp tp_drive tp 50

Xdut in tp cal range pk0 pk1 ibias outp outn vdd 0 channel

* ADC driver load
Cloadp outp 0 5p
Cloadn outn 0 5p
Rload outp outn 100k

* First guesses for every node: Newton then converges at once, where gmin stepping opens the charge
* amplifier's loop and often loses it at the slow corner. Rerun make nodeset after a circuit change.
.include nodeset.spice
