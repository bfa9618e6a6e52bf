"""Records on the Verilog-A model that are too long for CI: linearity, the calibration scan and pulse trains.

Each record reads the parameters that the model bench fitted at tt, slow and fast (make model-fit) and writes
a Markdown page.
"""
import contextlib
import io
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, main_guard, read_table
from measure.deck import finish, read_wrdata, start
from measure.transfer import inl_percent
from model import extract

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "build/model_fit/spec/model"
RUNS = ROOT / "build/model/records"
CORNERS = ("tt", "slow", "fast")
RANGES = {0: "low", 1: "high"}
FULL_SCALE = {0: 100e-15, 1: 400e-15}
RATES = (1e3, 3e3, 10e3, 30e3, 100e3, 300e3)
PARAMETERS = ("a0", "f_unity", "cf_low", "rf_low", "cf_high", "rf_high", "settle_low", "tau_settle_low", "settle_high",
              "tau_settle_high", "c_inject", "gain_cr_low", "gain_cr_high",
              *(f"{name}_{setting}" for name in ("tau_cr", "tau_ra", "tau_cr_amp", "q_cr_amp") for setting in extract.SETTINGS),
              "gain_lp", *(f"{name}_{setting}" for name in ("tau_lp", "q_lp", "tau_lp_amp") for setting in extract.SETTINGS),
              "gain_buffer", "tau_buffer", "q_buffer", "tau_buffer_050", "q_buffer_050", "out_cm")


def read_parameters(path):
    """The fitted parameters of one corner, as model/bench.py writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run make model-fit first")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["name", "value"]:
        raise MeasureError(f"{path} does not start with the header 'name value'")
    found = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]} is not a number") from None
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name] for name in PARAMETERS}


def cards(parameters, cal_on=0):
    """One .model card for each range at 1 us, named channel_low and channel_high."""
    return "\n".join(extract.model_card(f"channel_{name}", parameters, code) + f" cal_on={cal_on}" for code, name in RANGES.items())


def run(corner, record, circuit, control):
    """One ngspice run of the model in its own folder; returns the folder."""
    folder = RUNS / record / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.osdi").unlink(missing_ok=True)
    (folder / "channel.osdi").symlink_to(ROOT / "build/model/channel.osdi")
    deck = folder / f"{record}.sp"
    deck.write_text("\n".join([f"* {record} on the model at {corner}", circuit, ".control", "pre_osdi channel.osdi",
                               "set wr_singlescale", *control, ".endc", ".end"]) + "\n")
    return start(deck, folder), folder


def both_ranges(parameters, cal_on=0):
    """The model in each range, each with its own 150 pF detector and its own test pulse through 50 ohm."""
    lines = [cards(parameters, cal_on)]
    for name in RANGES.values():
        lines += [f"Cdet_{name} in_{name} 0 150p", f"Idet_{name} in_{name} 0 PULSE(0 0 1u 1n 1n 9n 1)",
                  f"Vtp_{name} tp_drive_{name} 0 PWL(0 0 1u 0 1.02u 0)", f"Rtp_{name} tp_drive_{name} tp_{name} 50",
                  f"N{name} in_{name} tp_{name} outp_{name} outn_{name} channel_{name}"]
    return "\n".join(lines)


def peak_lines(table, label):
    """Control lines that measure each range's peak above its baseline and append them to a table."""
    lines = []
    for name in RANGES.values():
        lines += [f"let diff_{name} = v(outp_{name}) - v(outn_{name})",
                  f"meas tran base_{name} AVG diff_{name} from=0.6u to=1u",
                  f"meas tran top_{name} MAX diff_{name} from=1u to=6u",
                  f"let peak_{name} = top_{name} - base_{name}"]
    return lines + [f'echo "{label} $&peak_low $&peak_high" >> {table}']


def sweep(parameters_by_corner, record, settings, cal_on=0):
    """A tran at each setting (its label and alter lines) at every corner; the peaks of both ranges, by corner."""
    control = ['echo "step peak_low peak_high" > peaks.txt']
    for label, alters in settings:
        control += [*alters, "tran 2n 6u 0 5n", *peak_lines("peaks.txt", label), "destroy all"]
    runs = {corner: run(corner, record, both_ranges(parameters, cal_on), control) for corner, parameters in parameters_by_corner.items()}
    tables = {}
    for corner, (process, folder) in runs.items():
        finish(process)
        rows = read_table(folder / "peaks.txt", ["step", "peak_low", "peak_high"])
        if len(rows) != len(settings):
            raise MeasureError(f"{record} at {corner} has {len(rows)} points, expected {len(settings)}")
        tables[corner] = np.array(rows)
    return tables


def detector_pulse(scale):
    return [f"alter @idet_{name}[pulse] = [ 0 {scale * FULL_SCALE[code] / 10e-9:.6g} 1u 1n 1n 9n 1 ]" for code, name in RANGES.items()]


