# Two-range charge-sensitive channel, IHP SG13G2: datasheet

The channel turns the charge of one detector electrode into a differential voltage pulse whose peaking time is
0.5, 1, 1.5 or 2 us, set by two static pins. A charge amplifier with continuous rhigh reset integrates the
charge on a cap_cmim feedback capacitor. A static `range` pin adds a matched second feedback branch, so that
one channel covers 0 to 100 fC (low range) or 0 to 400 fC (high range), and full scale gives a 1.0 V
differential peak in either range and at every setting. A pole-zero-cancelled CR-RC² shaper and a
differential buffer follow. A 1 pF capacitor behind the `cal` switch injects a test charge from the `tp` pin.
Every device is a thick-oxide sg13_hv transistor or a kit resistor or capacitor.

```
            range     cal   tp
              |        |    |
          +---+--------+----+---+
  in o----+ csa_feedback        +--------+            range, pk0, pk1
          | 2C/R  (+6C/R/3)  Ci |        |                   |
          +---+-----------------+        |         +---------+---------+
              |                          |  out    | shaper: pole-zero |  s  +------------+
          +---+------+                   +-------->+ network, CR, RC²  +---->+ out_buffer +==> outp, outn
  in o----+ csa_amp  +-------------------+         +---------+---------+     +-----+------+
          +----------+                                       ^ vref_q            ^ vref, pk0, pk1
                 ^                                           |                   |
                 +-------------------------------------------+-------------------+
                                         bias  <-- ibias (20 uA)
```

## Design

The charge amplifier (`csa`) is a folded-cascode NMOS-input amplifier, 16 instances of 300/1 um at the input,
with 2 pF of feedback and 9 rhigh units of 11.8 MOhm in the low range. The high range adds 6 pF and 3 rhigh units
through an NMOS series switch. Both branches are built from the same rhigh unit, and their outputs decay with
291 us (low range) and 224 us (high range) at typical (`transfer` bench of the sign-off run in Results,
extracted core). In
the low range a shunt switch holds the high branch's inner node at `out`, so the branch stores no charge. A
change of `range` still injects the series switch's gate charge into `in` and throws the output past full
scale, so a pulse is expected only after the output has settled. The injection capacitor loads `in` by 1 pF
whether `cal` is high or low.

The shaper's input network is built of copies of the charge amplifier's feedback branches, from the same units:
four low-range copies in the low range, one low and one high copy in the high range, switched with `range`.
It feeds stage 1 an exact multiple of the detector charge whatever the shape of the feedback's decay, so the
CR stage leaves no undershoot. Stage 1 integrates that current on Ca' = 0.38 pF (a gain of 21 from `out`) with
Ra of 0.49 to 2.32 MOhm as its pole; stage 2 is a multiple-feedback low-pass with two poles and a gain of 1.73.
`pk0` and `pk1` switch segments of Ra and of stage 2's two capacitors, and at 0.5 us take out the buffer's
shunt capacitors. A replica of the core's output level and a matched rhigh path take the network's DC current
back out, so the baseline does not move with it. The buffer computes `outp - outn = 2 (s - vref)` with 25 and
50 kOhm rppd resistors and a 1.2 MHz closed-loop bandwidth at 1 us (`tb/blocks/out_buffer.sp`, schematic). The
bias block mirrors the 20 uA `ibias` into every block and makes `vref` (0.45 vdd) and its filtered copy
`vref_q`. The channel has no loop that needs a start-up circuit. `doc/design_notes.md` gives the sizes.

Only `csa` is drawn (372 x 594 um, 0.22 mm² as csa.area_um2 of `signoff run signoff/csa.toml`, `doc/csa_layout.png`). The shaper, buffer and bias are schematics
with estimated wire loads, and every simulation of the channel uses the drawn core's extraction with its
wiring capacitance. The shaper's units come to about 0.23 mm², some 0.3 mm² with wiring (an estimate from its
netlist at the core's pitches, `doc/design_notes.md`).

