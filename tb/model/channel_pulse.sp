* model: the transistor channel at 50 fC in each range, at each peaking setting
.param range_high=0 cal_on=0 ramp=0
.include ../../cells/csa.spice
.include ../../cells/channel.spice
.include ../fixture.spice

* KLU solves the extracted core's large matrix faster
.options klu

Idet in 0 PULSE(0 5u 1u 1n 1n 9n 1)
Vtp tp_drive 0 0

.save v(outp) v(outn) v(vdd)

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy all

* model/bench.py splits the settings between two copies of this deck, which run side by side.
foreach setting 050 100 150 200
  let pk0_level = 0
  let pk1_level = 0
  if $setting = 100
    let pk0_level = $supply
  end
  if $setting = 150
    let pk1_level = $supply
  end
  if $setting = 200
    let pk0_level = $supply
    let pk1_level = $supply
  end

  * The code pins are PWL sources, which a transient reads from their PWL and not from dc.
  alter @vpk0[pwl] = [ 0 $&pk0_level 10u $&pk0_level ]
  alter @vpk1[pwl] = [ 0 $&pk1_level 10u $&pk1_level ]
  foreach range 0 1
    let range_level = $range * $supply
    alter vrange dc = $&range_level
    tran 2n 6u 0 5n
    if $setting = 100
      wrdata channel_pulse_{$range}.txt v(outp) v(outn)
    else
      wrdata channel_pulse_{$setting}_{$range}.txt v(outp) v(outn)
    end
    destroy all
  end
end
.endc
