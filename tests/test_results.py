import pytest

from measure.common import MeasureError
from measure.results import merge

TABLE = "| Row | Limit |\n|---|---|\n| {row} | at most 14 |\n"


def test_rows_follow_one_header(tmp_path):
    (tmp_path / "a.md").write_text(TABLE.format(row="Power"))
    (tmp_path / "b.md").write_text(TABLE.format(row="ENC"))
    assert merge([tmp_path / "a.md", tmp_path / "b.md"]).splitlines() == [
        "| Row | Limit |", "|---|---|", "| Power | at most 14 |", "| ENC | at most 14 |"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        merge([tmp_path / "a.md"])


def test_empty_table_fails(tmp_path):
    (tmp_path / "a.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(MeasureError, match="no result rows"):
        merge([tmp_path / "a.md"])