![Drawn charge amplifier](csa_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector electrode, 150 pF nominal; electrons give a positive `outp - outn` |
| `tp` | input | test pulse, 0 to 0.4 V; its falling edge injects electrons through the 1 pF injection capacitor |
| `cal` | input, 3.3 V CMOS, static | high connects the injection capacitor to `tp`, low ties it to `vss` |
| `range` | input, 3.3 V CMOS, static | low selects 0 to 100 fC, high selects 0 to 400 fC |
| `pk0`, `pk1` | input, 3.3 V CMOS, static | peaking time 0.5 us x (1 + pk0 + 2 pk1): 0.5, 1, 1.5 or 2 us |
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
| `range`, `cal`, `pk0`, `pk1` | 0 V or `vdd`, changed only while no pulse is expected and `tp` is at 0 V; a change of `range` throws the output past full scale, so it needs settling time before the next pulse |
| `tp` edges | falling edge 20 ns through 50 ohm injects the charge; the rising edge must take 100 us or more |
| Charge polarity | electrons (current out of `in`) |

## Results

All figures in this table come from one `signoff run signoff/channel.toml` of commit 75b0eb3, which ended
SIGNOFF PASS with both planted faults caught, at its three corners: typical (tt, 3.3 V, 27 C), slow (ss with
worst-case resistors and capacitors, 3.0 V, -40 C) and fast (ff with best-case passives, 3.6 V, 85 C), at the
1 us setting (pk0 high, pk1 low). The source column says whether a figure comes from the transistor channel
with its extracted core, or from the Verilog-A model compared with it. The later commit f7aefa8 builds the bias
block's two filter capacitors and the buffer's Miller capacitors from 1 pF units; its sign-off run in CI (SIGNOFF
PASS) gives the same figures to the digits shown, except the offset (-9.1 to 6.9, -7.8 to 7.1 and -11.6 to
5.7 mV), the start-up at typical (5.8 ms), the high range's ENC at the fast corner (1564 e), the model rows at
the slow corner (0.02 / 0.02%), the baseline rows (at most 0.013 mV, at the fast corner),
the gain ratio under mismatch at the fast corner (3.985 to 3.989), the low range's nonlinearity at the slow
corner (0.010%) and the buffer's differential phase margin at the slow corner (113 degrees).

| Figure | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| ENC, low range (e rms) | at most 1800 (1200 stretch, typical) | 967 | 799 | 1162 | extracted core, .noise |
| ENC, high range (e rms) | at most 1800 | 1364 | 1176 | 1565 | extracted core, .noise |
| Peaking time, low range (us) | 0.75 to 1.25 | 1.002 | 1.173 | 0.846 | extracted core |
| Peaking time, high range (us) | 0.75 to 1.25 | 0.976 | 1.154 | 0.815 | extracted core |
| Nonlinearity, low range (% of full scale) | at most 1 | 0.001 | 0.009 | 0.003 | extracted core |
| Nonlinearity, high range (% of full scale) | at most 1 | 0.001 | 0.001 | 0.009 | extracted core |
| Differential peak at 100 fC, low range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 1.001 | 0.912 | 1.104 | extracted core |
| Differential peak at 400 fC, high range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 0.998 | 0.908 | 1.107 | extracted core |
| Gain ratio at 50 fC | 3.92 to 4.08 | 4.008 | 4.017 | 3.987 | extracted core |
| Gain ratio, 20 mismatch samples | 3.92 to 4.08 | 4.006 to 4.010 | 4.016 to 4.020 | 3.985 to 3.990 | extracted core |
| Baseline offset, mean and 3 sigma of 30 samples (mV) | within ±20 | -8.7 to 7.0 | -7.3 to 7.4 | -11.3 to 5.8 | extracted core |
| Phase margin, charge amplifier, low / high range (deg) | at least 55 | 106 / 78 | 106 / 78 | 105 / 79 | extracted core |
| Phase margin, shaper stage 1 / stage 2 (deg) | at least 55 | 98 / 74 | 104 / 82 | 93 / 66 | extracted core |
| Phase margin, buffer differential / common mode (deg) | at least 55 | 106 / 74 | 112 / 84 | 100 / 65 | extracted core |
| Power, idle (mW) | at most 14, typical | 10.95 | | | extracted core |
| Start-up after a 10 us supply ramp (ms) | at most 20 | 5.9 | 9.6 | 3.4 | extracted core |
| Model peak against transistors at 50 fC, low / high range (%) | at most 3 | 0.18 / 0.12 | 0.03 / 0.01 | 0.42 / 0.21 | model and extracted core |
| Deepest excursion below the baseline, 5 us to 1 ms after full scale, low / high range (mV) | at most 1 (own row) | 0 / 0 | 0 / 0 | 0 / 0 | extracted core |

The feedback decays with 291 and 229 times the peaking time in the low and high range at typical, and 145 and
151 times at the fast corner (`transfer` bench). The charge amplifier keeps 105 and 78 degrees of phase margin
with the shaper's network as its load, and at least 65.9 and 47.1 degrees with `in` open (`stability`, which
prints the latter without a row). The core alone has its own configuration, `signoff/csa.toml`, which runs the
kit's KLayout DRC, LVS, and the gain ratio through the injection capacitor on the extracted core (4.014 to
4.021, `signoff run signoff/csa.toml` of commits f4ccdf2 and f7aefa8 in CI). The five crossings of the corners (`doc/crossings.md`, extracted core) hold every locked row.

