"""Parameter extraction of the Verilog-A channel on signals with known answers, and the model itself in ngspice."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from measure.deck import bench_body, finish, first_guesses, read_wrdata, signoff_inputs, start
from model.bench import pulse_file, read_common_mode, run_side_by_side, with_settings
from model import extract

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
START = 1e-6
CHARGE = 50e-15


def step_wave(gain, tau_rise, baseline=0.68, end=6e-6, tau_settle=60e-9, settle=0.0):
    time = np.arange(0, end, 2e-9)
    response = extract.settling_response(time - START, tau_rise, tau_settle, settle)
    return time, baseline + gain * CHARGE * response * (time >= START)


def one_pole_amplifier(a0, f_unity, cf, detector, settle=0.3):
    """The step that the model's own equations give, as extraction would read it."""
    gain = 1 / (cf + (cf + detector) / a0)
    return extract.Step(gain, (cf + detector) * gain / (2 * np.pi * f_unity), 65e-9, settle)


def test_pulse_response_ends_at_one():
    response = extract.pulse_response(np.array([0, 5e-9, 10e-9, 1e-6]), 30e-9)
    assert response[0] == 0
    assert 0 < response[1] < response[2] < 1
    assert response[3] == pytest.approx(1, abs=1e-9)


def test_step_response_known_gain_and_rise():
    """A plain 35 ns pole can come back as a pole and a doublet whose zero cancels it, so the shape is judged."""
    time, out = step_wave(4.95e11, 35e-9)
    step = extract.step_response(time, out, START, CHARGE)
    assert step.gain == pytest.approx(4.95e11, rel=1e-4)
    grid = np.arange(0, 1e-6, 1e-9)
    found = extract.settling_response(grid, step.tau_rise, step.tau_settle, step.settle)
    assert np.max(np.abs(found - extract.pulse_response(grid, 35e-9))) < 1e-3
    assert np.max(np.abs(found - extract.pulse_response(grid, 17.5e-9))) > 0.1


def test_step_response_known_settling():
    time, out = step_wave(4.95e11, 14e-9, tau_settle=62e-9, settle=0.39)
    step = extract.step_response(time, out, START, CHARGE)
    assert step.tau_rise == pytest.approx(14e-9, rel=0.01)
    assert step.tau_settle == pytest.approx(62e-9, rel=0.01)
    assert step.settle == pytest.approx(0.39, abs=0.005)


def test_settling_response_of_two_poles():
    """With no share the doublet vanishes, and with all of it the two poles follow each other."""
    time = np.array([20e-9, 60e-9, 200e-9])
    assert np.allclose(extract.settling_response(time, 14e-9, 62e-9, 0), extract.pulse_response(time, 14e-9))
    both = (14 * extract.pulse_response(time, 14e-9) - 62 * extract.pulse_response(time, 62e-9)) / (14 - 62)
    assert np.allclose(extract.settling_response(time, 14e-9, 62e-9, 1), both)
    assert np.all(extract.settling_response(time, 14e-9, 62e-9, 0.4) < extract.pulse_response(time, 14e-9))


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
    high = one_pole_amplifier(28000, 345e6, 8.13e-12, 150e-12, settle=0.05)
    found = extract.charge_amplifier(low, low_large, high, 290e-6, 230e-6, 150e-12, 300e-12)
    assert found["a0"] == pytest.approx(28000, rel=1e-6)
    assert found["f_unity"] == pytest.approx(345e6, rel=1e-6)
    assert found["cf_low"] == pytest.approx(2.02e-12, rel=1e-6)
    assert found["cf_high"] == pytest.approx(8.13e-12, rel=1e-6)
    # the model's own discharge, rf / (gain (1 + 1/a0)), gives the decay back
    assert found["rf_low"] / (low.gain * (1 + 1 / 28000)) == pytest.approx(290e-6, rel=1e-9)
    assert found["rf_high"] / (high.gain * (1 + 1 / 28000)) == pytest.approx(230e-6, rel=1e-9)
    assert (found["settle_low"], found["settle_high"]) == (0.3, 0.05)
    assert found["tau_settle_low"] == found["tau_settle_high"] == 65e-9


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
    (extract.cr_stage, [20.8, 0.393e-6, 93e-9, 8.8e-9, 0.31, 110e-6], [17, 0.39e-6, 0.12e-6, 15e-9, 0.4, 290e-6]),
    (extract.lowpass_stage, [2.7, 0.39e-6, 0.5, 2.8e-9], [2.7, 0.39e-6, 0.5, 5e-9]),
    (extract.buffer_stage, [2.0, 51e-9, 0.34], [2, 50e-9, 0.5]),
])
def test_fit_stage_recovers_a_known_transfer(stage, values, guess):
    frequency = np.logspace(3, 7.5, 91)
    measured = stage(2j * np.pi * frequency, *values)
    found, rms = extract.fit_stage(frequency, measured, stage, guess, "test")
    assert found == pytest.approx(values, rel=1e-4)
    assert rms < 1e-6


