# Recovery after 10 times full scale

A charge of 10 times full scale clips the shaper and the buffer. The shaper's pole-zero network, built of
copies of the charge amplifier's feedback branches, cancels the amplifier's slow decay, so that no long
undershoot follows the clipping. The goal is an output back within 10 mV of its baseline at most 30 us after
the pulse, in both ranges at every corner.

The record puts a 10 ns current pulse of 1 pC into the low range and 4 pC into the high range and follows the
differential output (outp - outn) to the end of a run of 2 ms. The baseline is its mean over the 0.4 us before
the pulse. The recovery time runs from the start of the pulse until the output comes back within 10 mV of the
baseline and stays there to the end of the run. The peak and the undershoot are given from the baseline.

| Range | Charge | Corner | Peak (V) | Deepest undershoot (mV) | Undershoot at (us) | Recovery (us) | At the end (mV) |
|---|---|---|---|---|---|---|---|
| low | 1 pC | tt | 2.961 | 0.0 | none | 10 | 0.01 |
| low | 1 pC | slow | 2.735 | 0.0 | none | 10 | 0.00 |
| low | 1 pC | fast | 3.153 | 0.0 | none | 12 | 0.00 |
| high | 4 pC | tt | 2.961 | 0.0 | none | 9 | 0.00 |
| high | 4 pC | slow | 2.736 | 0.0 | none | 9 | 0.01 |
| high | 4 pC | fast | 3.153 | 0.0 | none | 8 | 0.00 |

Every output came back into the band before the last quarter of its run, and at the end every one is within
0.01 mV of its baseline.

The 30 us goal is met in both ranges at every corner.

The figures come from the extracted core and were made by `make recovery`, which runs `signoff sim tb/records.toml recovery --corner tt,slow,fast --out build/records/recovery`.
Only the three sign-off corners were run, without mismatch.
