* model: AC transfer of the shaper's two stages in each range and at each peaking setting, with the buffer as its load
.param range_high=0 cal_on=0 ramp=0

.subckt shaper_loaded out range pk0 pk1 ibias vdd vss
Xshaper out s vref_q vref range pk0 pk1 vdd vss ibp_shaper shaper
Xbuffer s vref outp outn pk0 pk1 vdd vss ibp_buffer out_buffer
Xbias ibias vref vref_q vdd vss ibp_csa ibn_csa ibp_shaper ibp_buffer bias
* Diodes stand for the charge amplifier's bias inputs: a mirror output left open leaves Newton far from
* the channel's guesses, and every operating point went to gmin and source stepping
Xcsa_pdiode ibp_csa ibp_csa vdd vdd sg13_hv_pmos w=15u l=2u
Xcsa_ndiode ibn_csa ibn_csa vss vss sg13_hv_nmos w=40u l=5u ng=4
Cloadp outp vss 5p
Cloadn outn vss 5p
Rload outp outn 100k
.ends shaper_loaded

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench ibias 20u
Vrange range 0 0
Vpk0 pk0 0 {vdd}
Vpk1 pk1 0 0

* the charge amplifier's output resistance, closed loop, is a few ohms
Vsignal drive 0 DC 0.7 AC 1
Rsignal drive out 10

Xdut out range pk0 pk1 ibias vdd 0 shaper_loaded

* first guesses, as in the channel
.include ../nodeset.spice

.control
* where Newton and stepping fail, the transient operating point runs 20 ms so that the ms filters settle
optran 1 1 1 10u 20m 0
set wr_singlescale
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* The network passes DC, so out sits at the shaper's replica of the core's output level, as in the channel.
let level = v(xdut.xshaper.vrep)
alter vsignal dc = $&level
destroy all

foreach range 0 1
  let range_level = $range * $supply
  alter vrange dc = $&range_level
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
    alter vpk0 dc = $&pk0_level
    alter vpk1 dc = $&pk1_level
    ac dec 20 1k 30meg
    wrdata shaper_ac_{$setting}_{$range}.txt v(out) v(xdut.xshaper.stage1) v(xdut.s)
    destroy all
  end
end
.endc
