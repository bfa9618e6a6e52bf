import math
import sys

import numpy as np
import pytest

from measure.common import MeasureError
from measure.records import (CORNERS, DETECTORS_PF, corner_folders, enc_slope, enc_tables, main, read_enc, read_recovery,
                             recovery, recovery_table)

BASELINE = 0.03
TAU = 200e-6
TAIL_START = 10e-6
# the -70 mV tail enters the 10 mV band tau ln 7 after it starts, and the pulse is at 1 us
RECOVERY = TAIL_START + TAU * math.log(7) - 1e-6
OFFSETS = {"tt": 0.0, "slow": 10.0, "fast": 20.0}
EXTRACTED = "* The cells of bench x\n* csa, extracted by Magic\n.subckt csa in out\n.ends csa\n"


def waveform(tail=-0.07, tau=TAU, peak=1.5, end=2e-3):
    time = np.linspace(0, end, int(round(end / 1e-7)) + 1)
    pulse = peak * np.exp(-(((time - 3e-6) / 0.5e-6) ** 2))
    settling = np.where(time >= TAIL_START - 1e-12, tail * np.exp(-(time - TAIL_START) / tau), 0.0)
    return time, BASELINE + pulse + settling


def flat(text):
    """The text with its line breaks and runs of spaces as single spaces, as a paragraph reads."""
    return " ".join(text.split())


def write_raw(path, time, diff, names=("time", "diff")):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines += [f"{index}\t{t:.17g}\n\t{d:.17g}" for index, (t, d) in enumerate(zip(time, diff))]
    path.write_text("\n".join(lines) + "\n")


def enc_text(offset=0.0, rows=None):
    lines = ["range cdet_pf volts_per_electron noise_v"]
    for code, gain, floor, slope in ((0, 1.6e-6, 300.0, 4.5), (1, 0.4e-6, 700.0, 6.0)):
        for cdet in DETECTORS_PF:
            lines.append(f"{code} {cdet} {gain:.6g} {gain * (math.hypot(floor, slope * cdet) + offset):.9g}")
    if rows is not None:
        lines = rows(lines)
    return "\n".join(lines) + "\n"


def run_folders(root, bench, cells=EXTRACTED, skip=()):
    folders = {}
    for corner in CORNERS:
        if corner in skip:
            continue
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        folders[corner] = folder
    return folders


# recovery

def test_recovery_of_a_known_undershoot():
    record = recovery(*waveform())
    assert record.baseline == pytest.approx(BASELINE, abs=1e-6)
    assert record.peak == pytest.approx(1.5, rel=1e-6)
    assert record.undershoot == pytest.approx(-0.07, rel=1e-6)
    assert record.undershoot_at == pytest.approx(TAIL_START - 1e-6, abs=1e-9)
    assert record.time == pytest.approx(RECOVERY, rel=1e-3)
    assert record.residual == pytest.approx(-0.07 * math.exp(-(2e-3 - TAIL_START) / TAU), abs=1e-7)


def test_an_overshoot_recovers_at_the_same_time():
    record = recovery(*waveform(tail=0.07))
    assert record.undershoot == pytest.approx(0.0, abs=1e-6)
    assert record.time == pytest.approx(RECOVERY, rel=1e-3)


@pytest.mark.parametrize("tail, expected", [(-0.02, TAU * math.log(2)), (-0.04, TAU * math.log(4))])
def test_a_deeper_undershoot_takes_longer(tail, expected):
    assert recovery(*waveform(tail=tail)).time == pytest.approx(TAIL_START + expected - 1e-6, rel=1e-3)


def test_a_tail_outside_the_band_at_the_end_is_not_recovered():
    record = recovery(*waveform(tau=2e-3))
    assert record.time is None
    assert record.residual == pytest.approx(-0.07 * math.exp(-(2e-3 - TAIL_START) / 2e-3), rel=1e-3)


def test_a_recovery_in_the_last_quarter_is_not_settled():
    # enters the band at 1.7 ms of a 2 ms run
    assert recovery(*waveform(tau=1.69e-3 / math.log(7))).time is None
    assert recovery(*waveform(tau=1.4e-3 / math.log(7))).time == pytest.approx(1.409e-3, rel=1e-3)


def test_the_baseline_is_the_level_before_the_pulse():
    time, diff = waveform()
    shifted = recovery(time, diff + 0.05)
    assert shifted.baseline == pytest.approx(BASELINE + 0.05, abs=1e-6)
    assert shifted.time == pytest.approx(RECOVERY, rel=1e-3)


