import numpy as np
import pytest
from scipy.optimize import brentq

from measure.common import MeasureError
from measure.loopgain import phase_margin, tian


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / first) / 1 * (1 + s / second))


def analytic_margin(gain, first, second):
    def excess(log_omega):
        omega = 10 ** log_omega
        return abs(gain / ((1 + 1j * omega / first) * (1 + 1j * omega / second))) - 1
    omega = 10 ** brentq(excess, 0, 12)
    return 180 - np.degrees(np.arctan(omega / first) + np.arctan(omega / second)), omega / (2 * np.pi)


FREQUENCY = np.logspace(0, 10, 801)


@pytest.mark.parametrize("second", [1e7, 6.3e7, 3e8])
def test_two_pole_margin(second):
    margin, crossover = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 1e4, second))
    expected, expected_crossover = analytic_margin(1e3, 1e4, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_single_pole_is_ninety():
    margin, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 1e4, 1e15))
    assert margin == pytest.approx(90, abs=0.2)


@pytest.mark.parametrize("turn", [1, -1])
def test_whole_turn_below_crossover_is_not_margin(turn):
    # an all-pass pair at 16 kHz turns the phase by a whole turn but leaves the magnitude alone
    s = 2j * np.pi * FREQUENCY
    omega = 2 * np.pi * 16e3
    all_pass = (s ** 2 - turn * omega / 10 * s + omega ** 2) / (s ** 2 + turn * omega / 10 * s + omega ** 2)
    margin, crossover = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e3, 1e4, 6.3e7) * all_pass)
    expected, expected_crossover = analytic_margin(1e3, 1e4, 6.3e7)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def synthetic(magnitudes, phases):
    return np.array(magnitudes) * np.exp(1j * np.radians(phases))


def test_worst_crossing_first():
    frequency = [1, 10, 100, 1000, 10000]
    margin, crossover = phase_margin(frequency, synthetic([10, 10, 0.1, 10, 0.1], [0, -130, -130, -100, -100]))
    assert margin == pytest.approx(50, abs=1e-6)
    assert crossover == pytest.approx(10 ** 1.5)


def test_worst_crossing_second():
    frequency = [1, 10, 100, 1000, 10000]
    margin, crossover = phase_margin(frequency, synthetic([10, 10, 0.1, 10, 0.1], [0, -100, -100, -130, -130]))
    assert margin == pytest.approx(50, abs=1e-6)
    assert crossover == pytest.approx(10 ** 3.5)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1e3, 1e4, 1e7))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e4, 1e7))


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        phase_margin([1, 2], [1.0])
    with pytest.raises(MeasureError):
        phase_margin([2, 1, 3], [3, 2, 0.5])
    with pytest.raises(MeasureError):
        phase_margin([1, 2, 3], [3, np.nan, 0.5])


def test_tian_with_ideal_sides():
    # amplifier side a stiff source of gain -T, loop side an open input: T comes back exactly
    loop = two_pole(FREQUENCY, 50.0, 1e4, 1e7)
    vy = np.ones_like(loop)
    vx = -loop * vy
    tiny = 1e-12
    assert np.allclose(tian(vx, vy, 1 - tiny * loop, tiny * np.ones_like(loop)), loop, rtol=1e-3)
