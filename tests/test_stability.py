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
from measure.stability import (LOOPS, NOMINAL, ROOT, Loop, Probe, build_deck, code_commands, loop_commands, loop_gain,
                               main, read_sweep)

CASES = Path(__file__).parent / "cases"
SHAPER_AND_BUFFER = """.subckt shaper out s vref_q vdd vss ibp
Xamp1 vref_q sum1 stage1 vdd vss ibp shaper_amp
Xamp2 vref_q sum2 s vdd vss ibp shaper_amp
.ends
.subckt out_buffer s vref outp outn vdd vss ibp
Xamp sump sumn outp outn cmfb bn vdd vss buffer_amp
.ends
"""


def analytic_margin(gain):
    first, second = 1 / (100e3 * 1.59e-9), 1 / (1e3 * 1e-9)

    def excess(log_omega):
        omega = 10 ** log_omega
        return abs(gain / ((1 + 1j * omega / first) * (1 + 1j * omega / second))) - 1
    omega = 10 ** brentq(excess, 0, 12)
    return 180 - np.degrees(np.arctan(omega / first) + np.arctan(omega / second))


def run_loops(tmp_path, case, probe, loops):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = (CASES / case).read_text().splitlines()
    text = insert_probe("\n".join(lines[:-1]) + "\n", probe.subckt, probe.instance, probe.nets, probe.tag)
    control = [".control", "set wr_singlescale", 'set supply = "3.3"']
    for loop in loops:
        control += loop_commands(loop)
    deck = tmp_path / "loop.sp"
    deck.write_text(text + "\n".join([*control, ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    margins = []
    for loop in loops:
        frequency, values = read_sweep(tmp_path / f"{loop.figure}.txt", 2 * len(probe.nets))
        margins.append(phase_margin(frequency, loop_gain(loop.mode, values)))
    return margins


def run_loop(tmp_path, case, probe, loop):
    return run_loops(tmp_path, case, probe, [loop])[0]


def test_single_loop(tmp_path):
    probe = Probe("t", "loop", "xamp", ("out",), "xdut")
    margin, _ = run_loop(tmp_path, "two_pole_loop.sp", probe, Loop("pm_deg", probe))
    assert margin == pytest.approx(analytic_margin(1000 * 10 / 11 * 0.1), abs=0.5)


@pytest.mark.parametrize("mode, weight", [("dm", 0.5), ("cm", 1.5)])
def test_differential_loops(tmp_path, mode, weight):
    probe = Probe("t", "loop", "xamp", ("outp", "outn"), "xdut")
    margin, _ = run_loop(tmp_path, "differential_loop.sp", probe, Loop("pm_deg", probe, mode=mode))
    assert margin == pytest.approx(analytic_margin(weight * 1000 * 10 / 11 * 0.1), abs=0.5)


def test_loops_follow_the_peaking_code(tmp_path):
    # 1 us last, so a code left behind by the moved loops would show
    probe = Probe("t", "loop", "xamp", ("out",), "xdut")
    loops = [Loop("pm_200_deg", probe, setting="200"), Loop("pm_050_deg", probe, setting="050"), Loop("pm_deg", probe)]
    margins = [margin for margin, _ in run_loops(tmp_path, "peaking_loop.sp", probe, loops)]
    expected = [analytic_margin(weight * 1000 * 10 / 11 * 0.1) for weight in (2, 0.5, 1)]
    assert margins == pytest.approx(expected, abs=0.5)


def test_unknown_setting_fails():
    with pytest.raises(MeasureError, match="no peaking setting 075"):
        code_commands("075")


def test_only_moved_loops_touch_the_code(tmp_path):
    deck = build_deck(tmp_path / "header.spice", SHAPER_AND_BUFFER, ROOT / "tb/stability.sp").splitlines()
    moved = [loop for loop in LOOPS if loop.setting != NOMINAL]
    assert {loop.setting for loop in moved} == {"050", "200"}
    assert sum(line.startswith("alter @vpk0[pwl]") for line in deck) == 2 * len(moved)
    assert not any("vpk" in line for line in loop_commands(LOOPS[0]))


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


def test_deck_has_every_probe(tmp_path):
    deck = build_deck(tmp_path / "header.spice", SHAPER_AND_BUFFER, ROOT / "tb/stability.sp").splitlines()
    for name in ("Vprobe_csa_out", "Vprobe_shaper1_stage1", "Vprobe_shaper2_s", "Vprobe_buffer_outp", "Vprobe_buffer_outn"):
        assert sum(line.startswith(name + " ") for line in deck) == 1
    assert "Xamp vref_q sum2 s_amp vdd vss ibp shaper_amp" not in deck
    assert "Xamp2 vref_q sum2 s_amp vdd vss ibp shaper_amp" in deck
    assert f".include {(ROOT / 'tb/fixture.spice').resolve()}" in deck
    assert sum(line.startswith("wrdata pm_") for line in deck) == len(LOOPS)


def test_deck_without_a_probed_block_fails(tmp_path):
    with pytest.raises(MeasureError, match="no subcircuit shaper"):
        build_deck(tmp_path / "header.spice", "", ROOT / "tb/stability.sp")


def test_main_without_the_signoff_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        main()


def test_deck_splits_a_flat_csa_at_its_own_drains(tmp_path):
    cells = (CASES / "flat_csa.spice").read_text().split(".subckt shaper")[0] + SHAPER_AND_BUFFER
    deck = build_deck(tmp_path / "header.spice", cells, ROOT / "tb/stability.sp").splitlines()
    assert "X2 out_amp ibn net_9_9 vss sg13_hv_nmos l=2u w=20u" in deck
    assert sum(line.startswith("Vprobe_csa_out ") for line in deck) == 1
    assert sum(line.lower().startswith(".subckt csa ") for line in deck) == 1
