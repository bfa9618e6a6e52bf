"""Fails when any ngspice run of a signoff output folder needed help to find its operating point."""
import re
import sys
from pathlib import Path

from measure.common import MeasureError, main_guard

# What ngspice 45 prints when Newton iteration alone does not converge: dynamic, true or spice3 gmin stepping,
# source stepping, and the transient operating point (optran), each as started, completed or failed.
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op\b", re.I)
ANALYSIS = "Doing analysis at TEMP"


def run_folders(out):
    """Every run folder below a signoff sim or signoff run output folder; signoff writes cells.spice in each."""
    out = Path(out)
    if not out.is_dir():
        raise MeasureError(f"{out} is no folder")
    # signoff writes the table last, so a folder without it holds runs that may still be writing their logs
    if not (out / "spec/table.md").is_file():
        raise MeasureError(f"{out} has no spec/table.md, so its signoff run has not finished")
    folders = sorted(path.parent for path in out.rglob("cells.spice"))
    if not folders:
        raise MeasureError(f"{out} holds no run folder (none has a cells.spice)")
    return folders


def read_log(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name} can't be read: {error}") from None


def check_run(folder):
    """The fallback lines of one run folder's ngspice logs; fails where no ngspice log can be read.

    A deck bench leaves run.log. A command bench leaves command.log and one log for each deck it runs.
    """
    own_log = folder / ("run.log" if (folder / "run.sp").is_file() else "command.log")
    if not own_log.is_file():
        raise MeasureError(f"{own_log.name} is missing")
    texts = {path.name: read_log(path) for path in sorted(folder.glob("*.log"))}
    ngspice = [name for name, text in texts.items() if ANALYSIS in text]
    if not ngspice:
        raise MeasureError(f"no log in the folder shows an ngspice analysis ({', '.join(texts)})")
    found = []
    for name in ngspice:
        for number, line in enumerate(texts[name].splitlines(), start=1):
            if FALLBACK.search(line):
                found.append(f"{name}:{number}: {line.strip()}")
    return ngspice, found


def check(out):
    """One line a run folder, and the number of runs that failed the check."""
    out = Path(out)
    lines, failed = [], 0
    for folder in run_folders(out):
        name = folder.relative_to(out)
        try:
            logs, found = check_run(folder)
        except MeasureError as error:
            lines.append(f"{name}: FAIL, {error}")
            failed += 1
            continue
        if found:
            shown = " | ".join(found[:4]) + (f" | and {len(found) - 4} more" if len(found) > 4 else "")
            lines.append(f"{name}: FAIL, {len(found)} fallback lines: {shown}")
            failed += 1
        else:
            lines.append(f"{name}: Newton only ({', '.join(logs)})")
    return lines, failed


def main():
    if len(sys.argv) < 2:
        raise MeasureError("usage: python3 -m measure.convergence OUTPUT_FOLDER ...")
    failed = runs = 0
    for out in sys.argv[1:]:
        lines, count = check(out)
        print("\n".join(f"{out}/{line}" for line in lines))
        failed, runs = failed + count, runs + len(lines)
    if failed:
        raise MeasureError(f"{failed} of {runs} runs needed a fallback to find the operating point or have no readable log")
    print(f"all {runs} runs found their operating point by Newton iteration alone")


if __name__ == "__main__":
    main_guard(main)
