* two 1 kOhm resistors and 1 pF: each resistor gives half of kT/C at the output
Vin in 0 DC 0 AC 1
R1 in out 1k
R2 out 0 1k
C1 out 0 1p
.control
set filetype=$kind
noise v(out) vin dec 50 1 100g 1
setplot noise1
write spectra.raw
.endc
.end
