# Two-range charge-sensitive channel in IHP SG13G2

This IP is one channel of a multichannel readout chip for ionization detectors. A continuous-reset charge
amplifier integrates the detector charge on a cap_cmim feedback capacitor, discharged by an rhigh resistor
with a time constant of about 290 us (low range) and 220 us (high range) at typical (`transfer` bench of the
sign-off run in Results, extracted core). A range pin adds a matched second feedback branch, so the same channel covers 0 to 100 fC or
0 to 400 fC with a gain ratio of 4.
A pole-zero-cancelled CR-RC² shaper and a differential buffer follow, and full scale in either range gives a
1.0 V differential peak. The shaper's input network is built of copies of the charge amplifier's feedback
branches, switched with the range, so the feedback's slow decay leaves no undershoot. Two static pins, `pk0`
and `pk1`, select a peaking time of 0.5, 1, 1.5 or 2 us as 0.5 us x (1 + pk0 + 2 pk1). An on-chip 1 pF
injection capacitor serves calibration. Every device is a thick-oxide sg13_hv transistor or a kit resistor or
capacitor, and the supply is 3.0 to 3.6 V. The datasheet (`doc/datasheet.md`) describes the channel for the
designer who places it: ports, operating conditions, results at each corner and setting, the long records and
the curves.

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

## Results

All figures are from one `signoff run signoff/channel.toml` of commit 75b0eb3, which ended SIGNOFF PASS, at
the three corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss with worst-case resistors and
capacitors, 3.0 V, -40 C) and fast (ff with best-case passives, 3.6 V, 85 C). Every locked row runs at the
1 us setting. Every transistor figure comes from the extracted core: the charge amplifier and its feedback
(`csa`) are simulated from their drawn layout with its wiring capacitance, the shaper, buffer and bias from
their schematics. The model row compares the Verilog-A model with that channel. Mismatch rows use the fixed
seeds of that run. The later commit f7aefa8 builds the bias block's two filter capacitors and the buffer's
Miller capacitors from 1 pF units; its sign-off run in CI (SIGNOFF PASS) gives the same figures to the digits
shown, except the offset (-9.1 to 6.9, -7.8 to 7.1 and -11.6 to 5.7 mV), the start-up at typical (5.8 ms),
the high range's ENC at the fast corner (1564 e), the model rows at the slow corner (0.02 / 0.02%), the baseline rows (at most 0.013 mV, at the fast corner),
the gain ratio under mismatch at the fast corner (3.985 to 3.989), the low range's nonlinearity at the slow
corner (0.010%) and the buffer's differential phase margin at the slow corner (113 degrees).

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| ENC, low range (e) | at most 1800 (1200 stretch, typical) | 967 | 799 | 1162 |
| ENC, high range (e) | at most 1800 | 1364 | 1176 | 1565 |
| Peaking time, low range (us) | 0.75 to 1.25 | 1.002 | 1.173 | 0.846 |
| Peaking time, high range (us) | 0.75 to 1.25 | 0.976 | 1.154 | 0.815 |
| Nonlinearity, low range (% of full scale) | at most 1 | 0.001 | 0.009 | 0.003 |
| Nonlinearity, high range (% of full scale) | at most 1 | 0.001 | 0.001 | 0.009 |
| Differential peak at 100 fC, low range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 1.001 | 0.912 | 1.104 |
| Differential peak at 400 fC, high range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 0.998 | 0.908 | 1.107 |
| Gain ratio at 50 fC | 3.92 to 4.08 | 4.008 | 4.017 | 3.987 |
| Gain ratio, 20 mismatch samples (range) | 3.92 to 4.08 | 4.006 to 4.010 | 4.016 to 4.020 | 3.985 to 3.990 |
| Baseline offset, mean and 3 sigma of 30 samples (mV) | within ±20 | -8.7 to 7.0 | -7.3 to 7.4 | -11.3 to 5.8 |
| Phase margin, charge amplifier, low / high range (deg) | at least 55 | 106 / 78 | 106 / 78 | 105 / 79 |
| Phase margin, shaper stage 1 / stage 2 (deg) | at least 55 | 98 / 74 | 104 / 82 | 93 / 66 |
| Phase margin, buffer differential / common mode (deg) | at least 55 | 106 / 74 | 112 / 84 | 100 / 65 |
| Power, idle (mW) | at most 14, typical | 10.95 | | |
| Start-up after a 10 us supply ramp (ms) | at most 20 | 5.9 | 9.6 | 3.4 |
| Model against transistors at 50 fC, low / high range (%) | at most 3 | 0.18 / 0.12 | 0.03 / 0.01 | 0.42 / 0.21 |
| Deepest excursion below the baseline from 5 us to 1 ms after full scale, low / high range (mV) | at most 1 (own row) | 0 / 0 | 0 / 0 | 0 / 0 |

The other peaking settings have the project's own rows in the same run: peaking time within 25% of the
setting, and full scale within 5% of 1.0 V at typical and 15% at every corner. All are met at the three
corners; the power is also within the plan's 11.5 mW for this shaper.

