* two-pole loop with a known loop gain, for the loop-probe tests
* T(s) = 1000 * 10/11 * 0.1 / ((1 + s 159 us) (1 + s 1 us)), loaded by a 1 kOhm source and a 10 kOhm divider
.subckt amp feedback out
Ggain first 0 feedback 0 10m
Rfirst first 0 100k
Cfirst first 0 1.59n
Ecopy second 0 first 0 1
Rsecond second third 1k
Csecond third 0 1n
Edrive drive 0 third 0 1
Rout drive out 1k
.ends

.subckt loop out
Xamp feedback out amp
Rtop out feedback 9k
Rbottom feedback 0 1k
.ends

Xdut out loop
* stand-ins for the channel bench's range driver and detector
Vrange range 0 0
Cdet in 0 150p
Rin in 0 1k
.end
