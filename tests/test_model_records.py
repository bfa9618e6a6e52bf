"""Figures of the model's long records on signals with known answers."""
import re
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from model import records


def write_parameters(path, skip=None, value="1.5"):
    lines = ["name value"] + [f"{name} {value}" for name in records.PARAMETERS if name != skip]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_parameters_are_those_that_the_model_declares():
    text = (Path(__file__).resolve().parent.parent / "model/channel.va").read_text()
    declared = re.findall(r"^\s*parameter real (\w+)", text, re.M)
    assert sorted(declared) == sorted(records.PARAMETERS)


def test_read_parameters_in_order(tmp_path):
    found = records.read_parameters(write_parameters(tmp_path / "fit.txt"))
    assert list(found) == list(records.PARAMETERS)
    assert found["a0"] == 1.5


def test_read_parameters_fails_on_missing_garbled_and_short(tmp_path):
    with pytest.raises(MeasureError, match="make model-fit"):
        records.read_parameters(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="lacks q_lp_150"):
        records.read_parameters(write_parameters(tmp_path / "short.txt", skip="q_lp_150"))
    with pytest.raises(MeasureError, match="not a number"):
        records.read_parameters(write_parameters(tmp_path / "garbled.txt", value="1.5x"))


def test_linearity_figures_of_a_bent_line():
    charges = np.linspace(0, 200e-15, 81)
    peaks = 1e13 * charges * (1 - 0.01 * (charges / 200e-15) ** 2)
    figures = records.linearity_figures(charges, peaks, 100e-15)
    assert figures["gain"] == pytest.approx(1e13 * (1 - 0.01), rel=0.01)
    # x - 0.01 x^3 on [0, 1] leaves 0.01 times 0.3 at x = 1 from its least-squares line
    assert figures["inl_double"] == pytest.approx(0.30, rel=0.02)
    assert figures["inl_full"] < figures["inl_double"] / 3


def test_injected_capacitance_against_the_detector():
    steps = np.linspace(0, 0.1, 11)
    peaks = 10e12 * 1.1e-12 * steps
    capacitance, inl = records.injected_capacitance(10e12 * 100e-15, 100e-15, steps, peaks)
    assert capacitance == pytest.approx(1.1e-12, rel=1e-9)
    assert inl < 1e-9
    with pytest.raises(MeasureError, match="positive"):
        records.injected_capacitance(10e12 * 100e-15, 100e-15, steps, -peaks)
    with pytest.raises(MeasureError, match="no positive peak"):
        records.injected_capacitance(-1, 100e-15, steps, peaks)


def test_baseline_shift_of_a_known_train():
    period = 10e-6
    time = np.arange(0, 64e-6, 5e-9)
    diff = np.where(time < 1e-6, 0.0, -0.02)
    for pulse in np.arange(1e-6, time[-1], period):
        diff = diff + 0.5 * np.exp(-((time - pulse - 1e-6) / 0.3e-6) ** 2)
    shift, peak = records.baseline_shift(time, diff, 1e-6, period)
    assert shift == pytest.approx(-0.02, abs=1e-4)
    assert peak == pytest.approx(0.48, abs=1e-3)


def test_baseline_shift_needs_two_pulses():
    time = np.arange(0, 12e-6, 5e-9)
    with pytest.raises(MeasureError, match="two pulses"):
        records.baseline_shift(time, np.zeros_like(time), 1e-6, 10e-6)


def test_rows_are_ordered_by_corner_then_range_in_both_orders():
    rows = {("fast", "low"): 1, ("tt", "high"): 2, ("tt", "low"): 3, ("slow", "high"): 4}
    assert [key for key, _ in sorted(rows.items(), key=records.order)] == [("tt", "low"), ("tt", "high"), ("slow", "high"), ("fast", "low")]
    reversed_rows = dict(reversed(list(rows.items())))
    assert [key for key, _ in sorted(reversed_rows.items(), key=records.order)] == [("tt", "low"), ("tt", "high"), ("slow", "high"), ("fast", "low")]


# the rate goal
@pytest.mark.parametrize("low, high, verdict, worst", [
    (-0.0012, 0.0031, "met", "3.10 mV (high range at tt)"),
    (0.0031, -0.0012, "met", "3.10 mV (low range at tt)"),
    (-0.0071, 0.0002, "missed", "-7.10 mV (low range at tt)"),
])
def test_rate_goal_names_the_largest_shift(low, high, verdict, worst):
    results = {("tt", "low", 100e3): (low, 0.5), ("tt", "high", 100e3): (high, 0.5),
               ("tt", "low", 300e3): (-0.2, 0.3)}
    text = records.rate_goal(results)
    assert f"is {verdict}" in text and f"the largest shift there is {worst}" in text


def test_rate_goal_without_the_goal_rate_fails():
    with pytest.raises(MeasureError, match="no run at 100 kHz"):
        records.rate_goal({("tt", "low", 300e3): (-0.2, 0.3)})
