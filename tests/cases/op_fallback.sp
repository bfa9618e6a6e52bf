* diode string with a high-gain stage, whose operating point Newton finds at once
V1 vdd 0 5
R1 vdd a 1k
D1 a b dmod
D2 b 0 dmod
E1 c 0 b 0 1e5
R2 c 0 1k
.model dmod d is=1e-14
