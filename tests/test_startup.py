import numpy as np
import pytest

from measure.common import MeasureError
from measure.startup import main, settle_time


def exponential(tau, step=0.5, length=25e-3, points=5001):
    time = np.linspace(0, length, points)
    return time, step * np.exp(-time / tau)


def test_exponential_settles_at_known_time():
    # 0.5 V decaying with 2 ms enters the 10 mV band at 2 ms * ln(50)
    time, baseline = exponential(2e-3)
    assert settle_time(time, baseline) == pytest.approx(2e-3 * np.log(50), abs=2 * (time[1] - time[0]))


def test_negative_start_settles_the_same():
    time, baseline = exponential(2e-3)
    assert settle_time(time, -baseline) == pytest.approx(2e-3 * np.log(50), abs=2 * (time[1] - time[0]))


def test_late_glitch_counts():
    time, baseline = exponential(1e-3)
    baseline[(time > 15e-3) & (time < 15.1e-3)] += 0.05
    assert settle_time(time, baseline) == pytest.approx(15.1e-3, abs=1e-5)


def test_baseline_still_moving_gives_run_length():
    time = np.linspace(0, 25e-3, 2501)
    assert settle_time(time, time * 10) == pytest.approx(25e-3)


def test_already_settled_is_start():
    time = np.linspace(0, 25e-3, 2501)
    assert settle_time(time, np.full_like(time, 3e-3)) == 0


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        settle_time([0, 1, 2], [0, 1])
    with pytest.raises(MeasureError):
        settle_time(np.zeros(20), np.zeros(20))


def test_main_reads_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, baseline = exponential(2e-3)
    np.savetxt(tmp_path / "startup_baseline.txt", np.column_stack([time, baseline]), header="time diff", comments="")
    main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_ms"]) == pytest.approx(2 * np.log(50), abs=0.02)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        main()


def test_one_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup_baseline.txt").write_text("time\n" + "\n".join(str(k) for k in range(20)))
    with pytest.raises(MeasureError, match="columns"):
        main()
