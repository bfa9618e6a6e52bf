* settings: peaking time and full-scale peak at the peaking settings other than 1 us, each range
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

* 10 ns current pulse of electrons, set per run
Idet in 0 PULSE(0 0 1u 1n 1n 9n 1)
Vtp tp_drive 0 0

.save v(vdd) v(outp) v(outn)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all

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

    * full scale, 100 fC low range and 400 fC high range
    let charge = 100e-15 * (1 + 3 * $range)
    let level = charge / 10n
    alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]
    tran $step $stop 0 $step
    let diff = v(outp) - v(outn)
    meas tran base AVG diff from=0.6u to=1u
    meas tran top MAX diff from=1u to=$stop
    meas tran bottom MIN diff from=1u to=$stop
    meas tran t_top MAX_AT diff from=1u to=$stop
    let rise = top - base
    let fall = base - bottom

    * wrong polarity shows as a negative peak
    if fall gt rise
      let peak = 0 - fall
    else
      let peak = rise
    end

    * peaking time from the middle of the current pulse
    let tpeak_us = (t_top - 1.0055u) * 1e6
    echo "tpeak_{$setting}_{$range_name}_us = $&tpeak_us"
    echo "peak_fs_{$setting}_{$range_name}_v = $&peak"
    destroy all
  end
end
.endc
.end
