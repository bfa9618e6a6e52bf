# Two-range charge-sensitive channel, IHP SG13G2: datasheet

The channel turns the charge of one detector electrode into a differential voltage pulse of about 1 us
peaking time. A charge amplifier with continuous rhigh reset integrates the charge on a cap_cmim feedback
capacitor. A static `range` pin adds a matched second feedback branch, so that one channel covers 0 to 100 fC
(low range) or 0 to 400 fC (high range), and full scale gives a 1.0 V differential peak in either range. A
CR-RC² shaper and a differential buffer follow. A 1 pF capacitor behind the `cal` switch injects a test charge
from the `tp` pin. Every device is a thick-oxide sg13_hv transistor or a kit resistor or capacitor.

```
            range     cal   tp
              |        |    |
          +---+--------+----+---+
  in o----+ csa_feedback        +--------+
          | 2C/R  (+6C/R/3)  Ci |        |
          +---+-----------------+        |
              |                          |
          +---+------+  out  +--------+  s  +------------+
  in o----+ csa_amp  +------>+ shaper +---->+ out_buffer +==> outp, outn
          +----------+       +--------+     +------------+
                 ^               ^ vref_q         ^ vref
                 +---------------+----------------+
                             bias  <-- ibias (20 uA)
```

## Design

The charge amplifier (`csa`) is a folded-cascode NMOS-input amplifier, 16 instances of 300/1 um at the input,
with 2 pF of feedback and 9 rhigh units of 11.8 MOhm in the low range. The high range adds 6 pF and 3 rhigh units
through an NMOS series switch. Both branches are built from the same rhigh unit, and their outputs decay with
291 us (low range) and 224 us (high range) at typical (`transfer` bench). In
the low range a shunt switch holds the high branch's inner node at `out`, so a range change does not kick the
input. The injection capacitor loads `in` by 1 pF whether `cal` is high or low.

The shaper's first stage is a CR with a gain of 14 (Ca = 10 pF, Ca' = 0.714 pF, Ra = 544 kOhm), and its second
stage a multiple-feedback low-pass with two equal real poles and a gain of 2.7. Every RC product is 0.389 us.
The buffer computes `outp - outn = 2 (s - vref)` with 25 and 50 kOhm rppd resistors and a 1.2 MHz closed-loop
bandwidth (`tb/blocks/out_buffer.sp`, schematic). The bias block mirrors the 20 uA `ibias` into every block and makes `vref` (0.45 vdd) and its
filtered copy `vref_q`. The channel has no loop that needs a start-up circuit.

Only `csa` is drawn (372 x 594 um, 0.22 mm² as csa.area_um2 of `signoff run signoff/csa.toml`, `doc/csa_layout.png`). The shaper, buffer and bias are schematics
with estimated wire loads, and every simulation of the channel uses the drawn core's extraction with its
wiring capacitance.

