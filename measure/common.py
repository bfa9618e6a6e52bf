"""Shared helpers for the measurement scripts."""
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement that cannot be made: missing, short or garbled input."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def read_table(path, columns):
    """Rows of whitespace-separated numbers after a header line naming the columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(columns):
        raise MeasureError(f"{path} does not start with the header {' '.join(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: expected {len(columns)} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    return rows


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a script's main and turn a MeasureError into a clear message and exit 1."""
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
