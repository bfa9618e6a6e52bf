import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.convergence import check, check_run, run_folders

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def deck_run(out, name, log_case):
    """A run folder as signoff leaves it for a deck bench, with one of the logs in tests/cases as run.log."""
    folder = out / "spec" / name / "tt"
    folder.mkdir(parents=True)
    (out / "spec/table.md").write_text("| Row |\n|---|\n")
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "run.sp").write_text("* deck\n")
    if log_case:
        shutil.copy(CASES / log_case, folder / "run.log")
    return folder


def test_plain_newton_passes(tmp_path):
    folder = deck_run(tmp_path, "power", "ngspice_newton.txt")
    assert check_run(folder) == (["run.log"], [])


@pytest.mark.parametrize("case, first", [
    ("ngspice_gmin.txt", "run.log:10: Note: Starting dynamic gmin stepping"),
    ("ngspice_source.txt", "run.log:10: Note: Starting source stepping"),
    ("ngspice_optran.txt", "run.log:12: Note: Starting dynamic gmin stepping"),
])
def test_each_fallback_is_caught_with_its_line(tmp_path, case, first):
    _, found = check_run(deck_run(tmp_path, "power", case))
    assert found[0] == first


def test_whole_cascade_down_to_the_transient_operating_point_is_listed(tmp_path):
    _, found = check_run(deck_run(tmp_path, "power", "ngspice_optran.txt"))
    assert [int(line.split(":")[1]) for line in found] == [12, 15, 16, 25, 26, 27, 28, 29]
    assert found[-1] == "run.log:29: Note: Transient op finished successfully"
    lines, _ = check(tmp_path)
    assert lines[0].startswith("spec/power/tt: FAIL, 8 fallback lines: run.log:12: Note: Starting dynamic")
    assert lines[0].endswith("| and 4 more")


def test_one_line_a_run_and_the_failures_counted(tmp_path):
    deck_run(tmp_path, "noise", "ngspice_newton.txt")
    deck_run(tmp_path, "power", "ngspice_gmin.txt")
    deck_run(tmp_path, "transfer", None)
    lines, failed = check(tmp_path)
    assert failed == 2
    assert [line.split(":")[0] for line in lines] == ["spec/noise/tt", "spec/power/tt", "spec/transfer/tt"]
    assert "Newton only" in lines[0]
    assert "FAIL, 2 fallback lines" in lines[1] and "Dynamic gmin stepping completed" in lines[1]
    assert "run.log is missing" in lines[2]


def test_command_bench_reads_the_logs_of_its_decks(tmp_path):
    folder = tmp_path / "spec/stability/tt"
    folder.mkdir(parents=True)
    (tmp_path / "spec/table.md").write_text("| Row |\n|---|\n")
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "command.log").write_text("pm_csa_low_deg = 116\n")
    shutil.copy(CASES / "ngspice_newton.txt", folder / "loop_low.log")
    shutil.copy(CASES / "ngspice_source.txt", folder / "loop_high.log")
    logs, found = check_run(folder)
    assert logs == ["loop_high.log", "loop_low.log"]
    assert [line.split(":")[0] for line in found] == ["loop_high.log", "loop_high.log"]


@pytest.mark.parametrize("content", [b"\xff\xfe\x00garbled", b"Note: No compatibility mode selected!\n"])
def test_unreadable_or_unfinished_log_fails(tmp_path, content):
    folder = deck_run(tmp_path, "power", None)
    (folder / "run.log").write_bytes(content)
    with pytest.raises(MeasureError):
        check_run(folder)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="not finished"):
        run_folders(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/table.md").write_text("| Row |\n|---|\n")
    with pytest.raises(MeasureError, match="no run folder"):
        run_folders(tmp_path)
    with pytest.raises(MeasureError, match="no folder"):
        run_folders(tmp_path / "absent")


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "measure.convergence", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_exits_non_zero_and_prints_every_run(tmp_path):
    deck_run(tmp_path, "noise", "ngspice_newton.txt")
    deck_run(tmp_path, "power", "ngspice_optran.txt")
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 2
    assert "1 of 2 runs" in result.stderr


def test_script_sums_up_a_clean_folder(tmp_path):
    deck_run(tmp_path, "noise", "ngspice_newton.txt")
    deck_run(tmp_path, "power", "ngspice_newton.txt")
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "all 2 runs found their operating point by Newton iteration alone"


# The wording comes from ngspice itself, so a new version that words it otherwise must fail here.
@pytest.mark.parametrize("options, optran, expected", [
    ("", "optran 1 1 1 10u 20m 0", None),
    (".options noopiter", "", "Note: Starting dynamic gmin stepping"),
    (".options noopiter gminsteps=10", "", "Note: Starting spice3 gmin stepping"),
    (".options noopiter gminsteps=0", "", "Note: Starting source stepping"),
    ("", "optran 0 0 0 10u 20m 0", "Note: Transient op started"),
])
def test_installed_ngspice_words_its_fallbacks_as_expected(tmp_path, options, optran, expected):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = deck_run(tmp_path, "op", None)
    circuit = (CASES / "op_fallback.sp").read_text()
    (folder / "run.sp").write_text(f"{circuit}{options}\n.control\nset num_threads=1\n{optran}\nop\n.endc\n.end\n")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=60,
                       check=True)
    _, found = check_run(folder)
    assert [line.split(": ", 1)[1] for line in found[:1]] == ([expected] if expected else [])
