"""The probe chain of the stability bench on ideal loops whose loop gains are known."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.common import MeasureError
from measure.loopgain import phase_margin
from measure.netlist import insert_probe
from measure.stability import Loop, Probe, loop_commands, loop_gain, read_sweep

CASES = Path(__file__).parent / "cases"


def analytic_margin(gain):
    first, second = 1 / (100e3 * 1.59e-9), 1 / (1e3 * 1e-9)

    def excess(log_omega):
        omega = 10 ** log_omega
        return abs(gain / ((1 + 1j * omega / first) * (1 + 1j * omega / second))) - 1
    omega = 10 ** brentq(excess, 0, 12)
    return 180 - np.degrees(np.arctan(omega / first) + np.arctan(omega / second))


def run_loop(tmp_path, case, probe, loop):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = (CASES / case).read_text().splitlines()
    text = insert_probe("\n".join(lines[:-1]) + "\n", probe.subckt, probe.instance, probe.nets, probe.tag)
    control = [".control", "set wr_singlescale", 'set supply = "3.3"', *loop_commands(loop), ".endc", ".end"]
    deck = tmp_path / "loop.sp"
    deck.write_text(text + "\n".join(control) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    frequency, values = read_sweep(tmp_path / f"{loop.figure}.txt", 2 * len(probe.nets))
    return phase_margin(frequency, loop_gain(loop.mode, values))


def test_single_loop(tmp_path):
    probe = Probe("t", "loop", "xamp", ("out",), "xdut")
    margin, _ = run_loop(tmp_path, "two_pole_loop.sp", probe, Loop("pm_deg", probe))
    assert margin == pytest.approx(analytic_margin(1000 * 10 / 11 * 0.1), abs=0.5)


@pytest.mark.parametrize("mode, weight", [("dm", 0.5), ("cm", 1.5)])
def test_differential_loops(tmp_path, mode, weight):
    probe = Probe("t", "loop", "xamp", ("outp", "outn"), "xdut")
    margin, _ = run_loop(tmp_path, "differential_loop.sp", probe, Loop("pm_deg", probe, mode=mode))
    assert margin == pytest.approx(analytic_margin(weight * 1000 * 10 / 11 * 0.1), abs=0.5)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_sweep(tmp_path / "pm_deg.txt", 2)


def test_short_sweep_fails(tmp_path):
    (tmp_path / "pm_deg.txt").write_text("1 2 3\n")
    with pytest.raises(MeasureError, match="columns"):
        read_sweep(tmp_path / "pm_deg.txt", 2)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "pm_deg.txt").write_text("1 2 3 x 5\n2 2 3 4 5\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_sweep(tmp_path / "pm_deg.txt", 2)