# stage values close to a fit at tt
STAGE1 = {"gain_cr_low": 20.77, "gain_cr_high": 20.75}
STAGE2 = {"gain_lp": 1.728}
for _setting, _tau, _lag, _q in (("050", 0.131e-6, 30e-9, 0.52), ("100", 0.393e-6, 93e-9, 0.50),
                                 ("150", 0.657e-6, 361e-9, 0.49), ("200", 0.915e-6, 504e-9, 0.48)):
    STAGE1.update({f"tau_cr_{_setting}": _tau, f"tau_ra_{_setting}": _lag, f"tau_cr_amp_{_setting}": 8.8e-9,
                   f"q_cr_amp_{_setting}": 0.31})
    STAGE2.update({f"tau_lp_{_setting}": 1.002 * _tau, f"q_lp_{_setting}": _q, f"tau_lp_amp_{_setting}": 3e-9})
TAU_F = {"low": 278e-6, "high": 221e-6}
BUFFER = {"gain_buffer": 2.0, "tau_buffer": 51.5e-9, "q_buffer": 0.342, "tau_buffer_050": 29.6e-9, "q_buffer_050": 0.58}
SWEEP = np.logspace(3, 7.5, 91)


def shaper_transfers(values=None):
    """(out, stage1, s) of every setting and range, from the model's own stage forms."""
    values = {**STAGE1, **STAGE2, **(values or {})}
    s = 2j * np.pi * SWEEP
    transfers = {}
    for setting in extract.SETTINGS:
        for name in extract.RANGE_NAMES:
            first = extract.cr_stage(s, values[f"gain_cr_{name}"], values[f"tau_cr_{setting}"], values[f"tau_ra_{setting}"],
                                     values[f"tau_cr_amp_{setting}"], values[f"q_cr_amp_{setting}"], TAU_F[name])
            second = extract.lowpass_stage(s, values["gain_lp"], values[f"tau_lp_{setting}"], values[f"q_lp_{setting}"],
                                           values[f"tau_lp_amp_{setting}"])
            out = np.full_like(s, 0.3)
            transfers[setting, name] = (out, out * first, out * first * second)
    return transfers


def buffer_run(gain, tau, q):
    s_node = np.full(SWEEP.shape, 1 + 0j)
    vref = np.zeros_like(s_node)
    diff = extract.buffer_stage(2j * np.pi * SWEEP, gain, tau, q)
    return s_node, vref, 1.5 + diff / 2, 1.5 - diff / 2


def test_network_zero_cancels_the_feedback_pole():
    """The core's output for a charge, 1/(cf s + 1/rf), times stage 1 leaves Ra Ca' as the only slow pole."""
    s = 2j * np.pi * np.logspace(0, 6, 61)
    cf, rf, gain, tau = 2.0e-12, 138e6, 20.8, 0.393e-6
    chain = extract.cr_stage(s, gain, tau, 0.1e-6, 9e-9, 0.3, rf * cf) / (cf * s + 1 / rf)
    lag = extract.ra_lag(s, 0.1e-6)
    expected = -gain * tau / cf * lag / (1 + s * tau * lag) * extract.second_order(s, 9e-9, 0.3)
    assert np.allclose(chain, expected, rtol=1e-9)
    # at 1 Hz the chain is flat at -gain tau / cf, where a plain CR would have fallen by 2 pi f tau_f
    assert chain[0].real == pytest.approx(-gain * tau / cf, rel=1e-4)


def test_shaper_recovers_every_stage_parameter():
    found, rms = extract.shaper(SWEEP, shaper_transfers(), TAU_F)
    assert set(found) == set(STAGE1) | set(STAGE2)
    for key, value in {**STAGE1, **STAGE2}.items():
        assert found[key] == pytest.approx(value, rel=1e-3), key
    assert rms["cr"] < 1e-6 and rms["lp"] < 1e-6


