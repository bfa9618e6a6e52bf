"""Parameter extraction of the Verilog-A channel on signals with known answers, and the model itself in ngspice."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from measure.deck import bench_body, finish, first_guesses, read_wrdata, signoff_inputs, start
from model.bench import read_common_mode
from model import extract

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
START = 1e-6
CHARGE = 50e-15


def step_wave(gain, tau_rise, baseline=0.68, end=6e-6):
    time = np.arange(0, end, 2e-9)
    return time, baseline + gain * CHARGE * extract.pulse_response(time - START, tau_rise) * (time >= START)


def one_pole_amplifier(a0, f_unity, cf, detector):
    """The step that the model's own equations give, as extraction would read it."""
    gain = 1 / (cf + (cf + detector) / a0)
    return extract.Step(gain, (cf + detector) * gain / (2 * np.pi * f_unity))


def test_pulse_response_ends_at_one():
    response = extract.pulse_response(np.array([0, 5e-9, 10e-9, 1e-6]), 30e-9)
    assert response[0] == 0
    assert 0 < response[1] < response[2] < 1
    assert response[3] == pytest.approx(1, abs=1e-9)


def test_step_response_known_gain_and_rise():
    time, out = step_wave(4.95e11, 35e-9)
    step = extract.step_response(time, out, START, CHARGE)
    assert step.gain == pytest.approx(4.95e11, rel=1e-4)
    assert step.tau_rise == pytest.approx(35e-9, rel=0.01)


def test_step_response_rejects_a_falling_output():
    time, out = step_wave(-4.95e11, 35e-9)
    with pytest.raises(MeasureError, match="did not rise"):
        extract.step_response(time, out, START, CHARGE)


def test_step_response_needs_the_plateau():
    time, out = step_wave(4.95e11, 35e-9, end=2.2e-6)
    with pytest.raises(MeasureError, match="3 us after"):
        extract.step_response(time, out, START, CHARGE)


def test_decay_time_of_an_exponential():
    time = np.arange(0, 125e-6, 0.5e-6)
    out = 0.68 + 0.025 * np.exp(-(time - START) / 200e-6) * (time >= START)
    assert extract.decay_time(time, out, START) == pytest.approx(200e-6, rel=1e-6)


def test_decay_time_rejects_a_rising_tail():
    time = np.arange(0, 125e-6, 0.5e-6)
    out = 0.68 + 0.025 * (time >= START) * (1 + time / 1e-3)
    with pytest.raises(MeasureError, match="does not decay"):
        extract.decay_time(time, out, START)


def test_charge_amplifier_recovers_its_parameters():
    low = one_pole_amplifier(28000, 345e6, 2.02e-12, 150e-12)
    low_large = one_pole_amplifier(28000, 345e6, 2.02e-12, 300e-12)
    high = one_pole_amplifier(28000, 345e6, 8.13e-12, 150e-12)
    found = extract.charge_amplifier(low, low_large, high, 290e-6, 230e-6, 150e-12, 300e-12)
    assert found["a0"] == pytest.approx(28000, rel=1e-6)
    assert found["f_unity"] == pytest.approx(345e6, rel=1e-6)
    assert found["cf_low"] == pytest.approx(2.02e-12, rel=1e-6)
    assert found["cf_high"] == pytest.approx(8.13e-12, rel=1e-6)
    # the model's own discharge, rf / (gain (1 + 1/a0)), gives the decay back
    assert found["rf_low"] / (low.gain * (1 + 1 / 28000)) == pytest.approx(290e-6, rel=1e-9)
    assert found["rf_high"] / (high.gain * (1 + 1 / 28000)) == pytest.approx(230e-6, rel=1e-9)


def test_charge_amplifier_rejects_steps_in_the_wrong_order():
    low = one_pole_amplifier(28000, 345e6, 2.02e-12, 150e-12)
    low_large = one_pole_amplifier(28000, 345e6, 2.02e-12, 300e-12)
    with pytest.raises(MeasureError, match="not smaller"):
        extract.charge_amplifier(low_large, low, low, 290e-6, 230e-6, 150e-12, 300e-12)
    with pytest.raises(MeasureError, match="larger detector"):
        extract.charge_amplifier(low, low_large, low, 290e-6, 230e-6, 300e-12, 150e-12)


def test_injection_capacitance():
    time, detector = step_wave(4.95e11, 35e-9)
    _, test_pulse = step_wave(4.95e11 * 1.1e-12 * 50e-3 / CHARGE, 35e-9)
    assert extract.injection(time, detector, test_pulse, START, CHARGE, 50e-3) == pytest.approx(1.1e-12, rel=1e-6)
    with pytest.raises(MeasureError, match="both raise"):
        extract.injection(time, detector, 2 * 0.68 - test_pulse, START, CHARGE, 50e-3)


@pytest.mark.parametrize("stage, values, guess", [
    (extract.cr_stage, [15.3, 0.354e-6, 14e-9, 0.42], [14, 0.39e-6, 20e-9, 0.5]),
    (extract.lowpass_stage, [2.7, 0.39e-6, 0.5, 2.8e-9], [2.7, 0.39e-6, 0.5, 5e-9]),
    (extract.buffer_stage, [2.0, 51e-9, 0.34], [2, 50e-9, 0.5]),
])
def test_fit_stage_recovers_a_known_transfer(stage, values, guess):
    frequency = np.logspace(3, 7.5, 91)
    measured = stage(2j * np.pi * frequency, *values)
    found, rms = extract.fit_stage(frequency, measured, stage, guess, "test")
    assert found == pytest.approx(values, rel=1e-4)
    assert rms < 1e-6


