* bench for the first-guess tests
.param pk0=1 pk1=0
Vdd vdd 0 3.3
Vrange range_drive 0 0
Rrange range_drive range 1k
Vpk0 pk0_drive 0 {pk0*3.3}
Rpk0 pk0_drive pk0 1k
Vpk1 pk1_drive 0 {pk1*3.3}
Rpk1 pk1_drive pk1 1k
Cdet in 0 150p
Xdut in tp cal range pk0 pk1 ibias outp outn vdd 0 channel
Rload outp outn 100k
.end
