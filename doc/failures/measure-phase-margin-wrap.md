# Phase margin read a turn away

With the pole-zero network on `sum1`, the stage-1 loop that `stability` breaks has a pole-zero pair near 16 kHz
from the network's chains. The phase that `measure/loopgain.py` unwraps passed through that feature and came
out one turn away at the crossover, so the margin read 360 degrees more than the loop had.

The margin is now the phase at crossover plus 180 degrees, wrapped into the interval from -180 to 180 degrees,
which no turn of unwrapping can move. A test (`tests/test_loopgain.py`) feeds the measurement a two-pole loop with an
all-pass pair at 16 kHz, which turns the phase by a whole turn either way, and compares the margin with the
analytic one.

Found in `signoff sim signoff/channel.toml stability --corner tt`, shaper schematic and extracted core.
