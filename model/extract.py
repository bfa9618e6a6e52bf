"""Parameters of the Verilog-A channel from block simulations: the charge amplifier's step, the shaper's and the buffer's AC."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.common import MeasureError

# current pulse of the benches: 1 ns edges, 9 ns flat
PULSE_WIDTH = 10e-9
PULSE_MIDDLE = 5.5e-9
FIT_BAND = (3e3, 5e6)
FIT_LIMIT = 0.02


def pulse_response(time, tau):
    """Single-pole response to the benches' 10 ns current pulse, normalized to a final value of 1."""
    time = np.asarray(time, dtype=float)
    rising = np.clip(time, 0, PULSE_WIDTH)
    response = (rising - tau * (1 - np.exp(-rising / tau))) / PULSE_WIDTH
    later = time > PULSE_WIDTH
    delay = time[later] - PULSE_WIDTH
    response[later] = 1 - tau / PULSE_WIDTH * (np.exp(-delay / tau) - np.exp(-time[later] / tau))
    return response


def settling_response(time, tau_rise, tau_settle, settle):
    """Response to the current pulse of a pole tau_rise and then a doublet (1 + s (1 - settle) tau_settle) /
    (1 + s tau_settle), which brings the share settle of the step in with tau_settle."""
    if abs(tau_settle - tau_rise) < 1e-3 * tau_rise:
        tau_settle = 1.001 * tau_rise
    fast = pulse_response(time, tau_rise)
    both = (tau_rise * fast - tau_settle * pulse_response(time, tau_settle)) / (tau_rise - tau_settle)
    return (1 - settle) * fast + settle * both


@dataclass(frozen=True)
class Step:
    gain: float
    tau_rise: float
    tau_settle: float
    settle: float


def step_response(time, out, start, charge):
    """Charge gain, rise and settling of the charge amplifier's output after a current pulse from start.

    The gain is the plateau 1.5 to 3 us after the pulse, where the shaper peaks. The first microsecond is fitted
    against that plateau with a fast pole and a slower share, because the loaded core brings the last part of
    its step (about 40% in the low range) in with about 60 ns, which one pole misplaces by 2% of the peak at 0.5 us.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    before = (time > start - 0.4e-6) & (time < start)
    plateau = (time > start + 1.5e-6) & (time < start + 3e-6)
    edge = (time >= start) & (time < start + 1e-6)
    if before.sum() < 3 or plateau.sum() < 3 or edge.sum() < 10:
        raise MeasureError("the step needs 0.4 us before the pulse and 3 us after it")
    signal = out - out[before].mean()
    amplitude = signal[plateau].mean()
    if amplitude <= 0:
        raise MeasureError("the charge amplifier's output did not rise after the pulse")

    # on an even grid, so that the simulator's fine steps at the pulse edges do not outweigh the settling
    grid = np.arange(0, 1e-6, 2e-9)
    even = np.interp(start + grid, time, signal)

    def misfit(values):
        return amplitude * settling_response(grid, np.exp(values[0]), np.exp(values[1]), values[2]) - even

    best = None
    for guess in ([np.log(5e-9), np.log(50e-9), 0.1], [np.log(10e-9), np.log(60e-9), 0.5], [np.log(30e-9), np.log(200e-9), 0.1]):
        result = least_squares(misfit, guess, bounds=([np.log(1e-10), np.log(1e-10), 0], [np.log(1e-6), np.log(1e-5), 1]))
        if best is None or result.cost < best.cost:
            best = result
    tau_rise, tau_settle, settle = np.exp(best.x[0]), np.exp(best.x[1]), best.x[2]
    if tau_settle < tau_rise:
        # the two poles are named by speed, and the slow one carries the settling share
        tau_rise, tau_settle, settle = tau_settle, tau_rise, 1 - settle
    return Step(amplitude / charge, tau_rise, tau_settle, settle)


def decay_time(time, out, start):
    """Time constant of the feedback's discharge, fitted from 20 to 120 us after the pulse as the transfer bench reads it.

    The rhigh line holds the output flat for the first microseconds, so the early part is left out.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    before = time < start
    tail = (time > start + 20e-6) & (time < start + 120e-6)
    if before.sum() < 1 or tail.sum() < 10:
        raise MeasureError("the decay needs its baseline before the pulse and 120 us after it")
    signal = out[tail] - out[before].mean()
    if np.any(signal <= 0):
        raise MeasureError("the charge amplifier's output fell through its baseline within 120 us")
    slope = np.polyfit(time[tail] - start, np.log(signal), 1)[0]
    if slope >= 0:
        raise MeasureError("the charge amplifier's output does not decay")
    return -1 / slope


