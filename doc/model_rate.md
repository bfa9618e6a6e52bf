# Pulse trains on the model

Made by `make model-rate` (`python3 -m model.records rate doc/model_rate.md`), on the model fitted by the model bench at tt, slow and fast on the extracted core. Pulses of half full scale (50 fC low range, 200 fC high range) arrive at a fixed rate for eight feedback time constants or six periods, whichever is longer. The baseline shift is the differential output just before the last pulse, against the quiet baseline. The last pulse's maximum is given above the quiet baseline and above its own shifted baseline.

| Corner | Range | Rate (kHz) | Baseline shift (mV) | Peak above quiet baseline (V) | Peak above own baseline (V) |
|---|---|---|---|---|---|
| tt | low | 1 | 0.00 | 0.5017 | 0.5017 |
| tt | low | 3 | 0.00 | 0.5017 | 0.5017 |
| tt | low | 10 | 0.02 | 0.5015 | 0.5015 |
| tt | low | 30 | 0.07 | 0.5018 | 0.5017 |
| tt | low | 100 | 0.23 | 0.5019 | 0.5017 |
| tt | low | 300 | 21.06 | 0.5052 | 0.4841 |
| tt | high | 1 | 0.00 | 0.5002 | 0.5002 |
| tt | high | 3 | 0.00 | 0.5002 | 0.5002 |
| tt | high | 10 | 0.00 | 0.4999 | 0.4999 |
| tt | high | 30 | 0.02 | 0.5002 | 0.5001 |
| tt | high | 100 | 0.06 | 0.5002 | 0.5001 |
| tt | high | 300 | 19.17 | 0.5031 | 0.4840 |
| slow | low | 1 | 0.00 | 0.4565 | 0.4565 |
| slow | low | 3 | 0.00 | 0.4566 | 0.4566 |
| slow | low | 10 | 0.02 | 0.4564 | 0.4564 |
| slow | low | 30 | 0.05 | 0.4567 | 0.4566 |
| slow | low | 100 | 0.18 | 0.4568 | 0.4566 |
| slow | low | 300 | 50.39 | 0.4649 | 0.4145 |
| slow | high | 1 | 0.00 | 0.4542 | 0.4542 |
| slow | high | 3 | 0.00 | 0.4542 | 0.4542 |
| slow | high | 10 | 0.00 | 0.4541 | 0.4541 |
| slow | high | 30 | 0.01 | 0.4543 | 0.4543 |
| slow | high | 100 | 0.04 | 0.4542 | 0.4542 |
| slow | high | 300 | 47.58 | 0.4621 | 0.4145 |
| fast | low | 1 | 0.00 | 0.5548 | 0.5548 |
| fast | low | 3 | 0.00 | 0.5548 | 0.5548 |
| fast | low | 10 | 0.02 | 0.5544 | 0.5544 |
| fast | low | 30 | 0.09 | 0.5548 | 0.5547 |
| fast | low | 100 | 0.34 | 0.5551 | 0.5548 |
| fast | low | 300 | 6.82 | 0.5565 | 0.5496 |
| fast | high | 1 | 0.00 | 0.5552 | 0.5552 |
| fast | high | 3 | 0.00 | 0.5552 | 0.5552 |
| fast | high | 10 | 0.01 | 0.5548 | 0.5548 |
| fast | high | 30 | 0.02 | 0.5551 | 0.5551 |
| fast | high | 100 | 0.08 | 0.5552 | 0.5552 |
| fast | high | 300 | 5.47 | 0.5561 | 0.5506 |

The goal, a baseline shift under 5 mV at 100 kHz, is met: the largest shift there is 0.34 mV (low range at fast). These are the model's figures: its network cancels its own lumped feedback pole exactly, and the datasheet's section Rate says how the transistor channel's baseline differs.