def test_pulse(scale):
    return [f"alter @vtp_{name}[pwl] = [ 0 {scale * FULL_SCALE[code] / 1e-12:.6g} 1u {scale * FULL_SCALE[code] / 1e-12:.6g} 1.02u 0 ]"
            for code, name in RANGES.items()]


def linearity_figures(charges, peaks, full_scale):
    """Gain, and the nonlinearity up to full scale and up to twice it."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    inside = charges <= full_scale * (1 + 1e-9)
    return {"gain": np.polyfit(charges, peaks, 1)[0], "inl_full": inl_percent(charges[inside], peaks[inside]),
            "inl_double": inl_percent(charges, peaks)}


def linearity(parameters_by_corner, steps=80):
    """Peaks from zero to twice full scale in each range."""
    settings = [(str(step), detector_pulse(2 * step / steps)) for step in range(steps + 1)]
    tables = sweep(parameters_by_corner, "linearity", settings)
    results = {}
    for corner, table in tables.items():
        for code, name in RANGES.items():
            charges = 2 * FULL_SCALE[code] * table[:, 0] / steps
            results[corner, name] = linearity_figures(charges, table[:, 1 + code], FULL_SCALE[code])
    return results


def injected_capacitance(detector_peak, charge, steps, peaks):
    """Capacitance that the test pulse injects through, read against the detector's pulse: the slope of the
    detector charge that gives each peak against the test-pulse step."""
    steps = np.asarray(steps, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if detector_peak <= 0:
        raise MeasureError("the detector pulse gave no positive peak")
    if steps.size < 3 or np.any(peaks[steps > 0] <= 0):
        raise MeasureError("the test-pulse scan needs three steps and positive peaks")
    equivalent = charge * peaks / detector_peak
    slope = np.polyfit(steps, equivalent, 1)[0]
    return slope, inl_percent(steps, peaks)


def calibration(parameters_by_corner, steps=10):
    """Test-pulse steps from zero to full scale through the injection capacitor, against a full-scale detector pulse."""
    settings = [("-1", [*detector_pulse(1), *test_pulse(0)])]
    settings += [(str(step), [*detector_pulse(0), *test_pulse(step / steps)]) for step in range(steps + 1)]
    tables = sweep(parameters_by_corner, "calibration", settings, cal_on=1)
    results = {}
    for corner, table in tables.items():
        for code, name in RANGES.items():
            volts = FULL_SCALE[code] / 1e-12 * table[1:, 0] / steps
            results[corner, name] = injected_capacitance(table[0, 1 + code], FULL_SCALE[code], volts, table[1:, 1 + code])
    return results


def baseline_shift(time, diff, first, period):
    """Quiet baseline, the shift of the baseline just before the last pulse, and the last pulse's peak above the
    quiet baseline."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    quiet = time < first
    last = first + period * np.floor((time[-1] - first - 6e-6) / period)
    if quiet.sum() < 3 or last < first + period:
        raise MeasureError("a pulse train needs a quiet start and at least two pulses with 6 us after the last")
    baseline = diff[quiet].mean()
    before = np.interp(last, time, diff)
    after = (time >= last) & (time <= last + min(period, 6e-6))
    return before - baseline, diff[after].max() - baseline


def rate(parameters_by_corner, rates=RATES):
    """Trains of half-full-scale pulses at each rate, long enough for the feedback's discharge to settle."""
    results = {}
    for rate_hz in rates:
        period = 1 / rate_hz
        runs = {}
        for corner, parameters in parameters_by_corner.items():
            settle = 8 * max(parameters["rf_low"] * parameters["cf_low"], parameters["rf_high"] * parameters["cf_high"])
            end = 1e-6 + period * max(6, np.ceil(settle / period)) + 6e-6
            circuit = both_ranges(parameters)
            for code, name in RANGES.items():
                current = 0.5 * FULL_SCALE[code] / 10e-9
                circuit = circuit.replace(f"Idet_{name} in_{name} 0 PULSE(0 0 1u 1n 1n 9n 1)",
                                          f"Idet_{name} in_{name} 0 PULSE(0 {current:.6g} 1u 1n 1n 9n {period:.6g})")
            control = [f"tran 5n {end:.6g} 0 20n", "wrdata train.txt v(outp_low) v(outn_low) v(outp_high) v(outn_high)"]
            runs[corner] = run(corner, f"rate_{rate_hz:.0f}", circuit, control)
        for corner, (process, folder) in runs.items():
            finish(process)
            time, (outp_low, outn_low, outp_high, outn_high) = read_wrdata(folder / "train.txt", 4)
            for name, diff in (("low", outp_low - outn_low), ("high", outp_high - outn_high)):
                results[corner, name, rate_hz] = baseline_shift(time, diff, 1e-6, period)
    return results


def fitted():
    return {corner: read_parameters(FITS / corner / "model_parameters.txt") for corner in CORNERS}


