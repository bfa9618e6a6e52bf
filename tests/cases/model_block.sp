* block bench for the first-guess filter
.subckt loaded in vdd vss
Xcsa in out vdd vss csa
Xshaper out s vdd vss shaper
.ends loaded

Vdd vdd 0 3.3
Cdet in 0 150p
Xdut in vdd 0 loaded
