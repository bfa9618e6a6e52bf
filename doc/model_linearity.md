# Linearity of the model

Made by `make model-linearity` (`python3 -m model.records linearity doc/model_linearity.md`), on the model fitted by the model bench at tt, slow and fast on the extracted core. Each range runs 81 detector charges from zero to twice full scale (2.5 fC steps in the low range, 10 fC in the high range). The nonlinearity is the largest residual from the least-squares line, in percent of the line's output at the largest charge of the span. The model's equations are linear, so these figures are the run's numerical floor. The transistor channel's own nonlinearity comes from the transfer bench at every corner, and its twice-full-scale run (make overrange) found no clipping.

| Corner | Range | Gain (mV/fC) | Nonlinearity to full scale (%) | Nonlinearity to twice full scale (%) |
|---|---|---|---|---|
| tt | low | 9.9957 | 7e-05 | 0.00026 |
| tt | high | 2.4883 | 0.00013 | 0.00024 |
| slow | low | 9.0948 | 0.00011 | 0.00028 |
| slow | high | 2.2571 | 6.8e-05 | 0.00029 |
| fast | low | 11.0802 | 0.00022 | 0.00023 |
| fast | high | 2.7686 | 0.0003 | 0.00024 |
