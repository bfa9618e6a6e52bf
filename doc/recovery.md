# Recovery after 10 times full scale

A charge of 10 times full scale clips the shaper and the buffer. The CR stage has no pole-zero cancellation,
so the charge amplifier's slow decay shows at the output as an undershoot, which returns with the feedback
time constant. The undershoot, not the clipping, sets the recovery time.

The record puts a 10 ns current pulse of 1 pC into the low range and 4 pC into the high range and follows the
differential output (outp - outn) to the end of a run of 2 ms. The baseline is its mean over the 0.4 us before
the pulse. The recovery time runs from the start of the pulse until the output comes back within 10 mV of the
baseline and stays there to the end of the run. The peak and the undershoot are given from the baseline.

| Range | Charge | Corner | Peak (V) | Deepest undershoot (mV) | Undershoot at (us) | Recovery (us) | At the end (mV) |
|---|---|---|---|---|---|---|---|
| low | 1 pC | tt | 2.964 | -56.1 | 110 | 417 | -0.00 |
| low | 1 pC | slow | 2.738 | -38.7 | 162 | 572 | -0.03 |
| low | 1 pC | fast | 3.155 | -85.1 | 71 | 281 | -0.00 |
| high | 4 pC | tt | 2.964 | -51.7 | 53 | 415 | -0.01 |
| high | 4 pC | slow | 2.738 | -35.8 | 80 | 542 | -0.10 |
| high | 4 pC | fast | 3.155 | -78.4 | 33 | 295 | -0.00 |

Every output came back into the band before the last quarter of its run, and at the end every one is within
0.10 mV of its baseline.

The figures come from the extracted core and were made by `make recovery`, which runs `signoff sim tb/records.toml recovery --corner tt,slow,fast --out build/records/recovery`.
Only the three sign-off corners were run, without mismatch.