def test_fit_stage_rejects_a_swapped_sign():
    frequency = np.logspace(3, 7.5, 91)
    measured = -extract.buffer_stage(2j * np.pi * frequency, 2.0, 51e-9, 0.34)
    with pytest.raises(MeasureError, match="misses"):
        extract.fit_stage(frequency, measured, extract.buffer_stage, [2, 50e-9, 0.5], "buffer")


def test_fit_stage_needs_the_band():
    frequency = np.logspace(7, 7.5, 20)
    measured = extract.buffer_stage(2j * np.pi * frequency, 2.0, 51e-9, 0.34)
    with pytest.raises(MeasureError, match="fewer than 10"):
        extract.fit_stage(frequency, measured, extract.buffer_stage, [2, 50e-9, 0.5], "buffer")


def test_pulse_peak_takes_the_larger_excursion_in_both_orders():
    time = np.arange(0, 6e-6, 2e-9)
    up = np.exp(-((time - 2e-6) / 0.3e-6) ** 2)
    down = np.exp(-((time - 4e-6) / 0.3e-6) ** 2)
    peak, when = extract.pulse_peak(time, 0.5 * up - 0.2 * down, START)
    assert peak == pytest.approx(0.5, rel=1e-3)
    assert when == pytest.approx(1e-6 - extract.PULSE_MIDDLE, abs=2e-9)
    peak, when = extract.pulse_peak(time, 0.2 * up - 0.5 * down, START)
    assert peak == pytest.approx(-0.5, rel=1e-3)
    assert when == pytest.approx(3e-6 - extract.PULSE_MIDDLE, abs=2e-9)


def test_read_wrdata_fails_on_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", 1)
    path = tmp_path / "short.txt"
    path.write_text("\n".join(f"{k} {k}" for k in range(20)))
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 2)
    path.write_text("0 1\n1 two\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_wrdata(path, 1)


def test_first_guesses_keep_only_the_nodes_of_a_block_bench():
    guesses = first_guesses(CASES / "model_nodeset.spice", (CASES / "model_block.sp").read_text())
    names = [line.split("(")[1].split(")")[0] for line in guesses if line.startswith(".nodeset")]
    assert names == ["in", "xdut.out", "xdut.xcsa.gate"]


def test_model_bench_decks_drop_our_cells_and_cut_the_guesses():
    body = bench_body(ROOT / "tb/model/csa_step.sp")
    assert not any("cells/csa.spice" in line for line in body)
    assert not any("v(outp)" in line or "xdut.xbuffer." in line for line in body if line.startswith(".nodeset"))
    assert any(line.startswith(".nodeset v(xdut.xcsa.") for line in body)


def run_model(tmp_path, card, charge=CHARGE):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["openvaf", str(ROOT / "model/channel.va"), "-o", str(tmp_path / "channel.osdi")],
                   check=True, capture_output=True, timeout=120)
    deck = tmp_path / "pulse.sp"
    deck.write_text(f"""* model pulse
{card}
Cdet in 0 150p
Idet in 0 PULSE(0 {charge / 10e-9} 1u 1n 1n 9n 1)
Vtp tp 0 0
N1 in tp outp outn channel_test
.control
pre_osdi channel.osdi
set wr_singlescale
tran 2n 6u 0 2n
wrdata pulse.txt v(outp) v(outn)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    time, (outp, outn) = read_wrdata(tmp_path / "pulse.txt", 2)
    return extract.pulse_peak(time, outp - outn, START)


def test_model_gives_the_ideal_cr_rc2_peak(tmp_path):
    """With an ideal amplifier and fast stage poles, the peak is Q/Cf times the gains times 2/e^2, at 2 tau."""
    tau = 0.4e-6
    card = (".model channel_test channel_model range_high=1 a0=1e9 f_unity=1e12 cf_high=8e-12 rf_high=1e12 "
            f"gain_cr=14 tau_cr={tau} tau_cr_amp=1e-12 gain_lp=2.7 tau_lp={tau} q_lp=0.5 tau_lp_amp=1e-12 "
            "gain_buffer=2 tau_buffer=1e-12 q_buffer=0.5 out_cm=1.5")
    peak, when = run_model(tmp_path, card, charge=200e-15)
    assert peak == pytest.approx(200e-15 / 8e-12 * 14 * 2.7 * 2 * 2 / np.e ** 2, rel=0.005)
    assert when == pytest.approx(2 * tau, abs=10e-9)


def test_finish_fails_on_an_error_line_and_on_the_exit_code(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    good = tmp_path / "good.sp"
    good.write_text("* good\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    finish(start(good, tmp_path))
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = v(nothere)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="bad.log"):
        finish(start(bad, tmp_path))
    process = subprocess.Popen(["false"])
    (tmp_path / "false.log").write_text("")
    with pytest.raises(MeasureError, match="ngspice failed"):
        finish((process, tmp_path / "false.log"))


def test_signoff_inputs_need_both_variables(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt shaper out s\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert signoff_inputs() == (str(tmp_path / "header.spice"), cells.read_text())
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        signoff_inputs()


def test_common_mode_is_read_or_fails(tmp_path):
    path = tmp_path / "buffer_op.txt"
    with pytest.raises(MeasureError, match="missing"):
        read_common_mode(path)
    path.write_text("out_cm 1.4887\n")
    assert read_common_mode(path) == pytest.approx(1.4887)
    path.write_text("out_cm\n")
    with pytest.raises(MeasureError, match="not 'out_cm value'"):
        read_common_mode(path)
    path.write_text("out_cm nan1\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_common_mode(path)
