import pytest

from measure.common import MeasureError
from measure.transfer import inl_percent, main


def test_known_bow():
    # the line through (0, 0.01) with slope 1 leaves 0.02 at the middle point, 1% of the 2.0 full scale
    assert inl_percent([0, 1, 2], [0, 1.03, 2]) == pytest.approx(1.0, abs=1e-9)


def test_straight_line_is_zero():
    charges = [12.5 * k for k in range(1, 9)]
    assert inl_percent(charges, [0.01 * q + 0.002 for q in charges]) == pytest.approx(0, abs=1e-9)


def test_scale_of_output_does_not_matter():
    assert inl_percent([0, 1, 2], [0, 2.06, 4]) == pytest.approx(1.0, abs=1e-9)


def test_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        inl_percent([1, 2, 3], [-0.1, -0.2, -0.3])


def test_too_few_points_fail():
    with pytest.raises(MeasureError):
        inl_percent([1, 2], [0.1, 0.2])


def write(folder, text):
    (folder / "transfer_peaks.txt").write_text(text)


def test_main_prints_both_ranges(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "range charge_fc peak_v\n0 0 0\n0 50 0.515\n0 100 1.0\n1 0 0\n1 200 0.5\n1 400 1.0\n")
    main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["inl_low_pct"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figures["inl_high_pct"]) == pytest.approx(0, abs=1e-9)


def test_missing_range_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "range charge_fc peak_v\n0 0 0\n0 50 0.5\n0 100 1.0\n")
    with pytest.raises(MeasureError, match="high-range"):
        main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "range charge_fc peak_v\n0 12.5 nan?\n")
    with pytest.raises(MeasureError, match="not a number"):
        main()


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        main()


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        main()


def test_worst_deviation_either_sign():
    # +0.04 at 1 fC and -0.02 at 2 fC leave residuals of 0.032 and -0.022 against a fitted full scale of 2.982
    assert inl_percent([0, 1, 2, 3], [0, 1.04, 1.98, 3]) == pytest.approx(100 * 0.032 / 2.982, rel=1e-9)
    # the same deviations the other way round: -0.022 and 0.032 against 3.018
    assert inl_percent([0, 1, 2, 3], [0, 0.98, 2.04, 3]) == pytest.approx(100 * 0.032 / 3.018, rel=1e-9)
