* noise: ENC in each range from .noise on the whole channel and a 50 fC pulse at the same corner
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* 50 fC of electrons in 10 ns
Idet in 0 DC 0 AC 1 PULSE(0 5u 1u 1n 1n 9n 1)
Vtp tp_drive 0 0


.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all
* electrons in 50 fC
set electrons = 312075.5
echo "range volts_per_electron noise_v" > noise_gain.txt

foreach range 0 1
  let range_level = $range * $supply
  alter vrange dc = $&range_level

  noise v(outp,outn) idet dec 20 10 1g 1
  setplot noise1
  write noise_spectra_{$range}.raw
  setplot noise2
  let total = onoise_total
  set noise_v = "$&total"
  destroy all

  tran 2n 6u 0 5n
  let diff = v(outp) - v(outn)
  meas tran base AVG diff from=0.6u to=1u
  meas tran top MAX diff from=1u to=6u
  meas tran bottom MIN diff from=1u to=6u
  let rise = top - base
  let fall = base - bottom

  * a wrong polarity gives a negative ENC, which fails
  if fall gt rise
    let gain = (0 - fall) / $electrons
  else
    let gain = rise / $electrons
  end
  let enc = $noise_v / gain
  echo "$range $&gain $noise_v" >> noise_gain.txt
  if $range = 0
    echo "enc_low_e = $&enc"
  else
    echo "enc_high_e = $&enc"
  end
  destroy all
end
.endc
.end