![Drawn charge amplifier](csa_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector electrode, 150 pF nominal; electrons give a positive `outp - outn` |
| `tp` | input | test pulse, 0 to 0.4 V; its falling edge injects electrons through the 1 pF injection capacitor |
| `cal` | input, 3.3 V CMOS, static | high connects the injection capacitor to `tp`, low ties it to `vss` |
| `range` | input, 3.3 V CMOS, static | low selects 0 to 100 fC, high selects 0 to 400 fC |
| `ibias` | input | 20 uA sourced into the pin, the only bias reference |
| `outp`, `outn` | output | differential pulse, 1.0 V peak at full scale, common mode at `vref` |
| `vdd`, `vss` | supply | 3.0 to 3.6 V |

In the drawn core, `in` arrives on a Metal5 strap at the left edge and `out` leaves on one at the right edge.
Every port of the core is labelled on metal in its top cell.

## Operating conditions

| Condition | Value |
|---|---|
| Supply `vdd` | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |
| Bias current into `ibias` | 20 uA |
| Detector capacitance | 150 pF nominal; the ENC is given from 0 to 300 pF |
| Output load | 5 pF from each output to `vss`, 100 kOhm between the outputs |
| `range`, `cal` | 0 V or `vdd`, changed only while no pulse is expected and `tp` is at 0 V |
| `tp` edges | falling edge 20 ns through 50 ohm injects the charge; the rising edge must take 100 us or more |
| Charge polarity | electrons (current out of `in`) |

## Results

All figures in this table come from one `signoff run signoff/channel.toml` of commit 8797e34, which ended
SIGNOFF PASS with both planted faults caught, at its three corners: typical (tt, 3.3 V, 27 C), slow (ss with worst-case resistors and capacitors, 3.0 V, -40 C) and fast
(ff with best-case passives, 3.6 V, 85 C). The source column says whether a figure comes from the transistor channel with its extracted core, or from the
Verilog-A model compared with it.

| Figure | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| ENC, low range (e rms) | at most 1800 (1200 stretch, typical) | 974 | 806 | 1166 | extracted core, .noise |
| ENC, high range (e rms) | at most 1800 | 1469 | 1274 | 1669 | extracted core, .noise |
| Peaking time, low range (us) | 0.75 to 1.25 | 1.008 | 1.178 | 0.855 | extracted core |
| Peaking time, high range (us) | 0.75 to 1.25 | 0.978 | 1.153 | 0.819 | extracted core |
| Nonlinearity, low range (% of full scale) | at most 1 | 0.021 | 0.048 | 0.006 | extracted core |
| Nonlinearity, high range (% of full scale) | at most 1 | 0.002 | 0.002 | 0.005 | extracted core |
| Differential peak at 100 fC, low range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 0.992 | 0.904 | 1.097 | extracted core |
| Differential peak at 400 fC, high range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 0.991 | 0.900 | 1.101 | extracted core |
| Gain ratio at 50 fC | 3.92 to 4.08 | 4.005 | 4.015 | 3.982 | extracted core |
| Gain ratio, 20 mismatch samples | 3.92 to 4.08 | 4.004 to 4.007 | 4.014 to 4.017 | 3.981 to 3.984 | extracted core |
| Baseline offset, mean and 3 sigma of 30 samples (mV) | within ±20 | -11.2 to 10.6 | -10.7 to 10.4 | -12.0 to 10.5 | extracted core |
| Phase margin, charge amplifier, low / high range (deg) | at least 55 | 116 / 77 | 116 / 78 | 114 / 78 | extracted core |
| Phase margin, shaper stage 1 / stage 2 (deg) | at least 55 | 104 / 75 | 109 / 83 | 98 / 68 | extracted core |
| Phase margin, buffer differential / common mode (deg) | at least 55 | 106 / 74 | 113 / 84 | 101 / 65 | extracted core |
| Power, idle (mW) | at most 14, typical | 10.5 | | | extracted core |
| Start-up after a 10 us supply ramp (ms) | at most 20 | 5.4 | 9.2 | 3.3 | extracted core |
| Model peak against transistors at 50 fC, low / high range (%) | at most 3 | 0.72 / 0.45 | 0.49 / 0.30 | 1.03 / 0.58 | model and extracted core |

The feedback decays with 288 and 229 times the peaking time in the low and high range at typical, and 143 and
150 times at the fast corner (`transfer` bench). The core alone has its own configuration, `signoff/csa.toml`,
which runs the kit's KLayout DRC, LVS, and the gain ratio through the injection capacitor on the extracted core
(4.015 to 4.024). Five crossings of the corners were run once on the schematic before the core was drawn
(`doc/crossings.md`), and hold every row.

## Pulse shape

![50 fC pulse in both ranges at the three corners](pulse.png)

The pulse peaks 0.82 to 1.18 us after the charge arrives, with the fast corner earliest. The model's pulse
(dotted) peaks 7 to 20 ns earlier than the transistors' in every case. The curves are the model bench's own
runs in that sign-off run (transistor channel with its extracted core, and the fitted model), drawn by
`make plots`.

## Noise

![ENC against detector capacitance](enc_cdet.png)

The ENC grows with the detector capacitance through the input device's series noise. In the high range the
shaper's and buffer's noise, referred to the input through four times less gain, adds a floor that does not
depend on the detector. The sweep is `doc/enc_sweep.md` (`make enc-sweep`, extracted core, .noise).

| Detector (pF) | Low, tt | Low, slow | Low, fast | High, tt | High, slow | High, fast |
|---|---|---|---|---|---|---|
| 0 | 347 | 304 | 387 | 1125 | 1011 | 1216 |
| 150 | 974 | 806 | 1166 | 1469 | 1274 | 1669 |
| 300 | 1753 | 1446 | 2105 | 2098 | 1770 | 2465 |

The 1800 e limit holds at every corner up to about 250 pF in the low range and about 170 pF in the high range,
both set by the fast corner.

![Each block's share of the ENC](noise_shares.png)

The shares come from the `noise` bench of the same run at 150 pF (extracted core), one bar a group of
devices, and add in quadrature to the total. The input device leads in the low range. In the high range the shaper's first stage
and the stages after it come close to the input device.

## Linearity and range

![Nonlinearity residuals of the transistor channel](linearity.png)

The `transfer` bench of the same run takes eight charges up to full scale in each range at every corner. The residuals from the
straight line stay under 0.05% of full scale. The two largest are single points (25 fC at typical and 50 fC at
the slow corner, low range) whose neighbours lie on the line; they were not traced further. The twice-full-scale run (`make overrange`, schematic) found no
stage clipping at typical or slow, and the peaks doubled to within 0.1%.

The model is linear by construction. Its linearity record (`doc/model_linearity.md`) gives its gain from zero to
twice full scale in 81 steps, 9.996 mV/fC (low range) and 2.488 mV/fC (high range) at typical, with no residual
above the run's numerical floor.

## Calibration

The test pulse injects through the 1 pF unit capacitor, which moves with the MIM's process spread. The model's
scan (`doc/model_calibration.md`) reads each test-pulse step as the detector charge that gives the same peak:

| Corner | Charge per test-pulse volt (fC/mV), both ranges |
|---|---|
| tt | 1.003 |
| slow | 1.101 |
| fast | 0.904 |

So a calibration that takes 1 fC per mV errs by up to 10% at the extremes of the process, and a chip that needs
better must measure its injection capacitance. The scan is linear to the run's numerical floor.

## Rate

The CR stage blocks DC, so the differential output averages to zero. At a steady rate the baseline shifts down
by about the pulse's area times the rate. The model's pulse trains (`doc/model_rate.md`, half full scale):

| Rate (kHz) | Baseline shift, tt (mV) | Slow (mV) | Fast (mV) |
|---|---|---|---|
| 1 | -0.07 | -0.35 | -0.00 |
| 10 | -6.1 | -7.4 | -4.3 |
| 100 | -71.6 | -78.9 | -63.7 |
| 300 | -199 | -191 | -192 |

The pulse height above its own shifted baseline stays within 0.2% of its low-rate height up to 100 kHz at every
corner. At 300 kHz the pulses pile up, and the height falls by 3% at typical and 9% at the slow corner, whose
pulse is the longest. Those figures are from the model, which has no clipping, so they hold only while
the output stays in its linear range.

## Recovery after an overload

After 10 times full scale (1 pC low range, 4 pC high range) the output clips at about 3 V differential and then
undershoots, because the shaper has no pole-zero cancellation. The undershoot returns with the feedback's time
constant (`doc/recovery.md`, `make recovery`, extracted core):

| Range | Deepest undershoot, tt / slow / fast (mV) | Back within 10 mV, tt / slow / fast (us) |
|---|---|---|
| low | -56 / -39 / -85 | 417 / 572 / 281 |
| high | -52 / -36 / -78 | 415 / 542 / 295 |

## Model

`model/channel.va` is the channel's Verilog-A model for system studies. It holds the charge amplifier as a
one-pole integrator with open-loop gain, Cf and Rf for each range and the test-pulse capacitor, the CR stage
with its amplifier's closed loop, the two-pole stage, and the buffer's gain and two poles. `range_high` and
`cal_on` are parameters. The `model` bench of the sign-off fits every parameter at each corner from block runs
of the extracted core (the core's step, the shaper's and the buffer's AC) and compares the model's 50 fC peak
with the transistors'. Parameters from `make model-fit`:

| Parameter | tt | slow | fast |
|---|---|---|---|
| a0 | 28300 | 22500 | 18500 |
| f_unity (MHz) | 345 | 373 | 321 |
| cf_low, cf_high (pF) | 2.018, 8.133 | 2.211, 8.933 | 1.820, 7.336 |
| rf_low, rf_high (MOhm) | 138, 27.1 | 304, 42.6 | 66.0, 16.6 |
| c_inject (pF) | 1.003 | 1.101 | 0.904 |
| gain_cr, tau_cr (us) | 15.3, 0.354 | 15.0, 0.434 | 15.7, 0.282 |
| gain_lp, tau_lp (us), q_lp | 2.707, 0.390, 0.501 | 2.706, 0.467, 0.502 | 2.707, 0.319, 0.500 |
| gain_buffer, tau_buffer (ns), q_buffer | 2.000, 51.1, 0.34 | 2.001, 53.0, 0.30 | 2.000, 48.8, 0.38 |

The fitted gain_cr and tau_cr differ from the drawn 14 and 0.389 us because the fit also absorbs stage 1's
amplifier, and only their product and the transfer in the band count. The model has no noise, offset or
clipping, and its lumped Rf does not follow the rhigh line's delayed discharge.

## What the channel does not have

- No logic. `range` and `cal` are static pins, so no logic bench, synthesis flow or logic fault applies.
- No pole-zero cancellation and no baseline restorer, so large pulses leave an undershoot and the baseline
  moves with the rate.
- No trim. Every figure is untrimmed, and the calibration capacitor carries its process spread.
- No bias reference of its own. The 20 uA comes from outside and sets every current.
- One peaking time (about 1 us). Selectable peaking is for the next shaper.
- No pads and no protection on `in`.

## Open items

Magic's own DRC marks MIM.e 137 times in the drawn core wherever TopMetal1 leaves a MIM top plate; the kit's
KLayout deck, which the sign-off runs, finds no error. The extraction has 5.17 fF between `in` and `out`,
over the plan's 5 fF budget, from the two low-range capacitor units' own edge capacitance. Both are listed in
`signoff/pending`.
