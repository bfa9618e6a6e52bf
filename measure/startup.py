"""Settling time of the differential baseline after the supply ramp, from tb/startup.sp."""
import numpy as np

from measure.common import MeasureError, main_guard, print_figure, run_folder

BAND_V = 0.010
STEADY_V = 0.002
STEADY_S = 2e-3


def settle_time(time, baseline, band=BAND_V):
    """Time after which the baseline stays within band of its final value.

    The final value is the mean of the last 2 ms. A baseline still moving there has no final
    value, so the run's length comes back, which no limit under it accepts.
    """
    time = np.asarray(time, dtype=float)
    baseline = np.asarray(baseline, dtype=float)
    if time.size < 10 or time.size != baseline.size:
        raise MeasureError("the startup waveform is too short or its columns differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the startup waveform's time does not rise")
    tail = time >= time[-1] - STEADY_S
    if np.ptp(baseline[tail]) > STEADY_V:
        return time[-1]
    final = baseline[tail].mean()
    outside = np.nonzero(np.abs(baseline - final) > band)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last + 1 >= time.size:
        return time[-1]
    return time[last + 1]


def read_waveform(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected time and baseline")
    return data[:, 0], data[:, 1]


def main():
    time, baseline = read_waveform(run_folder() / "startup_baseline.txt")
    print_figure("settle_ms", 1e3 * settle_time(time, baseline))
    print_figure("final_baseline_mv", 1e3 * baseline[time >= time[-1] - STEADY_S].mean())


if __name__ == "__main__":
    main_guard(main)
