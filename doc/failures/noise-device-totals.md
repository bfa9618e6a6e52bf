# noise bench: per-device totals from ngspice do not add up

The first noise bench took each block's share from the integrated per-device totals that ngspice prints in its noise2 plot.
For the kit's OSDI devices (PSP transistors, r3_cmc resistors) these totals are wrong: at typical the buffer's output transistors each read about 1 V rms while the channel's total was 1.5 mV, and the shares added up to 1.97 V.
The per-device spectra in the noise1 plot are right: integrated here, they add up to the total within rounding.
The bench now writes the noise1 plot to a raw file, and `measure/noise.py` integrates each device's spectrum, leaves out the suffixed components, and refuses to print shares whose root-sum-square misses the total by more than 2%.
ENC itself still comes from ngspice's onoise_total, which agrees with the integrated spectrum within 0.3%.
Figures are from `signoff sim signoff/channel.toml noise --corner tt`, schematic, on the first joined channel.