def charge_amplifier(low, low_large, high, decay_low, decay_high, detector, detector_large):
    """The amplifier's open-loop gain and unity-gain frequency, Cf and Rf of each range, and each range's settling.

    With one pole, 1/gain = cf + (cf + cdet) / a0 and the rise is (cf + cdet) gain / omega_unity. Two detector
    capacitances in the low range give a0. The amplifier's own input capacitance adds c_in / a0 to cf, under
    0.1% of it, so cf carries it and the model has no separate input capacitance. The high range's fast rise
    follows from the same amplifier and is not fitted on its own.
    """
    if detector_large <= detector:
        raise MeasureError("the second step needs the larger detector capacitance")
    deficit = 1 / low_large.gain - 1 / low.gain
    if deficit <= 0:
        raise MeasureError("the step with the larger detector capacitance is not smaller, so the open-loop gain is unknown")
    a0 = (detector_large - detector) / deficit
    cf_low = (1 / low.gain - detector / a0) / (1 + 1 / a0)
    cf_high = (1 / high.gain - detector / a0) / (1 + 1 / a0)
    omega_unity = (cf_low + detector) * low.gain / low.tau_rise
    return {
        "a0": a0,
        "f_unity": omega_unity / (2 * np.pi),
        "cf_low": cf_low,
        "rf_low": decay_low * low.gain * (1 + 1 / a0),
        "cf_high": cf_high,
        "rf_high": decay_high * high.gain * (1 + 1 / a0),
        "settle_low": low.settle,
        "tau_settle_low": low.tau_settle,
        "settle_high": high.settle,
        "tau_settle_high": high.tau_settle,
    }


def injection(time, detector_out, tp_out, start, charge, tp_step):
    """Capacitance that the test pulse injects through: its step against the detector's, 3 to 5 us after each."""
    time = np.asarray(time, dtype=float)
    before = (time > start - 0.4e-6) & (time < start)
    window = (time > start + 3e-6) & (time < start + 5e-6)
    if before.sum() < 3 or window.sum() < 3:
        raise MeasureError("the test-pulse step needs 0.4 us before it and 5 us after it")
    detector_rise = np.mean(detector_out[window]) - np.mean(detector_out[before])
    tp_rise = np.mean(tp_out[window]) - np.mean(tp_out[before])
    if detector_rise <= 0 or tp_rise <= 0:
        raise MeasureError("the detector pulse and the test pulse must both raise the charge amplifier's output")
    return charge * tp_rise / detector_rise / tp_step


SETTINGS = ("050", "100", "150", "200")
RANGE_NAMES = ("low", "high")
# RC products of the peaking code, the starting point of every fit
NOMINAL_TAU = {"050": 0.13e-6, "100": 0.39e-6, "150": 0.65e-6, "200": 0.91e-6}
STAGE1_BAND = (30e3, 5e6)


def second_order(s, tau, q):
    return 1 / (1 + s * tau / q + (s * tau) ** 2)


def ra_lag(s, tau_ra):
    """Ra's own lag: a Pade fit of a uniform RC line, with tau_ra a sixth of its R times its body capacitance."""
    return 1 + s * tau_ra + 0.3 * (s * tau_ra) ** 2


