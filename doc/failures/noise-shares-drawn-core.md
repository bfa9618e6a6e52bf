# Noise shares of the drawn core

Once the core was drawn, the `noise` bench printed zero for the input device, the source and sink, and the
feedback resistors, and put all of the charge amplifier's noise under `csa_other` (932 e of 974 e in the low
range at typical, `signoff run signoff/channel.toml`, extracted core). The ENC rows were right, because they
use the total, but the shares were not.

The shares were grouped by the schematic's device names (`xamp.xinput3`, `xfeedback.xlow_r2`). The
extraction is flat and names its devices x0, x1 and so on, so no pattern matched.

`measure/noise.py` now groups a drawn csa's devices by their nets, which the extraction keeps from the
labels: a MOS whose gate is `in` is the input device, MOS on `xamp_vcp` are the cascode and its follower,
MOS with their gate on the source, sink or reference nets are the source and sink, rppd units are the
degeneration and reference resistors, and rhigh bars belong to the feedback when their chain reaches `in`,
`out` or `xfeedback_high` and to the gate filters otherwise. At typical the low range now reads 853 e for the
input device, 309 e for the source and sink with their filters and 192 e for the feedback resistors. A device
below the drawn csa that the grouping does not know stops the bench.
