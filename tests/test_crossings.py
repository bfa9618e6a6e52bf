import pytest

from measure.common import MeasureError
from measure.crossings import EXTRA, read_figure, read_values, table

CORNERS = ("cold", "hot")
ROWS = [{"name": "gain_ratio", "about": "Gain ratio", "min": 3.92, "max": 4.08},
        {"name": "power", "about": "Power", "max": 14, "unit": "mW", "corners": ["tt"]}]
VALUES = """row,where,value,unit,netlist
gain_ratio,cold,4.01,,schematic
gain_ratio,hot sample 1,3.95,,schematic
gain_ratio,hot sample 2,3.99,,schematic
gain_ratio,tt,4.0,,schematic
"""


def bench_logs(spec, tau=140.0):
    for bench, log, name, _ in EXTRA:
        for corner in CORNERS:
            path = spec / bench / corner / log
            path.parent.mkdir(parents=True, exist_ok=True)
            with path.open("a") as handle:
                handle.write(f"{name} = {tau if corner == 'hot' else 200.0}\n")


def test_samples_give_a_range_and_other_corners_are_ignored(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    values, netlists = read_values(tmp_path / "values.csv", CORNERS)
    assert values == {"gain_ratio": {"cold": [4.01], "hot": [3.95, 3.99]}}
    assert netlists == {"schematic"}


def test_table_lists_rows_and_ratios(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    bench_logs(tmp_path)
    text = table(tmp_path, ROWS, CORNERS)
    assert "| Gain ratio |  | at least 3.92, at most 4.08 | 4.01 | 3.95 to 3.99 |" in text
    assert "Power" not in text
    assert "| `transfer.tau_f_over_tpeak_low` |  | at least 110 | 200 | 140 |" in text
    assert "Every row and both time-constant ratios hold" in text


@pytest.mark.parametrize("low, high", [(3.91, 3.99), (3.99, 4.09)])
def test_a_value_outside_its_limit_is_named(tmp_path, low, high):
    (tmp_path / "values.csv").write_text(VALUES.replace("3.95", str(low)).replace("3.99", str(high)))
    bench_logs(tmp_path)
    assert "Missed: gain_ratio at hot." in table(tmp_path, ROWS, CORNERS)


def test_a_short_time_constant_is_named(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    bench_logs(tmp_path, tau=100.0)
    assert "tau_f_over_tpeak_low at hot" in table(tmp_path, ROWS, CORNERS)


def test_a_row_missing_at_a_crossing_fails(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("gain_ratio,cold,4.01,,schematic\n", ""))
    bench_logs(tmp_path)
    with pytest.raises(MeasureError, match="every crossing"):
        table(tmp_path, ROWS, CORNERS)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_values(tmp_path / "values.csv", CORNERS)
    (tmp_path / "values.csv").write_text(VALUES.replace("4.01", "four"))
    with pytest.raises(MeasureError, match="not a number"):
        read_values(tmp_path / "values.csv", CORNERS)
    (tmp_path / "run.log").write_text("tau_f_us = 120\n")
    with pytest.raises(MeasureError, match="prints no"):
        read_figure(tmp_path / "run.log", "tau_f_over_tpeak_low")