| Setting | Peaking time, low / high range (us), tt; slow to fast | Full scale, low / high range (V), tt; slow to fast |
|---|---|---|
| 0.5 us (pk0 0, pk1 0) | 0.489 / 0.461; 0.396 to 0.557 | 0.997 / 1.005; 0.907 to 1.127 |
| 1.5 us (pk0 0, pk1 1) | 1.496 / 1.472; 1.213 to 1.773 | 0.997 / 0.993; 0.897 to 1.108 |
| 2 us (pk0 1, pk1 1) | 1.890 / 1.863; 1.537 to 2.251 | 1.007 / 1.002; 0.910 to 1.113 |

The feedback decays with 291 and 229 times the peaking time in the low and high range at typical, and 145 and
151 times at the fast corner (`transfer`, tau_f_over_tpeak_low and tau_f_over_tpeak_high); the specification
asks for 100. At the fast corner the ratio is under 100 at 1.5 us in the low range (98.7) and at 2 us in both
ranges (78.4 and 79.9); the datasheet lists every setting. The charge amplifier's phase margin with `in` open,
which has no row, is at least 65.9 and 47.1 degrees in the low and high range (`stability`,
pm_csa_open_low_deg and pm_csa_open_high_deg), and with the shaper's network as its load 105 and 78 degrees.
After 10 times full scale the output is back within 10 mV of its baseline 8 to 12 us after the pulse
(`doc/recovery.md`, extracted core), and the model's baseline at 100 kHz is in `doc/model_rate.md`. The five
crossings of the corners (fast transistors hot at 3.0 V with either passives, slow transistors cold with fast
passives, and each kind of transistor with the other kind of passives) are run outside CI with the drawn core
(`doc/crossings.md`). They hold every locked row. Two of the project's own rows miss at one crossing (slow
transistors cold at 3.0 V with fast passives): the high range peaks at 0.373 us at the 0.5 us setting and at
1.498 us at 2 us, under 0.375 and 1.5 us; `signoff/pending` lists it as `crossing_peaking_high`.

