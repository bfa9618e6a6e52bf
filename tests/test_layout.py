import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from fix_gds import EXTBLOCK, NSD, POLY, POLYRES, PSD, fix_gds  # noqa: E402


def region(layout, cell, pair):
    return db.Region(cell.shapes(layout.layer(*pair)))


def write_case(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    rhigh = layout.create_cell("rhigh_ABC")
    rppd = layout.create_cell("rppd_XYZ")
    other = layout.create_cell("sg13_hv_nmos_Q")
    rhigh.shapes(layout.layer(*PSD)).insert(db.Box(0, 0, 1000, 20000))
    for x in (0, 2000):
        rppd.shapes(layout.layer(*POLY)).insert(db.Box(x, 0, x + 2000, 10000))
        rppd.shapes(layout.layer(*POLYRES)).insert(db.Box(x, 2000, x + 2000, 8000))
    other.shapes(layout.layer(*PSD)).insert(db.Box(0, 0, 500, 500))
    for cell in (rhigh, rppd, other):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def test_rhigh_gets_nsd_and_extblock_over_its_psd(tmp_path):
    write_case(tmp_path / "core.gds")
    assert fix_gds(str(tmp_path / "core.gds")) == 2
    layout = db.Layout()
    layout.read(str(tmp_path / "core.gds"))
    rhigh = layout.cell("rhigh_ABC")
    psd = region(layout, rhigh, PSD)
    assert not psd.is_empty()
    assert (region(layout, rhigh, NSD) ^ psd).is_empty()
    assert (region(layout, rhigh, EXTBLOCK) ^ psd).is_empty()


def test_rppd_extblock_covers_its_bars_with_margin(tmp_path):
    write_case(tmp_path / "core.gds")
    fix_gds(str(tmp_path / "core.gds"))
    layout = db.Layout()
    layout.read(str(tmp_path / "core.gds"))
    rppd = layout.cell("rppd_XYZ")
    assert region(layout, rppd, EXTBLOCK).bbox() == db.Box(-180, -180, 4180, 10180)
    other = layout.cell("sg13_hv_nmos_Q")
    assert region(layout, other, EXTBLOCK).is_empty() and region(layout, other, NSD).is_empty()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        fix_gds(str(tmp_path / "none.gds"))