def test_a_negative_pulse_fails():
    time, diff = waveform()
    with pytest.raises(MeasureError, match="wrong polarity"):
        recovery(time, 2 * BASELINE - diff)


def test_a_flat_output_fails():
    time, _ = waveform()
    with pytest.raises(MeasureError, match="never leaves"):
        recovery(time, np.full_like(time, BASELINE))


def test_a_run_that_ends_before_the_pulse_fails():
    time, diff = waveform(end=0.9e-6)
    with pytest.raises(MeasureError, match="does not cover|ends before"):
        recovery(time, diff)


def test_a_nan_in_the_waveform_fails():
    time, diff = waveform()
    diff[5000] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        recovery(time, diff)


def test_a_raw_file_with_other_vectors_fails(tmp_path):
    time, diff = waveform(end=20e-6)
    write_raw(tmp_path / "recovery_0.raw", time, diff, names=("time", "outp"))
    with pytest.raises(MeasureError, match="time and diff"):
        read_recovery(tmp_path, 0)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_recovery(tmp_path, 1)


def test_recovery_table_names_an_unsettled_run(tmp_path):
    for corner, folder in run_folders(tmp_path, "recovery").items():
        write_raw(folder / "recovery_0.raw", *waveform())
        write_raw(folder / "recovery_1.raw", *waveform(tau=2e-3 if corner == "slow" else TAU, peak=1.2))
    text = recovery_table(tmp_path)
    assert "| low | 1 pC | tt | 1.500 | -70.0 | 9 | 398 | -0.00 |" in text
    assert "| high | 4 pC | slow | 1.200 | -70.0 | 9 | not settled by 2 ms | -25.88 |" in text
    assert "| high | 4 pC | fast | 1.200 | -70.0 | 9 | 398 |" in text
    assert "in the high range at slow." in text
    assert "extracted core" in text and "signoff sim tb/records.toml recovery" in text
    assert ("30 us goal is missed in the low range at tt (398 us), low range at slow (398 us), low range at fast "
            "(398 us), high range at tt (398 us), high range at slow (not settled), high range at fast (398 us).") in flat(text)


@pytest.mark.parametrize("quick", ["low", "high"])
def test_recovery_goal_names_only_the_slow_range(tmp_path, quick):
    # a -20 mV tail with 5 us enters the 10 mV band 5 us ln 2 after it starts: 12.5 us after the pulse
    fast, slow = dict(tail=-0.02, tau=5e-6), dict(tail=-0.07, tau=TAU)
    for folder in run_folders(tmp_path, "recovery").values():
        write_raw(folder / "recovery_0.raw", *waveform(**(fast if quick == "low" else slow)))
        write_raw(folder / "recovery_1.raw", *waveform(**(slow if quick == "low" else fast)))
    text = recovery_table(tmp_path)
    other = "high" if quick == "low" else "low"
    assert (f"30 us goal is missed in the {other} range at tt (398 us), {other} range at slow (398 us), "
            f"{other} range at fast (398 us).") in flat(text)
    assert f"| {quick} | {'1 pC' if quick == 'low' else '4 pC'} | tt | 1.500 | -20.0 | 9 | 12 |" in text


def test_recovery_goal_met_everywhere(tmp_path):
    for folder in run_folders(tmp_path, "recovery").values():
        for code in (0, 1):
            write_raw(folder / f"recovery_{code}.raw", *waveform(tail=-0.02, tau=5e-6))
    assert "The 30 us goal is met in both ranges at every corner." in flat(recovery_table(tmp_path))


def test_no_undershoot_has_no_time(tmp_path):
    for folder in run_folders(tmp_path, "recovery").values():
        for code in (0, 1):
            write_raw(folder / f"recovery_{code}.raw", *waveform(tail=0.0))
    assert "| low | 1 pC | tt | 1.500 | 0.0 | none |" in recovery_table(tmp_path)


# ENC