def test_shaper_reads_the_zero_from_the_core():
    """A network zero away from the core's pole is a different transfer below 30 kHz, and the fit above it
    still gives the in-band gain."""
    found, _ = extract.shaper(SWEEP, shaper_transfers(), {"low": 2 * TAU_F["low"], "high": TAU_F["high"]})
    assert found["gain_cr_low"] == pytest.approx(STAGE1["gain_cr_low"], rel=0.02)


def test_shaper_fails_without_a_setting():
    transfers = shaper_transfers()
    del transfers["150", "high"]
    with pytest.raises(MeasureError, match="lacks 150 high"):
        extract.shaper(SWEEP, transfers, TAU_F)


def test_shaper_fails_on_a_swapped_stage_sign():
    transfers = shaper_transfers()
    out, first, second = transfers["200", "low"]
    transfers["200", "low"] = (out, -first, second)
    with pytest.raises(MeasureError, match="CR stage fit misses its transfer 200 low"):
        extract.shaper(SWEEP, transfers, TAU_F)


def test_output_buffer_recovers_both_states():
    found, rms = extract.output_buffer(SWEEP, buffer_run(2.0, 51.5e-9, 0.342), buffer_run(2.0, 29.6e-9, 0.58))
    for key, value in BUFFER.items():
        assert found[key] == pytest.approx(value, rel=1e-4), key
    assert rms < 1e-6


def rippled(run, depth):
    s_node, vref, outp, outn = run
    ripple = np.exp(depth * np.sin(np.log(SWEEP) * 3))
    return s_node, vref, 1.5 + (outp - outn) * ripple / 2, 1.5 - (outp - outn) * ripple / 2


@pytest.mark.parametrize("worse", ["in", "out"])
def test_output_buffer_reports_the_worse_state_in_both_orders(worse):
    shunt_in, shunt_out = buffer_run(2.0, 51.5e-9, 0.342), buffer_run(2.0, 29.6e-9, 0.58)
    depths = {"in": 0.002, "out": 0.002}
    depths[worse] = 0.016
    _, rms = extract.output_buffer(SWEEP, rippled(shunt_in, depths["in"]), rippled(shunt_out, depths["out"]))
    # a sine of depth d in log magnitude alone is d / 2 rms over magnitude and phase, and the fit takes a little
    assert 0.006 < rms < 0.008


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_fit_transfers_names_the_worst_curve_in_both_orders(order):
    s = 2j * np.pi * SWEEP
    measured = {"good": extract.buffer_stage(s, 2.0, 51e-9, 0.34),
                "bad": extract.buffer_stage(s, 2.0, 30e-9, 0.58) * np.exp(0.08 * np.sin(np.log(SWEEP) * 3))}
    guesses = {"good": "tau_a", "bad": "tau_b"}
    curves = {label: (measured[label], lambda s, p, key=guesses[label]: extract.buffer_stage(s, p["gain"], p[key], p["q_" + key]))
              for label in order}
    guess = {"gain": 2.0, "tau_a": 50e-9, "q_tau_a": 0.5, "tau_b": 40e-9, "q_tau_b": 0.5}
    with pytest.raises(MeasureError, match="transfer bad by"):
        extract.fit_transfers(SWEEP, curves, guess, "test")


def test_fit_transfers_rejects_a_curve_of_the_wrong_length():
    s = 2j * np.pi * SWEEP
    curves = {"short": (extract.buffer_stage(s, 2.0, 51e-9, 0.34)[:-1], lambda s, p: extract.buffer_stage(s, p["gain"], p["tau"], p["q"]))}
    with pytest.raises(MeasureError, match="90 points, the sweep 91"):
        extract.fit_transfers(SWEEP, curves, {"gain": 2.0, "tau": 50e-9, "q": 0.5}, "test")


def test_setting_codes_and_cards():
    assert [extract.setting_code(setting) for setting in extract.SETTINGS] == [(0, 0), (1, 0), (0, 1), (1, 1)]
    card = extract.model_card("channel_test", {"a0": 28000.0}, 1, "150")
    assert card == ".model channel_test channel_model range_high=1 pk0=0 pk1=1 a0=28000"
    assert "pk0=1 pk1=0" in extract.model_card("channel_test", {}, 0)
    with pytest.raises(MeasureError, match="not a peaking setting"):
        extract.setting_code("125")


