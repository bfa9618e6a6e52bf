# Linearity of the model

Made by `make model-linearity` (`python3 -m model.records linearity doc/model_linearity.md`), on the model fitted by the model bench at tt, slow and fast on the extracted core. Each range runs 81 detector charges from zero to twice full scale (2.5 fC steps in the low range, 10 fC in the high range). The nonlinearity is the largest residual from the least-squares line, in percent of the line's output at the largest charge of the span. The model's equations are linear, so these figures come from the simulator's time steps and tolerances, not from the model. The transistor channel's own nonlinearity comes from the transfer bench at every corner, and its twice-full-scale run (make overrange) brings the shaper's stage 1 to the end of its swing, so the model's range beyond full scale is wider than the chip's.

| Corner | Range | Gain (mV/fC) | Nonlinearity to full scale (%) | Nonlinearity to twice full scale (%) |
|---|---|---|---|---|
| tt | low | 10.0299 | 0.00045 | 0.035 |
| tt | high | 2.4998 | 9.9e-05 | 0.035 |
| slow | low | 9.1281 | 0.00013 | 0.025 |
| slow | high | 2.2703 | 0.00014 | 0.024 |
| fast | low | 11.0896 | 0.00057 | 0.00046 |
| fast | high | 2.7743 | 0.00045 | 0.00069 |
