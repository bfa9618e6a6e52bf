* enc_sweep: ENC in each range against the detector capacitance, from .noise and a 50 fC pulse at each
.param range_high=0 cal_on=0 ramp=0
.include ../../cells/csa.spice
.include ../../cells/channel.spice
.include ../fixture.spice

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
echo "range cdet_pf volts_per_electron noise_v" > enc_sweep.txt

foreach range 0 1
  let range_level = $range * $supply
  alter vrange dc = $&range_level

  foreach cdet_pf 0 50 100 150 200 250 300
    let capacitance = $cdet_pf * 1e-12
    alter cdet = $&capacitance

    noise v(outp,outn) idet dec 20 10 1g
    setplot noise2
    let total = onoise_total
    set noise_v = "$&total"
    destroy all

    * a save list stops .noise, so the transient alone keeps to the outputs
    save v(outp) v(outn)
    tran 2n 6u 0 5n
    let diff = v(outp) - v(outn)
    meas tran base AVG diff from=0.6u to=1u
    meas tran top MAX diff from=1u to=6u
    meas tran bottom MIN diff from=1u to=6u
    let rise = top - base
    let fall = base - bottom

    * a wrong polarity gives a negative ENC, which the post-processor fails
    if fall gt rise
      let gain = (0 - fall) / $electrons
    else
      let gain = rise / $electrons
    end
    let enc = $noise_v / gain
    echo "$range $cdet_pf $&gain $noise_v" >> enc_sweep.txt
    if $range = 0
      echo "enc_low_{$cdet_pf}pf_e = $&enc"
    else
      echo "enc_high_{$cdet_pf}pf_e = $&enc"
    end
    destroy all
    delete all
  end
end
.endc
.end
