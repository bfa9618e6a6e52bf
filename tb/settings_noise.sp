* settings_noise: ENC at the peaking settings other than 1 us, each range, from .noise and a 50 fC pulse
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

foreach setting 050 150 200
  if $setting = 050
    let pk0_level = 0
    let pk1_level = 0
  end
  if $setting = 150
    let pk0_level = 0
    let pk1_level = $supply
  end
  if $setting = 200
    let pk0_level = $supply
    let pk1_level = $supply
  end

  * The code pins are PWL sources, which a transient reads from their PWL and not from dc, so the
  * whole PWL is replaced. Altering dc alone would leave every transient at 1 us.
  alter @vpk0[pwl] = [ 0 $&pk0_level 10u $&pk0_level ]
  alter @vpk1[pwl] = [ 0 $&pk1_level 10u $&pk1_level ]

  * five nominal peaking times, steps of 1/200 of one
  let nominal = 0.5u * (1 + pk0_level / $supply + 2 * pk1_level / $supply)
  let stop = 1u + 5 * nominal
  let step = nominal / 200
  set stop = "$&stop"
  set step = "$&step"

  foreach range 0 1
    let range_level = $range * $supply
    alter vrange dc = $&range_level
    if $range = 0
      set range_name = low
    else
      set range_name = high
    end

    noise v(outp,outn) idet dec 20 10 1g
    setplot noise2
    let total = onoise_total
    set noise_v = "$&total"
    destroy all

    * a save list stops .noise, so the transient alone keeps to the outputs
    save v(outp) v(outn)
    tran $step $stop 0 $step
    let diff = v(outp) - v(outn)
    meas tran base AVG diff from=0.6u to=1u
    meas tran top MAX diff from=1u to=$stop
    meas tran bottom MIN diff from=1u to=$stop
    let rise = top - base
    let fall = base - bottom

    * a wrong polarity gives a negative ENC, which fails
    if fall gt rise
      let gain = (0 - fall) / $electrons
    else
      let gain = rise / $electrons
    end
    let enc = $noise_v / gain
    echo "enc_{$setting}_{$range_name}_e = $&enc"
    destroy all
    delete all
  end
end
.endc
.end
