"""One results table from the tables that 'signoff sim' leaves for each bench."""
import sys
from pathlib import Path

from measure.common import MeasureError, main_guard


def merge(paths):
    header = None
    rows = []
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasureError(f"{path} is missing; did 'signoff sim' run?")
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 3:
            raise MeasureError(f"{path} has no result rows")
        header = header or lines[:2]
        rows += lines[2:]
    return "\n".join(header + rows)


def main():
    print(merge(sys.argv[1:]))


if __name__ == "__main__":
    main_guard(main)
