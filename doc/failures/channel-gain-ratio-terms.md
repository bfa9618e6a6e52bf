# channel: gain ratio below 4 at every corner

After the longer feedback resistors the gain ratio read 3.978 at typical, 3.986 at the slow corner and 3.958 at
the fast corner, 1.05% under 4 at the fast one. We split the deficit into its terms with one short scratch run
each, on the schematic of the ratio bench's circuit at each corner. The table is for the centred circuit
described below, whose only change is the capacitor term.

| Term | How it was found | Typical | Slow | Fast |
|---|---|---|---|---|
| capacitor ratio, the centring below | kit values of the 25.77 and 25.9 um units | +0.76% | +0.76% | +0.76% |
| low range's slower rise, through the shaper | ratio of the peaks over the ratio of the charge amplifier's steps at 1.5 us | -0.50% | -0.29% | -0.90% |
| open-loop gain | charge left on the detector, 150 pF times the step at `in` | -0.03% | under 0.01% | -0.09% |
| series switch and its off-capacitance | switch removed in the low range and shorted in the high range | under 0.01% | under 0.01% | under 0.01% |
| rest of the charge side (feedback lines' early response, hold switch) | step ratio less the terms above | -0.01% | -0.03% | -0.06% |
| total, against 4 | ratio bench | +0.21% | +0.44% | -0.30% |

The low range closes its loop with a quarter of the high range's feedback factor, so `out` rises about four
times more slowly, and the CR-RC² shaper loses more of a slow step's peak. That loss grows at 85 C, where the
charge amplifier's bandwidth is lowest. The plan's 0.6% for the open-loop gain assumed 80 dB; the amplifier has
93 to 101 dB.

We centre the ratio with the capacitors rather than with power: the six high-range units were made 25.9 um
square instead of 25.77 um (1.0% more each, 0.76% more on the ratio). Over 20 mismatch samples the schematic
then read 4.007 to 4.010 at typical, 4.016 to 4.019 at the slow corner and 3.986 to 3.991 at the fast corner
(`signoff sim signoff/channel.toml ratio --corner C`, schematic).

## On the extracted core

The drawn core lowered the ratio by 0.3% at every corner, to 3.995 at typical, 4.006 at the slow corner and
3.973 at the fast corner (same bench, extracted core). The low range gains about 15 fF of feedback
capacitance from the layout: 5.2 fF between `in` and `out`, mostly the edge capacitance of the two low-range
units themselves, and 9.6 fF between `in` and `high`, which the hold switch ties to `out` in the low range. The
high range gains about 50 fF, mostly between `high` and `out`, which is a smaller share of its 8 pF.

We moved the high-range units to 25.94 um (1.3% over the 1 pF unit) to centre the extracted ratio again. A
first step to 25.86 um went the wrong way, because a smaller high-range capacitor raises the high range's
gain and so lowers the ratio; it read 3.964 at the fast corner.
At 25.94 um the extracted channel reads 4.004 to 4.007 at typical, 4.014 to 4.017 at the slow corner and
3.981 to 3.984 at the fast corner over 20 mismatch samples (`signoff run signoff/channel.toml`, extracted
core), at least 1.5% from either limit, and the core alone 4.015 to 4.024 (`signoff run signoff/csa.toml`).
