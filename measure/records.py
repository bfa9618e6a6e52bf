"""ENC against detector capacitance and recovery after 10 times full scale, from tb/records.toml."""
import argparse
import csv
import io
import math
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.common import MeasureError, main_guard, print_figure, read_table, run_folder
from measure.rawfile import read_raw

CORNERS = ("tt", "slow", "fast")
RANGES = {0: "low", 1: "high"}
DETECTORS_PF = (0, 50, 100, 150, 200, 250, 300)
ENC_COLUMNS = ("range", "cdet_pf", "volts_per_electron", "noise_v")

# pulse and baseline window of tb/records/recovery.sp
PULSE_START = 1e-6
BASELINE_FROM = 0.6e-6
BAND = 10e-3
# a recovery in the last quarter of the run is too close to the end to show that it holds
SETTLED_SHARE = 0.25


def read_enc(path):
    """ENC in electrons by range and detector capacitance, from a run's enc_sweep.txt."""
    encs = {}
    for code, cdet, gain, noise in read_table(path, ENC_COLUMNS):
        key = (int(code), int(cdet))
        if key[0] not in RANGES or key[1] not in DETECTORS_PF or (code, cdet) != key:
            raise MeasureError(f"{path}: no range {code:g} and {cdet:g} pF in this sweep")
        if key in encs:
            raise MeasureError(f"{path}: range {RANGES[key[0]]} at {key[1]} pF appears twice")
        if not gain > 0:
            raise MeasureError(f"{path}: the {RANGES[key[0]]}-range pulse at {key[1]} pF has the wrong sign or no gain")
        if not noise > 0:
            raise MeasureError(f"{path}: the {RANGES[key[0]]}-range noise at {key[1]} pF is not positive")
        encs[key] = noise / gain
    missing = [f"{RANGES[code]} at {cdet} pF" for code in RANGES for cdet in DETECTORS_PF if (code, cdet) not in encs]
    if missing:
        raise MeasureError(f"{path} has no row for {', '.join(missing)}; did the sweep finish?")
    return encs


def enc_slope(encs, code):
    """Electrons per pF between the two largest detectors of one range."""
    low, high = DETECTORS_PF[-2:]
    return (encs[(code, high)] - encs[(code, low)]) / (high - low)


@dataclass
class Recovery:
    baseline: float
    peak: float
    undershoot: float
    undershoot_at: float
    end: float
    residual: float
    time: float | None


def window_mean(time, values, start, stop):
    """Mean over a window, interpolated because the solver may step across it in one or two points."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    grid = np.linspace(start, stop, 101)
    return float(np.interp(grid, time, values).mean())


def recovery(time, diff, start=PULSE_START, band=BAND):
    """Baseline, peak, deepest undershoot and the time from the pulse until the output stays inside the band.

    The time is None where the output is still outside the band in the last quarter of the run.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.size != diff.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time does not rise")
    if not np.all(np.isfinite(diff)):
        raise MeasureError("the waveform holds a value that is not a number")
    if time[-1] <= start:
        raise MeasureError("the run ends before the pulse")
    baseline = window_mean(time, diff, BASELINE_FROM, start)

    after = time >= start
    seconds = time[after]
    excursion = diff[after] - baseline
    peak, undershoot = float(excursion.max()), float(excursion.min())
    if peak < -undershoot:
        raise MeasureError(f"the output moves {undershoot:.3g} V against {peak:.3g} V with the pulse: wrong polarity")
    if peak < band:
        raise MeasureError("the pulse never leaves the band around the baseline")
    deepest = float(seconds[excursion.argmin()] - start)
    record = Recovery(baseline, peak, undershoot, deepest, float(time[-1]), float(excursion[-1]), None)

    last = np.flatnonzero(np.abs(excursion) > band)[-1]
    if last == excursion.size - 1:
        return record

    # where the last excursion crosses into the band, between two points
    level = math.copysign(band, excursion[last])
    fraction = (level - excursion[last]) / (excursion[last + 1] - excursion[last])
    crossing = seconds[last] + fraction * (seconds[last + 1] - seconds[last])
    if crossing <= time[-1] - SETTLED_SHARE * (time[-1] - start):
        record.time = float(crossing - start)
    return record


