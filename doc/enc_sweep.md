# ENC against detector capacitance

The series noise of the charge amplifier's input device acts through the whole capacitance on the input node,
so the ENC grows with the detector capacitance. In the high range the gain is four times lower, so the noise
of the shaper and the buffer, referred back to the input, is four times larger in electrons and does not
depend on the detector. It sets most of the high range's ENC at 0 pF, and because it adds in quadrature the
high range rises more slowly with the detector.

The table gives the ENC in electrons rms. It is the output noise of `.noise` on the whole channel from 10 Hz
to 1 GHz, divided by the gain per electron of a 50 fC pulse at the same detector capacitance, as the `noise`
bench does at 150 pF. Each corner keeps its own peaking time.

| Cdet (pF) | low, tt | low, slow | low, fast | high, tt | high, slow | high, fast |
|---|---|---|---|---|---|---|
| 0 | 347 | 304 | 387 | 1125 | 1011 | 1216 |
| 50 | 498 | 423 | 581 | 1188 | 1059 | 1300 |
| 100 | 724 | 604 | 862 | 1308 | 1150 | 1458 |
| 150 | 974 | 806 | 1166 | 1469 | 1274 | 1669 |
| 200 | 1231 | 1017 | 1478 | 1661 | 1423 | 1914 |
| 250 | 1492 | 1231 | 1792 | 1873 | 1590 | 2182 |
| 300 | 1753 | 1446 | 2105 | 2098 | 1770 | 2465 |
| slope from 250 to 300 pF (e/pF) | 5.23 | 4.31 | 6.27 | 4.52 | 3.59 | 5.66 |

The figures come from the extracted core and were made by `make enc-sweep`, which runs `signoff sim tb/records.toml enc_sweep --corner tt,slow,fast --out build/records/enc_sweep`.
Only the three sign-off corners were run, without mismatch.
