* two-pole loop whose gain follows the peaking code, for the stability bench's settings
* The first stage's transconductance is 10 mS x (1 + pk0 + 2 pk1) / 2, so the loop gain is 0.5, 1, 1.5 and 2
* times T = 1000 * 10/11 * 0.1 / ((1 + s 159 us) (1 + s 1 us)) at 0.5, 1, 1.5 and 2 us.
.subckt amp feedback out pk0 pk1
Bgain first 0 I = 5m * v(feedback) * (1 + v(pk0) / 3.3 + 2 * v(pk1) / 3.3)
Rfirst first 0 100k
Cfirst first 0 1.59n
Ecopy second 0 first 0 1
Rsecond second third 1k
Csecond third 0 1n
Edrive drive 0 third 0 1
Rout drive out 1k
.ends

.subckt loop out pk0 pk1
Xamp feedback out pk0 pk1 amp
Rtop out feedback 9k
Rbottom feedback 0 1k
.ends

Xdut out pk0 pk1 loop
* code pins as in the channel's fixture, at 1 us
Vpk0 pk0 0 PWL(0 3.3 10u 3.3)
Vpk1 pk1 0 PWL(0 0 10u 0)
Vrange range 0 0
Cdet in 0 150p
Rin in 0 1k
.end