## Peaking settings

The table gives each setting at each corner, from the same sign-off run: the peaking time and the full-scale
peak (100 fC low range, 400 fC high range) from the `settings` bench (the `transfer` bench at 1 us), the
feedback's time constant over the peaking time from `transfer`, and the ENC at 150 pF from `.noise` (the
`noise` bench at 1 us, `make settings-noise` at the other settings, extracted core). Each cell gives the low
range, then the high range.

| Setting | Corner | Peaking time (us) | Full scale (V) | tau_f / t_peak | ENC (e) |
|---|---|---|---|---|---|
| 0.5 us | tt | 0.489 / 0.461 | 0.997 / 1.005 | 595 / 485 | 1243 / 1769 |
| 0.5 us | slow | 0.557 / 0.533 | 0.907 / 0.907 | 1241 / 722 | 1006 / 1506 |
| 0.5 us | fast | 0.429 / 0.396 | 1.100 / 1.127 | 286 / 310 | 1521 / 2060 |
| 1 us | tt | 1.002 / 0.976 | 1.001 / 0.998 | 291 / 229 | 967 / 1364 |
| 1 us | slow | 1.173 / 1.154 | 0.912 / 0.908 | 589 / 333 | 799 / 1176 |
| 1 us | fast | 0.846 / 0.815 | 1.104 / 1.107 | 145 / 151 | 1162 / 1565 |
| 1.5 us | tt | 1.495 / 1.472 | 0.997 / 0.993 | 195 / 152 | 875 / 1260 |
| 1.5 us | slow | 1.773 / 1.754 | 0.902 / 0.897 | 390 / 219 | 734 / 1102 |
| 1.5 us | fast | 1.243 / 1.213 | 1.108 / 1.108 | 99 / 101 | 1034 / 1423 |
| 2 us | tt | 1.890 / 1.863 | 1.006 / 1.002 | 154 / 120 | 838 / 1218 |
| 2 us | slow | 2.251 / 2.224 | 0.916 / 0.910 | 307 / 173 | 709 / 1071 |
| 2 us | fast | 1.564 / 1.537 | 1.113 / 1.112 | 78 / 80 | 983 / 1368 |

The project's own rows bound the other settings: peaking time within 25% of the setting at every corner, and
full scale within 5% of 1.0 V at typical and within 15% at every corner. All are met at the sign-off corners.
At one crossing of the corners, slow transistors at -40 C and 3.0 V with best-case passives, the high range
peaks at 0.373 us at the 0.5 us setting and at 1.498 us at 2 us, just under 0.375 and 1.5 us
(`doc/crossings.md`); it is an open item. The specification asks
that the feedback decay with at least 100 times the peaking time. That holds at every setting at typical and
slow, and at 0.5 and 1 us at the fast corner; at the fast corner it does not hold at 1.5 us in the low range
(98.7) and at 2 us in either range (78.4 and 79.9). At the crossings of the corners it also falls under 100
at 2 us with slow transistors and fast passives at 3.3 V and 27 C (99.5 and 94.5, `doc/crossings.md`). The
locked rows are judged at 1 us only.

The ENC grows as the peaking time shortens, through the input device's series noise. At 0.5 us the high range
reads 1769 e at typical, 2% under the 1800 e that the specification sets for the 1 us channel, and 2060 e at
the fast corner, over it; the low range stays under it at every corner and setting. At 1.5 and 2 us both ranges are
quieter than at 1 us.

## Pulse shape

![50 fC pulse in both ranges at the three corners](pulse.png)

At 1 us the pulse peaks 0.82 to 1.17 us after the charge arrives, with the fast corner earliest. The model's
pulse (dotted) follows the transistors' to within 0.42% of its peak. The curves are the model bench's own runs
in that sign-off run (transistor channel with its extracted core, and the fitted model), drawn by `make plots`.

![50 fC pulse at the four peaking settings, typical](settings.png)

The pulse is unipolar at every setting: the pole-zero network leaves no undershoot after it. The curves are the
model bench's transistor runs at typical in the same sign-off run.

## Noise

![ENC against detector capacitance](enc_cdet.png)

The ENC grows with the detector capacitance through the input device's series noise. In the high range the
shaper's and buffer's noise, referred to the input through four times less gain, adds a floor that does not
depend on the detector. The sweep is `doc/enc_sweep.md` (`make enc-sweep`, extracted core, .noise).

