* transfer: peaks, peaking times and tau_f for eight charges in each range
.param range_high=0 cal_on=0 ramp=0
.include ../cells/csa.spice
.include ../cells/channel.spice
.include fixture.spice

* KLU solves the extracted core's large matrix faster; .noise must keep the default solver
.options klu

* 10 ns current pulse of electrons, set per run
Idet in 0 PULSE(0 0 1u 1n 1n 9n 1)
Vtp tp_drive 0 0

.save v(vdd) v(outp) v(outn) v(xdut.out)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all
echo "range charge_fc peak_v" > transfer_peaks.txt

foreach range 0 1
  let range_level = $range * $supply
  alter vrange dc = $&range_level
  let scale = 1 + 3 * $range

  foreach step 1 2 3 4 5 6 7 8
    let charge = $step * 12.5e-15 * scale
    let level = charge / 10n
    alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]
    tran 2n 6u 0 5n
    let diff = v(outp) - v(outn)
    meas tran base AVG diff from=0.6u to=1u
    meas tran top MAX diff from=1u to=6u
    meas tran bottom MIN diff from=1u to=6u
    meas tran t_top MAX_AT diff from=1u to=6u
    let rise = top - base
    let fall = base - bottom

    * wrong polarity shows as a negative peak
    if fall gt rise
      let peak = 0 - fall
    else
      let peak = rise
    end
    let charge_fc = charge * 1e15
    echo "$range $&charge_fc $&peak" >> transfer_peaks.txt

    if $step = 8
      * peaking time from the middle of the current pulse
      let tpeak_us = (t_top - 1.0055u) * 1e6
      set tpeak = "$&tpeak_us"
      if $range = 0
        echo "peak_fs_low_v = $&peak"
        echo "tpeak_low_us = $&tpeak_us"
      else
        echo "peak_fs_high_v = $&peak"
        echo "tpeak_high_us = $&tpeak_us"
      end
    end
    destroy all
  end

  * tau_f from the decay of the charge amplifier's output after a full-scale pulse
  let charge = 100e-15 * scale
  let level = charge / 10n
  alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]
  tran 20n 125u 0 1u
  meas tran out_base AVG v(xdut.out) from=0.6u to=1u
  meas tran out_early FIND v(xdut.out) AT=21u
  meas tran out_late FIND v(xdut.out) AT=121u
  let tau_us = 100 / ln((out_early - out_base) / (out_late - out_base))
  let tau_over_tpeak = tau_us / $tpeak
  if $range = 0
    echo "tau_f_us = $&tau_us"
    echo "tau_f_over_tpeak_low = $&tau_over_tpeak"
  else
    echo "tau_f_high_us = $&tau_us"
    echo "tau_f_over_tpeak_high = $&tau_over_tpeak"
  end
  set tau_f = "$&tau_us"
  destroy all

  * peaking time at the other settings, from a short full-scale run each
  * The code pins are PWL sources, which a transient reads from their PWL and not from dc.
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
    alter @vpk0[pwl] = [ 0 $&pk0_level 10u $&pk0_level ]
    alter @vpk1[pwl] = [ 0 $&pk1_level 10u $&pk1_level ]
    let nominal = 0.5u * (1 + pk0_level / $supply + 2 * pk1_level / $supply)
    let stop = 1u + 2.5 * nominal
    let step = nominal / 200
    set stop = "$&stop"
    set step = "$&step"

    alter @idet[pulse] = [ 0 $&level 1u 1n 1n 9n 1 ]
    tran $step $stop 0 $step
    let diff = v(outp) - v(outn)
    meas tran t_top MAX_AT diff from=1u to=$stop
    let tau_over_tpeak = $tau_f / ((t_top - 1.0055u) * 1e6)
    if $range = 0
      echo "tau_f_over_tpeak_{$setting}_low = $&tau_over_tpeak"
    else
      echo "tau_f_over_tpeak_{$setting}_high = $&tau_over_tpeak"
    end
    destroy all
  end

  * back to 1 us for the next range
  alter @vpk0[pwl] = [ 0 $supply 10u $supply ]
  alter @vpk1[pwl] = [ 0 0 10u 0 ]
end
.endc
.end