The drawn core has its own configuration, `signoff/csa.toml`. It passes the kit's KLayout DRC deck and LVS,
and its one locked row, the gain ratio of the core alone through the injection capacitor with the pole-zero
network's 8 pF as its load, reads 4.014 to 4.021 over the three corners on the extracted core (`signoff run
signoff/csa.toml` of commits f4ccdf2 and f7aefa8 in CI, which end SIGNOFF PASS). Its extraction has 5.17 fF between `in` and `out`, 1.12 pF from `in` to every
other net and 0.42 pF on `out` (`parasitics` bench), against the plan's budgets of 5 fF, 2 pF and 0.5 pF; the
5 fF is missed by the two low-range capacitor units' own edge capacitance (`doc/design_notes.md`). The picture
of the core is `doc/csa_layout.png`. The shaper, buffer and bias are not drawn yet; the shaper's area is
estimated from its units at about 0.3 mm² (`doc/design_notes.md`).

The Verilog-A model (`model/channel.va`) takes its parameters from the `model` bench, which fits them to block
runs of the extracted core at the same corner and then compares the model's 50 fC peak with the transistor
channel's, at 1 us for the rows and at the other settings too (at most 0.40% there). Both planted circuit
faults (nine rhigh units in the pole-zero network's high copy, which must fail the high range's baseline row,
and a slip in the model's damping term) and the layout fault are caught. `signoff/pending` holds Magic's MIM.e
marks that the layout build counts apart, the missed coupling budget, the peaking rows missed at one
crossing, and the one locked row of each of the shaper, buffer and bias, which are not drawn yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector electrode, 150 pF nominal; electrons give a positive `outp - outn` |
| `tp` | input | test pulse, 0 to 0.4 V; its falling edge injects electrons through the 1 pF injection capacitor |
| `cal` | input, 3.3 V CMOS | high connects the injection capacitor to `tp`, low ties it to `vss` |
| `range` | input, 3.3 V CMOS | low selects 0 to 100 fC, high selects 0 to 400 fC |
| `pk0`, `pk1` | input, 3.3 V CMOS | peaking time 0.5 us x (1 + pk0 + 2 pk1): 0.5, 1, 1.5 or 2 us; the locked rows run at 1 us (pk0 high, pk1 low) |
| `ibias` | input | 20 uA sourced by the bench into the pin, the only bias reference |
| `outp`, `outn` | output | differential pulse, 1.0 V peak at full scale, common mode at `vref` (0.45 vdd) |
| `vdd`, `vss` | supply | 3.0 to 3.6 V |

The test pulse's rising edge must be slow (100 us or more), and `cal` is switched only while `tp` is at 0 V.
`range`, `pk0` and `pk1` are static: they are set while no pulse is expected. A change of `range` throws the
output past full scale, so it needs settling time before the next pulse.
The benches load each output with 5 pF and the pair with 100 kOhm.

## Use

`make` builds the drawn core and runs the channel at typical through one `signoff sim` of the transfer, noise
and power benches, which run side by side with one ngspice thread each, and prints the results table. In a
clean clone with an empty HOME it took 235 s of wall time (commit 98e193a). The transfer bench sets that time:
its 24 transient runs (eight charges in each range, the feedback's decay in each range, and a pulse at each
other peaking setting in each range) follow one another in one deck and took 223 s, while noise took 32 s and
power 8 s beside it. `make test` installs the Python packages, runs the tests with
pytest, builds the core's GDS, runs `signoff run` whole on each configuration in `signoff/`, checks that every
ngspice run of the channel's sign-off found its operating point by Newton iteration alone (`measure/convergence.py`),
and prints `signoff/pending`. CI runs `bash .ci/run`, which installs what is missing and then runs `make test`.

| Target | What it does |
|---|---|
| `make layout` | runs `layout/csa.tcl` in Magic, which draws the core, writes `build/csa.gds` and fails on any Magic DRC error but the MIM.e marks; `layout/fix_gds.py` then adds the resistor layers that Magic leaves out |
| `make picture` | redraws `doc/csa_layout.png` from the GDS |
| `make nodeset` | rewrites `tb/nodeset.spice`, the operating-point guesses for the nets that keep their names at a redraw and that no static pin moves, after a change of the circuit or the drawing (`doc/failures/channel-operating-point.md`) |
| `make crossings` | every channel bench at the five crossings of the corners, extracted core, outside CI, into `doc/crossings.md` |
| `make blocks` | the block benches in `tb/blocks/` with plain ngspice, on the schematic |
| `make overrange` | twice full scale in each range, each stage's excursion, extracted core at typical and slow |
| `make settings-noise` | ENC at the 0.5, 1.5 and 2 us settings in both ranges at the three corners, extracted core (the datasheet's table of the settings) |
| `make convergence RUNS=folder` | fails when any ngspice run of a `signoff` output folder needed gmin or source stepping or the transient operating point |
| `make model` | builds `build/model/channel.osdi` from `model/channel.va` with OpenVAF |
| `make model-fit` | the model bench at tt, slow and fast, which fits the model's parameters on the extracted core |
| `make model-linearity`, `make model-calibration`, `make model-rate` | the model's records: linearity to twice full scale, the test-pulse scan and pulse trains at rising rate, into `doc/model_*.md` |
| `make enc-sweep`, `make recovery` | ENC against detector capacitance and the recovery after 10 times full scale, on the extracted core at the three corners, into `doc/enc_sweep.md` and `doc/recovery.md` |
| `make plots` | the datasheet's curves in `doc/*.png`, from the last `signoff run signoff/channel.toml` and the ENC sweep |

A whole `bash .ci/run` of commit f7aefa8 took 595 s of wall time on 8 cores in a clean clone with an empty
HOME (656 s for f4ccdf2); the channel's sign-off run on the extracted core is most of it (447 s for its rows,
the model bench among them, and 93 s for its two faults). It ended SIGNOFF PASS for both configurations, and
all 181 ngspice runs of the channel's sign-off found their operating point by Newton iteration alone.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 kit 0.3.0 under `PDK_ROOT` | device models (sg13_hv MOS, rhigh, rppd, cap_cmim) and Magic's device generators |
| Magic 8.3 | drawing the core from the kit's generators, and its own DRC |
| `signoff` | the sign-off: it runs the benches at each corner and judges every row; for the drawn core also the kit's KLayout DRC, Magic's extraction and Netgen's LVS. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list |
| OpenVAF | compiles the Verilog-A model for ngspice's OSDI |
| Python 3 with numpy, scipy, matplotlib, pytest and klayout (`requirements.txt`) | measurement scripts in `measure/`, the model's extraction and records in `model/`, their tests, the GDS fix, the layout picture and the plots |
| GNU make, patch | the targets, and the planted faults that sign-off applies |


## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (`csa_amp`, `csa_feedback`, `shaper`, `out_buffer`, `bias`), with `csa` and `channel` above them |
| `layout/` | `csa.tcl`, the Magic script that draws `csa`, the GDS fix and the picture script |
| `tb/` | the channel benches (`transfer`, `ratio`, `offset`, `noise`, `stability`, `power`, `startup`, `baseline`, `settings`, `settings_noise`), the core's `csa_ratio`, their shared fixture and operating-point guesses, and the crossings and records configurations; `tb/blocks/` has the block benches, `tb/model/` the model bench's decks and `tb/records/` the long transistor records (ENC sweep, recovery, twice full scale) |
| `model/` | the Verilog-A model, its parameter extraction and model bench, and its long records |
| `measure/` | Python measurements: nonlinearity fit, noise shares, Tian loop probe and phase margin, start-up settling, wiring capacitance, the crossings table, the operating-point guesses and the convergence check, the transistor records and the plots |
| `tests/` | pytest tests, `cases/` with inputs written here, `faults/` with the planted faults |
| `signoff/` | `channel.toml` and `csa.toml`, the copied limits and the pending list |
| `doc/` | the datasheet with its curves, design review, design notes, the crossings and the long records, and a note on each design failure in `doc/failures/` |
