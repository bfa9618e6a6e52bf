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
| 0 | 326 | 284 | 367 | 982 | 884 | 1065 |
| 50 | 484 | 408 | 568 | 1055 | 939 | 1162 |
| 100 | 715 | 594 | 854 | 1188 | 1040 | 1337 |
| 150 | 967 | 799 | 1162 | 1364 | 1176 | 1565 |
| 200 | 1227 | 1011 | 1476 | 1568 | 1336 | 1824 |
| 250 | 1489 | 1226 | 1791 | 1791 | 1513 | 2104 |
| 300 | 1752 | 1443 | 2106 | 2026 | 1700 | 2394 |
| slope from 250 to 300 pF (e/pF) | 5.26 | 4.33 | 6.30 | 4.70 | 3.75 | 5.79 |

The figures come from the extracted core and were made by `make enc-sweep`, which runs `signoff sim tb/records.toml enc_sweep --corner tt,slow,fast --out build/records/enc_sweep`.
Only the three sign-off corners were run, without mismatch.