def read_recovery(folder, code):
    names, values = read_raw(Path(folder) / f"recovery_{code}.raw")
    if names != ["time", "diff"]:
        raise MeasureError(f"recovery_{code}.raw should hold time and diff, not {', '.join(names)}")
    return recovery(values[:, 0], values[:, 1])


def corner_folders(folder, bench):
    """Each corner's run folder of a bench, every one on the extracted core."""
    folders = {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / bench / corner
        cells = path / "cells.spice"
        if not cells.is_file():
            raise MeasureError(f"{cells} is missing; did the {bench} run at {corner} finish?")
        if not re.search(r"^\* csa, extracted", cells.read_text(), re.M):
            raise MeasureError(f"{cells} has no extracted csa; these records are made on the drawn core")
        folders[corner] = path
    return folders


def paragraph(text):
    return textwrap.fill(text, 110, break_on_hyphens=False, break_long_words=False)


def command(folder, bench):
    return f"signoff sim tb/records.toml {bench} --corner {','.join(CORNERS)} --out {folder}"


def enc_tables(folder):
    """The markdown page and the csv of the ENC sweep."""
    encs = {corner: read_enc(path / "enc_sweep.txt") for corner, path in corner_folders(folder, "enc_sweep").items()}
    run = command(folder, "enc_sweep")

    lines = ["# ENC against detector capacitance", "",
             paragraph("The series noise of the charge amplifier's input device acts through the whole capacitance on "
                       "the input node, so the ENC grows with the detector capacitance. In the high "
                       "range the gain is four times lower, so the noise of the shaper and the buffer, referred back "
                       "to the input, is four times larger in electrons and does not depend on the detector. It sets "
                       "most of the high range's ENC at 0 pF, and because it adds in quadrature the high range rises "
                       "more slowly with the detector."), "",
             paragraph("The table gives the ENC in electrons rms. It is the output noise of `.noise` on the whole "
                       "channel from 10 Hz to 1 GHz, divided by the gain per electron of a 50 fC pulse at the same "
                       "detector capacitance, as the `noise` bench does at 150 pF. Each corner keeps its own "
                       "peaking time."), "",
             "| Cdet (pF) | " + " | ".join(f"{RANGES[code]}, {corner}" for code in RANGES for corner in CORNERS) + " |",
             "|---" * (1 + len(RANGES) * len(CORNERS)) + "|"]
    for cdet in DETECTORS_PF:
        cells = [f"{encs[corner][(code, cdet)]:.0f}" for code in RANGES for corner in CORNERS]
        lines.append(f"| {cdet} | " + " | ".join(cells) + " |")
    slopes = [f"{enc_slope(encs[corner], code):.2f}" for code in RANGES for corner in CORNERS]
    lines.append("| slope from 250 to 300 pF (e/pF) | " + " | ".join(slopes) + " |")
    lines += ["", f"The figures come from the extracted core and were made by `make enc-sweep`, which runs `{run}`.",
              "Only the three sign-off corners were run, without mismatch.", ""]

    stream = io.StringIO()
    stream.write(f"# written by measure/records.py from make enc-sweep ({run}), extracted core\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["corner", "cdet_pf", "enc_low_e", "enc_high_e"])
    for corner in CORNERS:
        for cdet in DETECTORS_PF:
            writer.writerow([corner, cdet] + [f"{encs[corner][(code, cdet)]:.1f}" for code in RANGES])
    return "\n".join(lines), stream.getvalue()


# the project's goal for the recovery after 10 times full scale
RECOVERY_GOAL_US = 30


def recovery_table(folder):
    """The markdown page of the recovery record."""
    records = {(corner, code): read_recovery(path, code)
               for corner, path in corner_folders(folder, "recovery").items() for code in RANGES}
    run = command(folder, "recovery")
    charges = {0: "1 pC", 1: "4 pC"}

    ends = sorted({f"{record.end * 1e3:g} ms" for record in records.values()})
    lines = ["# Recovery after 10 times full scale", "",
             paragraph("A charge of 10 times full scale clips the shaper and the buffer. The shaper's pole-zero "
                       "network, built of copies of the charge amplifier's feedback branches, cancels the "
                       "amplifier's slow decay, so that no long undershoot follows the clipping. The goal is an "
                       f"output back within 10 mV of its baseline at most {RECOVERY_GOAL_US:g} us after the pulse, "
                       "in both ranges at every corner."), "",
             paragraph("The record puts a 10 ns current pulse of 1 pC into the low range and 4 pC into the high "
                       "range and follows the differential output (outp - outn) to the end of a run of "
                       f"{' or '.join(ends)}. The baseline is its mean over the 0.4 us before the pulse. The recovery "
                       "time runs from the start of the pulse until the output comes back within 10 mV of the "
                       "baseline and stays there to the end of the run. The peak and the undershoot are given from "
                       "the baseline."), "",
             "| Range | Charge | Corner | Peak (V) | Deepest undershoot (mV) | Undershoot at (us) | Recovery (us) "
             "| At the end (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    unsettled = []
    for code in RANGES:
        for corner in CORNERS:
            record = records[(corner, code)]
            if record.time is None:
                settled = f"not settled by {record.end * 1e3:g} ms"
                unsettled.append(f"{RANGES[code]} range at {corner}")
            else:
                settled = f"{record.time * 1e6:.0f}"
            # an undershoot that rounds to zero has no time worth giving
            if record.undershoot <= -0.05e-3:
                depth, at = f"{record.undershoot * 1e3:.1f}", f"{record.undershoot_at * 1e6:.0f}"
            else:
                depth, at = "0.0", "none"
            lines.append(f"| {RANGES[code]} | {charges[code]} | {corner} | {record.peak:.3f} | "
                         f"{depth} | {at} | {settled} | "
                         f"{record.residual * 1e3:.2f} |")
    lines.append("")
    if unsettled:
        lines += [paragraph(f"The output had not settled within 10 mV by the end of the run in the "
                            f"{', '.join(unsettled)}. A recovery in the last quarter of the run counts as not "
                            "settled, because the run is too short to show that it holds."), ""]
    else:
        worst = max(abs(record.residual) for record in records.values())
        lines += [paragraph("Every output came back into the band before the last quarter of its run, and at the "
                            f"end every one is within {worst * 1e3:.2f} mV of its baseline."), ""]
    late = [f"{RANGES[code]} range at {corner} ({'not settled' if record.time is None else f'{record.time * 1e6:.0f} us'})"
            for (corner, code), record in sorted(records.items(), key=lambda item: (item[0][1], CORNERS.index(item[0][0])))
            if record.time is None or record.time * 1e6 > RECOVERY_GOAL_US]
    lines += [paragraph(f"The {RECOVERY_GOAL_US:g} us goal is missed in the {', '.join(late)}." if late else
                        f"The {RECOVERY_GOAL_US:g} us goal is met in both ranges at every corner."), ""]
    lines += [f"The figures come from the extracted core and were made by `make recovery`, which runs `{run}`.",
              "Only the three sign-off corners were run, without mismatch.", ""]
    return "\n".join(lines)


def enc_run():
    encs = read_enc(run_folder() / "enc_sweep.txt")
    for code, name in RANGES.items():
        print_figure(f"enc_slope_{name}_e_per_pf", enc_slope(encs, code))


def recovery_run():
    folder = run_folder()
    for code, name in RANGES.items():
        record = read_recovery(folder, code)
        print_figure(f"recovery_peak_{name}_v", record.peak)
        print_figure(f"recovery_undershoot_{name}_mv", record.undershoot * 1e3)
        print_figure(f"recovery_residual_{name}_mv", record.residual * 1e3)
        print_figure(f"recovered_{name}", 0 if record.time is None else 1)
        if record.time is not None:
            print_figure(f"recovery_{name}_us", record.time * 1e6)


def write_page(text, path):
    if path:
        Path(path).write_text(text)
    else:
        print(text, end="")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.records")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("enc-run")
    commands.add_parser("recovery-run")
    enc = commands.add_parser("enc")
    enc.add_argument("folder")
    enc.add_argument("--csv", required=True)
    enc.add_argument("--page")
    recovery_page = commands.add_parser("recovery")
    recovery_page.add_argument("folder")
    recovery_page.add_argument("--page")
    arguments = parser.parse_args()

    if arguments.command == "enc-run":
        enc_run()
    elif arguments.command == "recovery-run":
        recovery_run()
    elif arguments.command == "enc":
        # both files are written once every corner has been read, so a failed run leaves the old ones
        page, table = enc_tables(arguments.folder)
        Path(arguments.csv).write_text(table)
        write_page(page, arguments.page)
    else:
        write_page(recovery_table(arguments.folder), arguments.page)


if __name__ == "__main__":
    main_guard(main)
