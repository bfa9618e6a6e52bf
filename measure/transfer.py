"""Integral nonlinearity of each range from the peaks that tb/transfer.sp writes."""
import numpy as np

from measure.common import MeasureError, main_guard, print_figure, read_table, run_folder

RANGES = {0: "low", 1: "high"}


def inl_percent(charges, peaks):
    """Largest deviation from the least-squares line, in percent of the fitted full-scale output."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.size < 3 or charges.size != peaks.size:
        raise MeasureError(f"a nonlinearity fit needs at least three charge and peak pairs, got {charges.size}")
    if np.any(peaks[charges > 0] <= 0):
        raise MeasureError("a peak is negative or zero, so the output has the wrong sign")
    slope, offset = np.polyfit(charges, peaks, 1)
    full_scale = slope * charges.max()
    if full_scale <= 0:
        raise MeasureError("the fitted gain is not positive")
    residual = peaks - (slope * charges + offset)
    return 100 * np.max(np.abs(residual)) / full_scale


def main():
    rows = read_table(run_folder() / "transfer_peaks.txt", ["range", "charge_fc", "peak_v"])
    for code, name in RANGES.items():
        charges = [row[1] for row in rows if row[0] == code]
        peaks = [row[2] for row in rows if row[0] == code]
        if not charges:
            raise MeasureError(f"transfer_peaks.txt has no {name}-range rows")
        print_figure(f"inl_{name}_pct", inl_percent(charges, peaks))


if __name__ == "__main__":
    main_guard(main)