def test_with_settings_cuts_the_loop_or_fails():
    body = ["op", "foreach setting 050 100 150 200", "  tran 2n 6u", "end"]
    assert with_settings(body, ("150", "200"))[1] == "foreach setting 150 200"
    assert body[1] == "foreach setting 050 100 150 200"
    with pytest.raises(MeasureError, match="has 0"):
        with_settings(["op", "foreach range 0 1", "end"], ("050",))
    with pytest.raises(MeasureError, match="has 2"):
        with_settings(body + body, ("050",))
    channel = with_settings(bench_body(ROOT / "tb/model/channel_pulse.sp"), ("050", "100"))
    assert "foreach setting 050 100" in channel


def test_the_locked_setting_keeps_the_plotted_names():
    assert pulse_file("run", "channel_pulse", "100", 1).name == "channel_pulse_1.txt"
    assert pulse_file("run", "model_pulse", "050", 0).name == "model_pulse_050_0.txt"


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
    assert not any("cells/csa.spice" in line for line in bench_body(ROOT / "tb/model/csa_step.sp"))
    guesses = first_guesses(CASES / "model_nodeset.spice", (ROOT / "tb/model/csa_step.sp").read_text())
    names = [line.split("(")[1].split(")")[0] for line in guesses if line.startswith(".nodeset")]
    assert names == ["in", "xdut.out", "xdut.vref", "xdut.xcsa.gate"]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    target = tmp_path_factory.mktemp("model") / "channel.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/channel.va"), "-o", str(target)], check=True, capture_output=True, timeout=120)
    return target


