* csa block testbench
* The loop gains are measured in the channel by the stability bench.
.include corner_tt.spice
.include ../../cells/csa_amp.spice
.include ../../cells/csa_feedback.spice
.include ../../cells/csa.spice
.temp 27
.options method=gear reltol=1e-4 noinit

.param qdet=0 tph=0 rng=0 calv=0

* controls
Vrange range 0 {rng}
Vcal cal 0 {calv}
Vtpsrc tpsrc 0 PULSE({tph} 0 1u 20n 20n 1 2)
Rtp tpsrc tp 50
Vac ac 0 1.5

* channel under test
Vdd vdd 0 3.3
Iibp ibp 0 20u
Iibn 0 ibn 20u
Cdet in det 150p
Vdet det 0 DC 0 AC 0
Idet in 0 DC 0 AC 1 PULSE(0 {qdet/10n} 1u 1n 1n 9n 1)
Xcsa in out range cal tp vdd 0 ibp ibn csa
Cload out ac 10p

.control
set noaskquit

* operating point
op
let idd_ma = -i(Vdd)*1e3
let id_source_ma = 0
let id_input_ma = 0
let gm_input_ms = 0
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource1.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource2.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource3.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource4.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource5.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource6.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource7.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource8.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource9.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource10.nsg13_hv_pmos[ids]*1e3
let id_source_ma = id_source_ma + @n.xcsa.xamp.xsource11.nsg13_hv_pmos[ids]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput1.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput1.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput2.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput2.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput3.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput3.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput4.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput4.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput5.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput5.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput6.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput6.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput7.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput7.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput8.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput8.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput9.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput9.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput10.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput10.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput11.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput11.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput12.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput12.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput13.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput13.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput14.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput14.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput15.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput15.nsg13_hv_nmos[gm]*1e3
let id_input_ma = id_input_ma + @n.xcsa.xamp.xinput16.nsg13_hv_nmos[ids]*1e3
let gm_input_ms = gm_input_ms + @n.xcsa.xamp.xinput16.nsg13_hv_nmos[gm]*1e3
let id_fold_ma = @n.xcsa.xamp.xcascode_p.nsg13_hv_pmos[ids]*1e3
let v_in = v(in)
let v_out = v(out)
let v_fold = v(xcsa.xamp.fold)
print idd_ma id_input_ma id_source_ma id_fold_ma v_in v_out v_fold gm_input_ms

* open-loop gain: at 1 mHz the loop holds out = -A0 in
foreach k 0 1
  if $k = 0
    set cfg = low
    alterparam rng=0
  end
  if $k = 1
    set cfg = high
    alterparam rng=3.3
  end
  reset
  ac lin 1 1m 1m
  let a0_{$cfg}_db = db(v(out)/v(in))
  print a0_{$cfg}_db
end

* input-referred series noise at 300 kHz
alterparam rng=0
reset
noise v(out) Vdet lin 1 300k 300k
let en_low_nv = inoise_spectrum*1e9
print en_low_nv
alterparam rng=3.3
reset
noise v(out) Vdet lin 1 300k 300k
let en_high_nv = inoise_spectrum*1e9
print en_high_nv

* charge steps: 100 fC low range, 400 fC high range
foreach k 0 1
  alterparam tph=0
  alterparam calv=0
  if $k = 0
    set cfg = low
    alterparam rng=0
    alterparam qdet=100f
  end
  if $k = 1
    set cfg = high
    alterparam rng=3.3
    alterparam qdet=400f
  end
  reset
  tran 1n 5u 0 2n
  meas tran base find v(out) at=0.9u
  meas tran top find v(out) at=4u
  let step = top - base
  let level10 = base + 0.1*step
  let level90 = base + 0.9*step
  meas tran t10 when v(out)=$&level10 rise=1
  meas tran t90 when v(out)=$&level90 rise=1
  let stepmv = step*1e3
  let risens = (t90 - t10)*1e9
  set step = $&stepmv
  set rise = $&risens
  tran 10n 122u 0 200n
  meas tran base find v(out) at=0.9u
  meas tran v_early find v(out) at=21u
  meas tran v_late find v(out) at=121u
  let tauus = 100/ln((v_early - base)/(v_late - base))
  set tau = $&tauus
  echo "step_{$cfg}_mv = $step"
  echo "rise_{$cfg}_ns = $rise"
  echo "tauf_{$cfg}_us = $tau"
  if $k = 0
    set step_low = $step
  end
  if $k = 1
    set step_high = $step
  end
end
let gain_ratio_charge = ($step_low/100)/($step_high/400)
print gain_ratio_charge

* calibration: tp falls by 50 mV with cal high, 50 fC
foreach k 0 1
  alterparam qdet=0
  alterparam tph=0.05
  alterparam calv=3.3
  if $k = 0
    set cfg = low
    alterparam rng=0
  end
  if $k = 1
    set cfg = high
    alterparam rng=3.3
  end
  reset
  tran 1n 5u 0 2n
  meas tran base find v(out) at=0.9u
  meas tran peak find v(out) at=4u
  let cal_{$cfg}_mv = (peak - base)*1e3
  let calmv = (peak - base)*1e3
  if $k = 0
    set cal_low = $&calmv
  end
  if $k = 1
    set cal_high = $&calmv
  end
  print cal_{$cfg}_mv
end
let gain_ratio_cal = $cal_low/$cal_high
print gain_ratio_cal
.endc
.end