def order(item):
    corner, name = item[0][:2]
    return CORNERS.index(corner), name != "low"


COMMAND = "`make {target}` (`python3 -m model.records {record} doc/model_{record}.md`), on the model fitted by the model bench at tt, slow and fast on the extracted core"


def write_linearity():
    results = linearity(fitted())
    print("# Linearity of the model\n")
    print(f"Made by {COMMAND.format(target='model-linearity', record='linearity')}. Each range runs 81 detector charges from zero "
          "to twice full scale (2.5 fC steps in the low range, 10 fC in the high range). The nonlinearity is the largest "
          "residual from the least-squares line, in percent of the line's output at the largest charge of the span. The "
          "model's equations are linear, so these figures come from the simulator's time steps and tolerances, not "
          "from the model. The transistor channel's own nonlinearity comes from the transfer bench at every corner, "
          "and its twice-full-scale run (make overrange) brings the shaper's stage 1 to the end of its swing, so the "
          "model's range beyond full scale is wider than the chip's.\n")
    print("| Corner | Range | Gain (mV/fC) | Nonlinearity to full scale (%) | Nonlinearity to twice full scale (%) |")
    print("|---|---|---|---|---|")
    for (corner, name), figures in sorted(results.items(), key=order):
        print(f"| {corner} | {name} | {figures['gain'] * 1e-12:.4f} | {figures['inl_full']:.2g} | {figures['inl_double']:.2g} |")


def write_calibration():
    results = calibration(fitted())
    print("# Calibration scan of the model\n")
    print(f"Made by {COMMAND.format(target='model-calibration', record='calibration')}. With `cal` high, `tp` steps down from 0 to "
          "100 mV (low range) or 400 mV (high range) in ten equal steps, and each peak is read as the detector charge that "
          "gives the same peak. The slope of that charge against the step is the injection capacitance that calibration "
          "must use, and the nonlinearity is that of the scan's peaks.\n")
    print("| Corner | Range | Charge per test-pulse volt (fC/mV) | Nonlinearity of the scan (%) |")
    print("|---|---|---|---|")
    for (corner, name), (capacitance, inl) in sorted(results.items(), key=order):
        print(f"| {corner} | {name} | {capacitance * 1e12:.4f} | {inl:.2g} |")


# the project's goal for the baseline at rate: under 5 mV of shift at 100 kHz
RATE_GOAL_HZ = 100e3
RATE_GOAL_V = 5e-3


def rate_goal(results):
    """One sentence on the goal, from the largest baseline shift at the goal's rate over corners and ranges."""
    shifts = {key[:2]: shift for key, (shift, _) in results.items() if key[2] == RATE_GOAL_HZ}
    if not shifts:
        raise MeasureError(f"the record has no run at {RATE_GOAL_HZ / 1e3:g} kHz")
    (corner, name), worst = max(shifts.items(), key=lambda item: abs(item[1]))
    verdict = "met" if abs(worst) < RATE_GOAL_V else "missed"
    return (f"The goal, a baseline shift under {RATE_GOAL_V * 1e3:g} mV at {RATE_GOAL_HZ / 1e3:g} kHz, is {verdict}: "
            f"the largest shift there is {worst * 1e3:.2f} mV ({name} range at {corner}).")


def write_rate():
    results = rate(fitted())
    print("# Pulse trains on the model\n")
    print(f"Made by {COMMAND.format(target='model-rate', record='rate')}. Pulses of half full scale (50 fC low range, 200 fC high "
          "range) arrive at a fixed rate for eight feedback time constants or six periods, whichever is longer. The baseline "
          "shift is the differential output just before the last pulse, against the quiet baseline. The last pulse's "
          "maximum is given above the quiet baseline and above its own shifted baseline.\n")
    print("| Corner | Range | Rate (kHz) | Baseline shift (mV) | Peak above quiet baseline (V) | Peak above own baseline (V) |")
    print("|---|---|---|---|---|---|")
    for corner in CORNERS:
        for name in RANGES.values():
            for rate_hz in RATES:
                shift, peak = results[corner, name, rate_hz]
                print(f"| {corner} | {name} | {rate_hz / 1e3:g} | {shift * 1e3:.2f} | {peak:.4f} | {peak - shift:.4f} |")
    print("\n" + rate_goal(results) + " These are the model's figures: its network cancels its own lumped feedback pole "
          "exactly, and the datasheet's section Rate says how the transistor channel's baseline differs.")


RECORDS = {"linearity": write_linearity, "calibration": write_calibration, "rate": write_rate}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in RECORDS:
        raise MeasureError(f"usage: python3 -m model.records {{{','.join(RECORDS)}}} PAGE")

    # the page is written only once the whole record has run, so a failed run leaves the last page in place
    page = io.StringIO()
    with contextlib.redirect_stdout(page):
        RECORDS[sys.argv[1]]()
    Path(sys.argv[2]).write_text(page.getvalue())


if __name__ == "__main__":
    main_guard(main)
