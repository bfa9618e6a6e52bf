* fully differential loop with known differential and common-mode loop gains, for the probe tests
* Each side's first stage takes its own feedback with weight 1 and the other side's with 0.5,
* so T_dm = 0.5 T and T_cm = 1.5 T, with T = 1000 * 10/11 * 0.1 / ((1 + s 159 us) (1 + s 1 us)).
.subckt diffamp feedp feedn outp outn
Gownp firstp 0 feedp 0 10m
Gcrossp firstp 0 feedn 0 5m
Rfirstp firstp 0 100k
Cfirstp firstp 0 1.59n
Ecopyp secondp 0 firstp 0 1
Rsecondp secondp thirdp 1k
Csecondp thirdp 0 1n
Edrivep drivep 0 thirdp 0 1
Routp drivep outp 1k
Gownn firstn 0 feedn 0 10m
Gcrossn firstn 0 feedp 0 5m
Rfirstn firstn 0 100k
Cfirstn firstn 0 1.59n
Ecopyn secondn 0 firstn 0 1
Rsecondn secondn thirdn 1k
Csecondn thirdn 0 1n
Edriven driven 0 thirdn 0 1
Routn driven outn 1k
.ends

.subckt loop outp outn
Xamp feedp feedn outp outn diffamp
Rtopp outp feedp 9k
Rbottomp feedp 0 1k
Rtopn outn feedn 9k
Rbottomn feedn 0 1k
.ends

Xdut outp outn loop
Vrange range 0 0
Cdet in 0 150p
Rin in 0 1k
.end
