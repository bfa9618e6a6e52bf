# Two-range charge-sensitive channel in IHP SG13G2

This IP is one channel of a multichannel readout chip for ionization detectors. A continuous-reset charge
amplifier integrates the detector charge on a cap_cmim feedback capacitor, discharged by an rhigh resistor
with a 170 us time constant. A range pin adds a matched second feedback branch, so the same channel covers
0 to 100 fC or 0 to 400 fC with a gain ratio of 4. A CR-RC² shaper of about 1 us peaking time and a
differential buffer follow, and full scale in either range gives a 1.0 V differential peak. An on-chip 1 pF
injection capacitor serves calibration. Every device is a thick-oxide sg13_hv transistor or a kit resistor or
capacitor, and the supply is 3.0 to 3.6 V.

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

## Results

All figures are from one `signoff run signoff/channel.toml` of the transistor schematic (no layout is
extracted yet), at the three corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss with worst-case
resistors and capacitors, 3.0 V, -40 C) and fast (ff with best-case passives, 3.6 V, 85 C). Mismatch rows use
the fixed seeds of that run.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| ENC, low range (e) | at most 1800 (1200 stretch, typical) | 988 | 816 | 1185 |
| ENC, high range (e) | at most 1800 | 1463 | 1266 | 1667 |
| Peaking time, low range (us) | 0.75 to 1.25 | 1.008 | 1.177 | 0.855 |
| Peaking time, high range (us) | 0.75 to 1.25 | 0.978 | 1.153 | 0.819 |
| Nonlinearity, low range (% of full scale) | at most 1 | 0.002 | 0.001 | 0.006 |
| Nonlinearity, high range (% of full scale) | at most 1 | 0.002 | 0.001 | 0.079 |
| Differential peak at 100 fC, low range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 1.001 | 0.911 | 1.108 |
| Differential peak at 400 fC, high range (V) | 0.95 to 1.05 typical, 0.85 to 1.15 | 1.007 | 0.914 | 1.120 |
| Gain ratio at 50 fC | 3.92 to 4.08 | 3.978 | 3.987 | 3.958 |
| Gain ratio, 20 mismatch samples (range) | 3.92 to 4.08 | 3.976 to 3.980 | 3.985 to 3.989 | 3.955 to 3.960 |
| Baseline offset, mean and 3 sigma of 30 samples (mV) | within ±20 | -14.4 to 9.7 | -13.8 to 9.5 | -15.4 to 9.5 |
| Phase margin, charge amplifier, low / high range (deg) | at least 55 | 114 / 79 | 114 / 79 | 112 / 79 |
| Phase margin, shaper stage 1 / stage 2 (deg) | at least 55 | 102 / 75 | 107 / 83 | 96 / 68 |
| Phase margin, buffer differential / common mode (deg) | at least 55 | 106 / 74 | 113 / 84 | 101 / 65 |
| Power, idle (mW) | at most 14, typical | 10.5 | | |
| Start-up after a 10 us supply ramp (ms) | at most 20 | 5.6 | 8.7 | 3.4 |
| Model against transistors at 50 fC (%) | at most 3 | not built | | |

The charge amplifier's phase margin with `in` open, which has no row, is at least 65.0 and 43.9 degrees in
the low and high range, both lowest at the slow corner (`stability` bench, pm_csa_open_low_deg and
pm_csa_open_high_deg). The feedback
decays with an effective 174 us at typical and 84.5 us at the fast corner (`transfer` bench, tau_f_us), which
is just under 100 times the fast corner's peaking time and stays on the open list.

The run ends SIGNOFF OPEN: every row is met on the schematic except the two model rows, which wait for the
Verilog-A model. `signoff/pending` lists those and every part not built yet (the model, the layout of `csa`
with its own configuration of kind analog, the model and layout faults, and the crossing runs).

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector electrode, 150 pF nominal; electrons give a positive `outp - outn` |
| `tp` | input | test pulse, 0 to 0.4 V; its falling edge injects electrons through the 1 pF injection capacitor |
| `cal` | input, 3.3 V CMOS | high connects the injection capacitor to `tp`, low ties it to `vss` |
| `range` | input, 3.3 V CMOS | low selects 0 to 100 fC, high selects 0 to 400 fC |
| `ibias` | input | 20 uA sourced by the bench into the pin, the only bias reference |
| `outp`, `outn` | output | differential pulse, 1.0 V peak at full scale, common mode at `vref` (0.45 vdd) |
| `vdd`, `vss` | supply | 3.0 to 3.6 V |

The test pulse's rising edge must be slow (100 us or more), and `cal` is switched only while `tp` is at 0 V.
The benches load each output with 5 pF and the pair with 100 kOhm.

## Use

`make` runs the channel at typical through `signoff sim` (the transfer, noise and power benches) and prints
the results table. `make test` installs the Python packages, runs the measurement tests with pytest, runs
`signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`. CI runs `bash .ci/run`,
which installs what is missing and then runs `make test`. `make blocks` runs the block benches in
`tb/blocks/` with plain ngspice, and `make overrange` the twice-full-scale run. A whole `bash .ci/run` took
119 to 220 s of wall time on 8 cores over three runs in a clean clone with an empty HOME; the sign-off run is most of it.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 kit 0.3.0 under `PDK_ROOT` | device models (sg13_hv MOS, rhigh, rppd, cap_cmim) |
| `signoff` | the sign-off: it runs the benches at each corner and judges every row. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list |
| Python 3 with numpy, scipy and pytest (`requirements.txt`) | measurement scripts in `measure/` and their tests |
| GNU make, patch | the targets, and the planted fault that sign-off applies |

Magic, Netgen, KLayout and OpenVAF will be needed for the layout and the model, which are not built yet.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (`csa_amp`, `csa_feedback`, `shaper`, `out_buffer`, `bias`), with `csa` and `channel` above them |
| `tb/` | the channel benches (`transfer`, `ratio`, `offset`, `noise`, `stability`, `power`, `startup`) and their shared fixture; `tb/blocks/` has the block benches |
| `measure/` | Python measurements: nonlinearity fit, noise shares, Tian loop probe and phase margin, start-up settling |
| `tests/` | pytest tests, `cases/` with inputs written here, `faults/` with the planted fault |
| `signoff/` | `channel.toml`, the copied limits and the pending list |
| `doc/` | design review, design notes, and a note on each design failure in `doc/failures/` |
