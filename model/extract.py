"""Parameters of the Verilog-A channel from block simulations: the charge amplifier's step, the shaper's and the buffer's AC."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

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


@dataclass(frozen=True)
class Step:
    gain: float
    tau_rise: float


def step_response(time, out, start, charge):
    """Charge gain and rise of the charge amplifier's output after a current pulse from start.

    The gain is the plateau 1.5 to 3 us after the pulse, where the shaper peaks; the rise is the one-pole
    time constant that best fits the first 400 ns against that plateau.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    before = (time > start - 0.4e-6) & (time < start)
    plateau = (time > start + 1.5e-6) & (time < start + 3e-6)
    edge = (time >= start) & (time < start + 0.4e-6)
    if before.sum() < 3 or plateau.sum() < 3 or edge.sum() < 10:
        raise MeasureError("the step needs 0.4 us before the pulse and 3 us after it")
    signal = out - out[before].mean()
    amplitude = signal[plateau].mean()
    if amplitude <= 0:
        raise MeasureError("the charge amplifier's output did not rise after the pulse")

    def misfit(log_tau):
        model = amplitude * pulse_response(time[edge] - start, 10 ** log_tau)
        return np.sum((model - signal[edge]) ** 2)

    best = minimize_scalar(misfit, bounds=(-10, -6), method="bounded", options={"xatol": 1e-4})
    return Step(amplitude / charge, 10 ** best.x)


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
    """The amplifier's open-loop gain and unity-gain frequency, and Cf and Rf of each range.

    With one pole, 1/gain = cf + (cf + cdet) / a0 and the rise is (cf + cdet) gain / omega_unity. Two detector
    capacitances in the low range give a0. The amplifier's own input capacitance adds c_in / a0 to cf, under
    0.1% of it, so cf carries it and the model has no separate input capacitance.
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


def second_order(s, tau, q):
    return 1 / (1 + s * tau / q + (s * tau) ** 2)


def cr_stage(s, gain, tau, tau_amp, q_amp):
    return -gain * s * tau / (1 + s * tau) * second_order(s, tau_amp, q_amp)


def lowpass_stage(s, gain, tau, q, tau_amp):
    return -gain * second_order(s, tau, q) / (1 + s * tau_amp)


def buffer_stage(s, gain, tau, q):
    return gain * second_order(s, tau, q)


def fit_stage(frequency, measured, stage, guess, name):
    """Least-squares fit of a stage's transfer in log magnitude and phase over the shaping band.

    The band ends at 5 MHz, where the pulse's spectrum has fallen below 1% of its peak. Every parameter stays
    positive; a fit worse than 2% rms means the form is wrong (a swapped sign, say).
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if band.sum() < 10:
        raise MeasureError(f"the {name} sweep has fewer than 10 points between 3 kHz and 5 MHz")
    if np.any(measured[band] == 0):
        raise MeasureError(f"the {name} transfer is zero in the band")
    s = 2j * np.pi * frequency[band]

    def residual(logs):
        error = np.log(stage(s, *np.exp(logs)) / measured[band])
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log(guess), method="lm", xtol=1e-12, ftol=1e-12)
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > FIT_LIMIT:
        raise MeasureError(f"the {name} fit misses its transfer by {100 * rms:.2g}% rms")
    return list(np.exp(result.x)), rms


def shaper(frequency, out, stage1, s):
    """CR stage and two-pole stage, each fitted to its own transfer."""
    cr, rms_cr = fit_stage(frequency, stage1 / out, cr_stage, [14, 0.39e-6, 20e-9, 0.5], "CR stage")
    lowpass, rms_lp = fit_stage(frequency, s / stage1, lowpass_stage, [2.7, 0.39e-6, 0.5, 5e-9], "two-pole stage")
    names = ("gain_cr", "tau_cr", "tau_cr_amp", "q_cr_amp", "gain_lp", "tau_lp", "q_lp", "tau_lp_amp")
    return dict(zip(names, cr + lowpass)), {"cr": rms_cr, "lp": rms_lp}


def output_buffer(frequency, s, vref, outp, outn):
    (gain, tau, q), rms = fit_stage(frequency, (outp - outn) / (s - vref), buffer_stage, [2, 50e-9, 0.5], "buffer")
    return {"gain_buffer": gain, "tau_buffer": tau, "q_buffer": q}, rms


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


def model_card(name, parameters, range_high):
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} channel_model range_high={range_high} {values}"
