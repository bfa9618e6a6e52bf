# Pulse trains on the model

Made by `make model-rate` (`python3 -m model.records rate doc/model_rate.md`), on the model fitted by the model bench at tt, slow and fast on the extracted core. Pulses of half full scale (50 fC low range, 200 fC high range) arrive at a fixed rate for eight feedback time constants or six periods, whichever is longer. The baseline shift is the differential output just before the last pulse, against the quiet baseline. The last pulse's maximum is given above the quiet baseline and above its own shifted baseline.

| Corner | Range | Rate (kHz) | Baseline shift (mV) | Peak above quiet baseline (V) | Peak above own baseline (V) |
|---|---|---|---|---|---|
| tt | low | 1 | -0.07 | 0.4999 | 0.5000 |
| tt | low | 3 | -1.13 | 0.4988 | 0.5000 |
| tt | low | 10 | -6.06 | 0.4939 | 0.5000 |
| tt | low | 30 | -20.58 | 0.4795 | 0.5001 |
| tt | low | 100 | -71.57 | 0.4287 | 0.5003 |
| tt | low | 300 | -199.18 | 0.2857 | 0.4849 |
| tt | high | 1 | -0.04 | 0.4979 | 0.4979 |
| tt | high | 3 | -0.93 | 0.4970 | 0.4979 |
| tt | high | 10 | -5.74 | 0.4922 | 0.4979 |
| tt | high | 30 | -20.17 | 0.4778 | 0.4980 |
| tt | high | 100 | -70.93 | 0.4272 | 0.4981 |
| tt | high | 300 | -198.94 | 0.2851 | 0.4840 |
| slow | low | 1 | -0.35 | 0.4546 | 0.4549 |
| slow | low | 3 | -1.84 | 0.4531 | 0.4549 |
| slow | low | 10 | -7.37 | 0.4475 | 0.4549 |
| slow | low | 30 | -23.25 | 0.4317 | 0.4549 |
| slow | low | 100 | -78.86 | 0.3762 | 0.4551 |
| slow | low | 300 | -191.44 | 0.2244 | 0.4158 |
| slow | high | 1 | -0.16 | 0.4514 | 0.4516 |
| slow | high | 3 | -1.48 | 0.4501 | 0.4516 |
| slow | high | 10 | -6.91 | 0.4447 | 0.4516 |
| slow | high | 30 | -22.68 | 0.4290 | 0.4517 |
| slow | high | 100 | -77.98 | 0.3739 | 0.4518 |
| slow | high | 300 | -191.57 | 0.2231 | 0.4146 |
| fast | low | 1 | -0.00 | 0.5543 | 0.5543 |
| fast | low | 3 | -0.37 | 0.5540 | 0.5543 |
| fast | low | 10 | -4.26 | 0.5501 | 0.5544 |
| fast | low | 30 | -17.29 | 0.5372 | 0.5544 |
| fast | low | 100 | -63.65 | 0.4911 | 0.5547 |
| fast | low | 300 | -191.73 | 0.3597 | 0.5515 |
| fast | high | 1 | -0.00 | 0.5540 | 0.5540 |
| fast | high | 3 | -0.37 | 0.5536 | 0.5540 |
| fast | high | 10 | -4.26 | 0.5497 | 0.5540 |
| fast | high | 30 | -17.22 | 0.5369 | 0.5542 |
| fast | high | 100 | -63.35 | 0.4911 | 0.5545 |
| fast | high | 300 | -191.15 | 0.3605 | 0.5516 |
