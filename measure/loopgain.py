"""Tian's loop gain from a double-injection probe, and the phase margin of a loop gain."""
import numpy as np

from measure.common import MeasureError


def tian(vx, vy, ix, iy):
    """Loop gain T from the two injections at one break point.

    vx, vy: voltages on the amplifier side and on the loop side while the series source injects.
    ix, iy: currents from the probe into the amplifier side and into the loop side while the
    shunt source injects. T is positive at low frequency for a negative-feedback loop.
    """
    vx, vy, ix, iy = (np.asarray(array, dtype=complex) for array in (vx, vy, ix, iy))
    voltage_ratio = -vx / vy
    current_ratio = ix / iy
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over every downward unity crossing, and the frequency of that crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasureError("a loop gain needs at least two frequencies and one value for each")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("the frequencies of a loop gain must be positive and rising")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain has a value that is not finite")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback there")

    crossings = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if crossings.size == 0:
        raise MeasureError("the loop gain never falls through unity in the swept band")

    worst = None
    for index in crossings:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_frequency = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        # A pole-zero feature below the crossover can carry the unwrapped phase a whole turn away, so the
        # margin is taken as the angle from -180 degrees at the crossing itself.
        margin = (180 + crossing_phase + 180) % 360 - 180
        if worst is None or margin < worst[0]:
            worst = (margin, 10 ** log_frequency)
    return worst
