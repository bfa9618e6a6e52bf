# Calibration scan of the model

Made by `make model-calibration` (`python3 -m model.records calibration doc/model_calibration.md`), on the model fitted by the model bench at tt, slow and fast on the extracted core. With `cal` high, `tp` steps down from 0 to 100 mV (low range) or 400 mV (high range) in ten equal steps, and each peak is read as the detector charge that gives the same peak. The slope of that charge against the step is the injection capacitance that calibration must use, and the nonlinearity is that of the scan's peaks.

| Corner | Range | Charge per test-pulse volt (fC/mV) | Nonlinearity of the scan (%) |
|---|---|---|---|
| tt | low | 1.0032 | 0.00041 |
| tt | high | 1.0032 | 0.00027 |
| slow | low | 1.1026 | 0.00021 |
| slow | high | 1.1026 | 0.00027 |
| fast | low | 0.9038 | 0.00036 |
| fast | high | 0.9038 | 0.00095 |