def test_enc_is_noise_over_gain(tmp_path):
    (tmp_path / "enc_sweep.txt").write_text(enc_text())
    encs = read_enc(tmp_path / "enc_sweep.txt")
    assert encs[(0, 0)] == pytest.approx(300)
    assert encs[(0, 300)] == pytest.approx(math.hypot(300, 1350))
    assert encs[(1, 0)] == pytest.approx(700)
    assert encs[(1, 300)] == pytest.approx(math.hypot(700, 1800))
    assert enc_slope(encs, 0) == pytest.approx((math.hypot(300, 1350) - math.hypot(300, 1125)) / 50, rel=1e-6)
    assert enc_slope(encs, 1) == pytest.approx((math.hypot(700, 1800) - math.hypot(700, 1500)) / 50, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "no row for high at 300 pF"),
    (lambda lines: lines + [lines[3]], "appears twice"),
    (lambda lines: lines[:2] + ["0 50 -1.6e-06 1e-3"] + lines[3:], "wrong sign"),
    (lambda lines: lines[:2] + ["0 50 1.6e-06 0"] + lines[3:], "not positive"),
    (lambda lines: lines[:2] + ["0 75 1.6e-06 1e-3"] + lines[3:], "no range 0 and 75 pF"),
    (lambda lines: lines[:2] + ["0 50 1.6e-06 "] + lines[3:], "expected 4 fields"),
    (lambda lines: lines[:2] + ["0 50 1.6e-06 nonsense"] + lines[3:], "not a number"),
    (lambda lines: ["range cdet noise"] + lines[1:], "header"),
])
def test_a_broken_enc_table_fails(tmp_path, change, message):
    (tmp_path / "enc_sweep.txt").write_text(enc_text(rows=change))
    with pytest.raises(MeasureError, match=message):
        read_enc(tmp_path / "enc_sweep.txt")


def test_enc_tables_keep_ranges_and_corners_apart(tmp_path):
    for corner, folder in run_folders(tmp_path, "enc_sweep").items():
        (folder / "enc_sweep.txt").write_text(enc_text(OFFSETS[corner]))
    page, table = enc_tables(tmp_path)
    assert "| Cdet (pF) | low, tt | low, slow | low, fast | high, tt | high, slow | high, fast |" in page
    assert "| 0 | 300 | 310 | 320 | 700 | 710 | 720 |" in page
    assert "| 300 | 1383 | 1393 | 1403 | 1931 | 1941 | 1951 |" in page
    assert "| slope from 250 to 300 pF (e/pF) | 4.37 | 4.37 | 4.37 | 5.52 | 5.52 | 5.52 |" in page
    assert "extracted core" in page and "signoff sim tb/records.toml enc_sweep" in page
    lines = table.splitlines()
    assert lines[0].startswith("# written by measure/records.py") and "extracted core" in lines[0]
    assert lines[1] == "corner,cdet_pf,enc_low_e,enc_high_e"
    assert "slow,300,1392.9,1941.3" in lines
    assert len(lines) == 2 + len(CORNERS) * len(DETECTORS_PF)


def test_a_missing_corner_fails(tmp_path):
    run_folders(tmp_path, "enc_sweep", skip=("fast",))
    with pytest.raises(MeasureError, match="fast"):
        corner_folders(tmp_path, "enc_sweep")


def test_a_schematic_run_fails(tmp_path):
    run_folders(tmp_path, "recovery", cells="* The cells of bench x\n.subckt csa_amp in out\n.ends\n")
    with pytest.raises(MeasureError, match="no extracted csa"):
        corner_folders(tmp_path, "recovery")


# command line

def test_enc_post_prints_the_fit(tmp_path, monkeypatch, capsys):
    (tmp_path / "enc_sweep.txt").write_text(enc_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["records", "enc-run"])
    main()
    out = capsys.readouterr().out
    assert "enc_slope_low_e_per_pf = 4.37237\n" in out
    assert "enc_slope_high_e_per_pf = 5.52053\n" in out


def test_recovery_post_prints_an_unsettled_range(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "recovery_0.raw", *waveform())
    write_raw(tmp_path / "recovery_1.raw", *waveform(tau=2e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["records", "recovery-run"])
    main()
    out = capsys.readouterr().out
    assert "recovered_low = 1\n" in out and "recovery_low_us = 398.1" in out
    assert "recovered_high = 0\n" in out and "recovery_high_us" not in out
    assert "recovery_undershoot_low_mv = -70\n" in out


def test_a_failed_writer_leaves_the_doc_files(tmp_path, monkeypatch):
    for corner, folder in run_folders(tmp_path, "enc_sweep").items():
        (folder / "enc_sweep.txt").write_text(enc_text(rows=(lambda lines: lines[:-1]) if corner == "fast" else None))
    page, table = tmp_path / "enc_sweep.md", tmp_path / "enc_sweep.csv"
    page.write_text("old page")
    table.write_text("old table")
    monkeypatch.setattr(sys, "argv", ["records", "enc", str(tmp_path), "--csv", str(table), "--page", str(page)])
    with pytest.raises(MeasureError, match="no row for high at 300 pF"):
        main()
    assert page.read_text() == "old page" and table.read_text() == "old table"