def cr_stage(s, gain, tau, tau_ra, tau_amp, q_amp, tau_f):
    """Stage 1 from the charge amplifier's output: the network k (cf s + 1/rf) into Ca' parallel with a lagging
    Ra, then the amplifier's closed loop. gain is k cf / Ca', tau is Ra Ca' and tau_f is rf cf."""
    lag = ra_lag(s, tau_ra)
    return -gain * (s * tau + tau / tau_f) * lag / (1 + s * tau * lag) * second_order(s, tau_amp, q_amp)


def lowpass_stage(s, gain, tau, q, tau_amp):
    return -gain * second_order(s, tau, q) / (1 + s * tau_amp)


def buffer_stage(s, gain, tau, q):
    return gain * second_order(s, tau, q)


def fit_transfers(frequency, curves, guess, name, band=FIT_BAND):
    """Least-squares fit of several transfers that share parameters, in log magnitude and phase over a band.

    curves maps a label to the measured transfer and a function of s and the parameters (a dict) that models
    it. The band ends at 5 MHz, where the pulse's spectrum has fallen below 1% of its peak. Every parameter
    stays positive. A curve worse than 2% rms means the form is wrong (a swapped sign, say), so the worst curve
    is the one judged. Returns the parameters and the rms of each curve.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 10:
        raise MeasureError(f"the {name} sweep has fewer than 10 points between {band[0]:g} and {band[1]:g} Hz")
    s = 2j * np.pi * frequency[inside]
    names = list(guess)
    measured = {}
    for label, (transfer, _) in curves.items():
        transfer = np.asarray(transfer, dtype=complex)
        if transfer.shape != frequency.shape:
            raise MeasureError(f"the {name} transfer {label} has {transfer.size} points, the sweep {frequency.size}")
        if np.any(transfer[inside] == 0):
            raise MeasureError(f"the {name} transfer {label} is zero in the band")
        measured[label] = transfer[inside]

    def errors(logs):
        values = dict(zip(names, np.exp(logs)))
        return {label: np.log(model(s, values) / measured[label]) for label, (_, model) in curves.items()}

    def residual(logs):
        # a trial step can overflow a stage's polynomial; a large residual turns the fit back
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            values = np.concatenate([np.concatenate([error.real, error.imag]) for error in errors(logs).values()])
        return np.where(np.isfinite(values), values, 1e3)

    result = least_squares(residual, np.log([guess[key] for key in names]), method="lm", xtol=1e-12, ftol=1e-12)
    found = dict(zip(names, np.exp(result.x)))
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        rms = {label: float(np.sqrt(np.mean(error.real ** 2 + error.imag ** 2) / 2)) for label, error in errors(result.x).items()}
    worst = max(rms, key=rms.get)
    if not result.success or not np.isfinite(rms[worst]) or rms[worst] > FIT_LIMIT:
        raise MeasureError(f"the {name} fit misses its transfer {worst} by {100 * rms[worst]:.2g}% rms")
    return found, rms


def fit_stage(frequency, measured, stage, guess, name):
    """One transfer with its own parameters, in the order of the stage's arguments after s."""
    keys = [f"p{index}" for index in range(len(guess))]
    found, rms = fit_transfers(frequency, {name: (measured, lambda s, values: stage(s, *(values[key] for key in keys)))},
                               dict(zip(keys, guess)), name)
    return [found[key] for key in keys], rms[name]