| Detector (pF) | Low, tt | Low, slow | Low, fast | High, tt | High, slow | High, fast |
|---|---|---|---|---|---|---|
| 0 | 326 | 284 | 367 | 982 | 884 | 1065 |
| 150 | 967 | 799 | 1162 | 1364 | 1176 | 1565 |
| 300 | 1752 | 1443 | 2106 | 2026 | 1700 | 2394 |

The 1800 e limit holds at every corner up to about 250 pF in the low range and about 195 pF in the high range,
both set by the fast corner. The sweep runs at 1 us.

![Each block's share of the ENC](noise_shares.png)

The shares come from the `noise` bench of the same run at 150 pF (extracted core), one bar a group of
devices, and add in quadrature to the total. The input device leads in both ranges. In the high range at
typical the shaper's first stage gives 731 e and the stages after it 503 e, against the input device's 889 e;
the pole-zero network adds 229 e and its DC path 27 e (`noise` bench, share_shaper_network_high_e and
share_shaper_dc_path_high_e).

## Linearity and range

![Nonlinearity residuals of the transistor channel](linearity.png)

The `transfer` bench of the same run takes eight charges up to full scale in each range at every corner. The
residuals from the straight line stay under 0.01% of full scale.

Twice full scale is the edge of the range (`make overrange`, extracted core): stage 1 of the shaper, whose gain
from `out` is 21, falls by 1.51 V from 1.52 V at typical and by 1.36 V from 1.37 V at the slow corner, to
within 10 mV of `vss`. The differential peak there is 2.013 and 2.020 V at typical and 1.839 and 1.833 V at the
slow corner (low and high range), 0.6 to 1.2% above twice the full-scale peak. Larger charges clip stage 1.

The model is linear by construction. Its linearity record (`doc/model_linearity.md`) gives its gain from zero to
twice full scale in 81 steps, 10.03 mV/fC (low range) and 2.500 mV/fC (high range) at typical, with residuals
of at most 0.035% that come from the simulator's time steps, not from the model. The model has no clipping, so
it does not show the end of stage 1's swing at twice full scale.

## Calibration

The test pulse injects through the 1 pF unit capacitor, which moves with the MIM's process spread. The model's
scan (`doc/model_calibration.md`) reads each test-pulse step as the detector charge that gives the same peak:

| Corner | Charge per test-pulse volt (fC/mV), both ranges |
|---|---|
| tt | 1.003 |
| slow | 1.103 |
| fast | 0.904 |

So a calibration that takes 1 fC per mV errs by up to 10% at the extremes of the process, and a chip that needs
better must measure its injection capacitance. The scan's residuals from its line are at most 0.001%.

## Rate

The pole-zero network makes each pulse unipolar. In the model it returns each pulse to the baseline within a
few peaking times, so the baseline does not move with the rate until the pulses overlap. The model's pulse
trains at 1 us (`doc/model_rate.md`, `make model-rate`, half full scale; the baseline is read just before each
pulse):

| Rate (kHz) | Baseline shift, tt, low / high (mV) | Slow (mV) | Fast (mV) |
|---|---|---|---|
| 1 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| 10 | 0.02 / 0.00 | 0.02 / 0.00 | 0.02 / 0.01 |
| 100 | 0.23 / 0.06 | 0.18 / 0.04 | 0.34 / 0.08 |
| 300 | 21.1 / 19.2 | 50.4 / 47.6 | 6.8 / 5.5 |

In the model, the goal of under 5 mV at 100 kHz is met with a largest shift of 0.34 mV. At 300 kHz the next
pulse arrives before the last has ended, the baseline before it sits up to 50 mV high at the slow corner, whose
pulse is the longest, and the pulse's height above that level falls by 3% at typical and 9% at the slow corner.
Those figures are from the model, whose network cancels its own lumped feedback pole exactly and which has no
clipping. The transistor channel leaves a small positive tail after each pulse that the model does not have and
that the baseline rows, which judge only excursions below the baseline, do not see, so the chip's baseline at
rate moves more than these figures.

## Recovery after an overload

After 10 times full scale (1 pC low range, 4 pC high range) the output clips at about 3 V differential and
then returns to its baseline without an undershoot (`doc/recovery.md`, `make recovery`, extracted core, 1 us):

| Range | Peak, tt / slow / fast (V) | Deepest undershoot (mV) | Back within 10 mV, tt / slow / fast (us) |
|---|---|---|---|
| low | 2.961 / 2.735 / 3.153 | 0.0 | 10 / 10 / 12 |
| high | 2.961 / 2.736 / 3.153 | 0.0 | 9 / 9 / 8 |

The goal of at most 30 us is met in both ranges at every corner. Before the pole-zero network the undershoot
was 36 to 85 mV deep and the output took 281 to 572 us to come back within 10 mV.

## Model

`model/channel.va` is the channel's Verilog-A model for system studies. It holds the charge amplifier as a
one-pole integrator with open-loop gain, Cf and Rf for each range and the test-pulse capacitor, stage 1 of the
shaper fed through the pole-zero network (which cancels the model's own feedback pole), Ra's lag and stage 1's
amplifier, the two-pole stage, and the buffer's gain and two poles, with time constants for each peaking
setting. `range_high`, `cal_on`, `pk0` and `pk1` are parameters. The `model` bench of the sign-off fits every
parameter at each corner from block runs of the extracted core (the core's step, the shaper's AC at each
setting and the buffer's AC) and compares the model's 50 fC peak with the transistors' at every setting: at
most 0.42% apart. Parameters from `make model-fit` (the same circuit as the sign-off run above):

| Parameter | tt | slow | fast |
|---|---|---|---|
| a0 | 23041 | 29888 | 15199 |
| f_unity (MHz) | 849 | 853 | 853 |
| cf_low, cf_high (pF) | 2.018, 8.133 | 2.216, 8.935 | 1.820, 7.335 |
| rf_low, rf_high (MOhm) | 140.4, 27.2 | 310.5, 43.0 | 64.8, 16.5 |
| c_inject (pF) | 1.003 | 1.102 | 0.904 |
| gain_cr_low, gain_cr_high | 21.17, 21.13 | 21.12, 21.10 | 21.19, 21.13 |
| tau_cr at 0.5, 1, 1.5, 2 us (us) | 0.186, 0.408, 0.654, 0.873 | 0.224, 0.490, 0.786, 1.050 | 0.153, 0.333, 0.534, 0.713 |
| gain_lp | 1.728 | 1.728 | 1.728 |
| tau_lp at 0.5, 1, 1.5, 2 us (us) | 0.189, 0.395, 0.695, 0.899 | 0.226, 0.472, 0.832, 1.076 | 0.156, 0.324, 0.570, 0.737 |
| gain_buffer, tau_buffer (ns), q_buffer | 2.000, 51.5, 0.34 | 2.001, 53.2, 0.31 | 1.999, 49.2, 0.38 |
| tau_buffer, q_buffer at 0.5 us (ns) | 29.6, 0.58 | 27.3, 0.52 | 31.2, 0.64 |

gain_cr is the network's gain k cf / Ca' with stage 1's amplifier folded in (8 pF / 0.38 pF = 21 as drawn), and
tau_cr is Ra Ca' with the amplifier's share. The model has no noise, offset or clipping.

## What the channel does not have

- No logic. `range`, `cal`, `pk0` and `pk1` are static pins with inverters as switch drivers, so no logic
  bench, synthesis flow or logic fault applies.
- No baseline restorer. The pole-zero network removes the undershoot, and the baseline holds to 100 kHz in
  the model; above that, overlapping pulses lift it.
- No trim. Every figure is untrimmed, and the calibration capacitor carries its process spread.
- No bias reference of its own. The 20 uA comes from outside and sets every current.
- No drawing of the shaper, buffer and bias yet, and no top-level layout, so the wiring between the blocks is
  estimated.
- No pads and no protection on `in`.

## Open items

Magic's own DRC marks MIM.e 137 times in the drawn core wherever TopMetal1 leaves a MIM top plate; the kit's
KLayout deck, which the sign-off runs, finds no error. The extraction has 5.17 fF between `in` and `out`,
over the plan's 5 fF budget, from the two low-range capacitor units' own edge capacitance. Both are listed in
`signoff/pending`. At the fast corner the feedback decays with under 100 times the peaking time at 1.5 us in
the low range and at 2 us in both ranges, and at 0.5 us the high range's ENC is 2060 e at the fast corner, over
the 1800 e that the specification sets at 1 us (section Peaking settings). The specification's rows are judged
at 1 us, where every one is met. Two of the project's own peaking rows miss at one crossing of the corners
(section Peaking settings, `signoff/pending`). The shaper, buffer and bias each have one locked row on their own
extraction (the shaper's second amplifier and the buffer's common-mode loop at a phase margin of 55 degrees or
more, and the bias block's start-up within 20 ms). They are not drawn yet, so these rows are not run and stand
in `signoff/pending`.