def run_model(folder, osdi, card, analysis, vectors, complex_values=False, charge=CHARGE):
    """One ngspice run of the model with its 150 pF detector; returns what wrdata wrote."""
    deck = folder / "model.sp"
    deck.write_text(f"""* model run
{card}
Cdet in 0 150p
Idet in 0 DC 0 AC 1 PULSE(0 {charge / 10e-9} 1u 1n 1n 9n 1)
Vtp tp 0 0
N1 in tp outp outn channel_test
.control
pre_osdi {osdi}
set wr_singlescale
{analysis}
wrdata model.txt {" ".join(vectors)}
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True, timeout=120)
    return read_wrdata(folder / "model.txt", len(vectors), complex_values=complex_values)


def ideal_parameters(taus, **changes):
    """An ideal charge amplifier in the high range and stages whose own poles are negligible."""
    values = {"a0": 1e9, "f_unity": 1e12, "cf_high": 8e-12, "rf_high": 1e12, "gain_cr_high": 14, "gain_lp": 2.7,
              "gain_buffer": 2, "tau_buffer": 1e-12, "q_buffer": 0.5, "tau_buffer_050": 1e-12, "q_buffer_050": 0.5, "out_cm": 1.5}
    for setting, tau in taus.items():
        values.update({f"tau_cr_{setting}": tau, f"tau_ra_{setting}": 0, f"tau_cr_amp_{setting}": 1e-12, f"q_cr_amp_{setting}": 0.5,
                       f"tau_lp_{setting}": tau, f"q_lp_{setting}": 0.5, f"tau_lp_amp_{setting}": 1e-12})
    return {**values, **changes}


def ideal_peak(charge):
    """Q/Cf times the gains times the CR-RC2 peak of 2/e^2."""
    return charge / 8e-12 * 14 * 2.7 * 2 * 2 / np.e ** 2


def model_pulse(folder, osdi, parameters, setting, charge=200e-15, stop=6e-6):
    card = extract.model_card("channel_test", parameters, 1, setting)
    time, (outp, outn) = run_model(folder, osdi, card, f"tran 2n {stop:g} 0 2n", ["v(outp)", "v(outn)"], charge=charge)
    return time, outp - outn


def test_model_gives_the_ideal_cr_rc2_peak(tmp_path, osdi):
    tau = 0.4e-6
    time, diff = model_pulse(tmp_path, osdi, ideal_parameters({"100": tau}), "100")
    peak, when = extract.pulse_peak(time, diff, START)
    assert peak == pytest.approx(ideal_peak(200e-15), rel=0.005)
    assert when == pytest.approx(2 * tau, abs=10e-9)


@pytest.mark.parametrize("setting", extract.SETTINGS)
def test_model_takes_the_time_constants_of_its_setting(tmp_path, osdi, setting):
    """Each setting gets its own tau, and the buffer's other state a pole slow enough to spoil the peak if taken."""
    taus = {name: 0.2e-6 * (1 + index) for index, name in enumerate(extract.SETTINGS)}
    slow = {"tau_buffer": 300e-9} if setting == "050" else {"tau_buffer_050": 300e-9}
    time, diff = model_pulse(tmp_path, osdi, ideal_parameters(taus, **slow), setting)
    peak, when = extract.pulse_peak(time, diff, START)
    assert peak == pytest.approx(ideal_peak(200e-15), rel=0.005)
    assert when == pytest.approx(2 * taus[setting], abs=10e-9)


def test_model_tail_is_cancelled(tmp_path, osdi):
    """With an 8 us feedback a plain CR would still sit about 27 mV (5% of the peak) low 10 us after the
    charge, and the pulse itself has fallen below 1e-7 of its peak by then."""
    parameters = ideal_parameters({"100": 0.4e-6}, rf_high=1e6)
    time, diff = model_pulse(tmp_path, osdi, parameters, "100", stop=60e-6)
    peak, _ = extract.pulse_peak(time, diff, START)
    assert peak == pytest.approx(ideal_peak(200e-15), rel=0.005)
    baseline = diff[time < START].mean()
    tail = diff[time > START + 10e-6] - baseline
    assert np.max(np.abs(tail)) < 1e-4 * peak


def test_model_ac_follows_the_fitted_stage_forms(tmp_path, osdi):
    """The model's transfer from the detector current is the product of the forms that extraction fits."""
    parameters = {"a0": 23000, "f_unity": 830e6, "cf_low": 2.02e-12, "rf_low": 138e6, "settle_low": 0.39, "tau_settle_low": 61e-9,
                  "c_inject": 1e-12, **STAGE1, **STAGE2,
                  **BUFFER, "out_cm": 1.49}
    setting = "150"
    card = extract.model_card("channel_test", parameters, 0, setting)
    frequency, (outp, outn) = run_model(tmp_path, osdi, card, "ac dec 10 100 10meg", ["v(outp)", "v(outn)"], complex_values=True)
    s = 2j * np.pi * frequency
    gain = parameters["a0"] / (1 + s * parameters["a0"] / (2 * np.pi * parameters["f_unity"]))
    feedback = s * parameters["cf_low"] + 1 / parameters["rf_low"]
    settling = (1 + s * (1 - parameters["settle_low"]) * parameters["tau_settle_low"]) / (1 + s * parameters["tau_settle_low"])
    csa = gain / (s * 150e-12 + feedback * (1 + gain)) * settling
    first = extract.cr_stage(s, STAGE1["gain_cr_low"], STAGE1[f"tau_cr_{setting}"], STAGE1[f"tau_ra_{setting}"],
                             STAGE1[f"tau_cr_amp_{setting}"], STAGE1[f"q_cr_amp_{setting}"], parameters["rf_low"] * parameters["cf_low"])
    second = extract.lowpass_stage(s, STAGE2["gain_lp"], STAGE2[f"tau_lp_{setting}"], STAGE2[f"q_lp_{setting}"],
                                   STAGE2[f"tau_lp_amp_{setting}"])
    expected = csa * first * second * extract.buffer_stage(s, BUFFER["gain_buffer"], BUFFER["tau_buffer"], BUFFER["q_buffer"])
    assert np.allclose((outp - outn) / expected, 1, atol=1e-3)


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


def test_a_failed_deck_stops_the_others(tmp_path):
    """The endless deck comes first, so the bench must notice the later failure without waiting for it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    endless = ["R1 a 0 1k", "C1 a 0 1u", "V1 a 0 PULSE(0 1 0 1n 1n 1u 2u)", ".control", "tran 1n 100", ".endc"]
    bad = ["R1 a 0 1k", "V1 a 0 1", ".control", "op", "let x = v(nothere)", ".endc"]
    with pytest.raises(MeasureError, match="bad_run.log"):
        run_side_by_side(tmp_path, str(header), "", {"endless": endless, "bad": bad})
    deck = str(tmp_path / "endless_run.sp")
    alive = [entry for entry in Path("/proc").iterdir() if entry.name.isdigit() and deck in read_command(entry)]
    assert alive == []


def read_command(entry):
    try:
        return (entry / "cmdline").read_bytes().decode(errors="replace")
    except OSError:
        return ""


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