def shaper(frequency, transfers, tau_f):
    """Both stages at every range and peaking setting, from transfers[setting, range] = (out, stage1, s).

    Stage 1's gain k cf / Ca' belongs to the range and its time constants to the setting. tau_f is the core's
    own rf cf in each range, which puts the network's zero on the feedback's pole as in the model. The stage-1
    fit starts at 30 kHz, because below that the rhigh lines in the network are no longer plain capacitors and
    a lumped zero misreads them; the model's network and core share that zero, so their product stays exact.
    Stage 2 does not see the range, and its gain is set by R2 / R1 alone, so only its poles follow the setting.
    """
    missing = [f"{setting} {name}" for setting in SETTINGS for name in RANGE_NAMES if (setting, name) not in transfers]
    if missing:
        raise MeasureError(f"the shaper's AC lacks {', '.join(missing)}")

    def stage1(name, setting):
        return lambda s, p: cr_stage(s, p[f"gain_cr_{name}"], p[f"tau_cr_{setting}"], p[f"tau_ra_{setting}"],
                                     p[f"tau_cr_amp_{setting}"], p[f"q_cr_amp_{setting}"], tau_f[name])

    def stage2(setting):
        return lambda s, p: lowpass_stage(s, p["gain_lp"], p[f"tau_lp_{setting}"], p[f"q_lp_{setting}"], p[f"tau_lp_amp_{setting}"])

    curves1, curves2 = {}, {}
    for (setting, name), (out, first, second) in transfers.items():
        curves1[f"{setting} {name}"] = (np.asarray(first) / np.asarray(out), stage1(name, setting))
        curves2[f"{setting} {name}"] = (np.asarray(second) / np.asarray(first), stage2(setting))

    guess1 = {f"gain_cr_{name}": 15.0 for name in RANGE_NAMES}
    guess2 = {"gain_lp": 2.0}
    for setting, tau in NOMINAL_TAU.items():
        guess1.update({f"tau_cr_{setting}": tau, f"tau_ra_{setting}": 0.3 * tau, f"tau_cr_amp_{setting}": 15e-9,
                       f"q_cr_amp_{setting}": 0.4})
        guess2.update({f"tau_lp_{setting}": tau, f"q_lp_{setting}": 0.5, f"tau_lp_amp_{setting}": 3e-9})
    first, rms1 = fit_transfers(frequency, curves1, guess1, "CR stage", STAGE1_BAND)
    second, rms2 = fit_transfers(frequency, curves2, guess2, "two-pole stage")
    return {**first, **second}, {"cr": max(rms1.values()), "lp": max(rms2.values())}


def output_buffer(frequency, shunt_in, shunt_out):
    """The buffer with its shunt capacitors in (1 us and up) and out (0.5 us), each from (s, vref, outp, outn).

    The gain is set by resistors alone, so both states share it.
    """
    curves = {}
    for label, suffix, (s, vref, outp, outn) in (("shunt in", "", shunt_in), ("shunt out", "_050", shunt_out)):
        transfer = (np.asarray(outp) - np.asarray(outn)) / (np.asarray(s) - np.asarray(vref))
        curves[label] = (transfer, lambda s, p, suffix=suffix: buffer_stage(s, p["gain_buffer"], p[f"tau_buffer{suffix}"],
                                                                            p[f"q_buffer{suffix}"]))
    guess = {"gain_buffer": 2.0, "tau_buffer": 50e-9, "q_buffer": 0.5, "tau_buffer_050": 30e-9, "q_buffer_050": 0.5}
    found, rms = fit_transfers(frequency, curves, guess, "buffer")
    return found, max(rms.values())


def pulse_peak(time, diff, start):
    """Peak of a differential pulse above its baseline, and its time from the middle of the current pulse.

    A negative peak larger than the positive one is returned negative, so a wrong sign shows.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    before = (time > start - 0.4e-6) & (time < start)
    after = time > start
    if before.sum() < 3 or after.sum() < 10:
        raise MeasureError("the pulse needs 0.4 us of baseline and a run after the pulse")
    signal = diff[after] - diff[before].mean()
    top, bottom = np.argmax(signal), np.argmin(signal)
    index = top if signal[top] >= -signal[bottom] else bottom
    return signal[index], time[after][index] - start - PULSE_MIDDLE


def setting_code(setting):
    """pk0 and pk1 of a peaking setting, 0.5 us x (1 + pk0 + 2 pk1)."""
    if setting not in SETTINGS:
        raise MeasureError(f"{setting} is not a peaking setting; expected one of {', '.join(SETTINGS)}")
    code = SETTINGS.index(setting)
    return code % 2, code // 2


def model_card(name, parameters, range_high, setting="100"):
    pk0, pk1 = setting_code(setting)
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} channel_model range_high={range_high} pk0={pk0} pk1={pk1} {values}"
