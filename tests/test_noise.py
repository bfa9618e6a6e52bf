import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError
from measure.noise import device_totals, drawn_groups, group_of, main, shares
from measure.rawfile import read_raw

CASES = Path(__file__).parent / "cases"
KT = 1.380649e-23 * 300.15


def rc_spectra(folder, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / "rc_noise.sp"
    deck.write_text((CASES / "rc_noise.sp").read_text().replace("$kind", kind))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, timeout=60, check=True)
    return folder / "spectra.raw"


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_gives_kt_over_c(tmp_path, kind):
    total, devices = device_totals(*read_raw(rc_spectra(tmp_path, kind)))
    assert total == pytest.approx(np.sqrt(KT / 1e-12), rel=0.01)
    assert devices["r1"] == pytest.approx(np.sqrt(KT / 2e-12), rel=0.01)
    assert devices["r2"] == pytest.approx(np.sqrt(KT / 2e-12), rel=0.01)


def test_cut_raw_fails(tmp_path):
    path = rc_spectra(tmp_path, "binary")
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError, match="cut short"):
        read_raw(path)


def test_raw_without_data_fails(tmp_path):
    (tmp_path / "x.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="no Binary or Values"):
        read_raw(tmp_path / "x.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_raw(tmp_path / "x.raw")


def test_components_are_not_devices():
    names = ["frequency", "onoise_spectrum", "onoise_m.x1.nmos", "onoise_m.x1.nmos_flicker", "onoise_r9"]
    values = np.array([[1, 2, 1, 5, 1], [2, 2, 1, 5, 1]], dtype=float)
    _, devices = device_totals(names, values)
    assert sorted(devices) == ["m.x1.nmos", "r9"]


DEVICES = {
    "n.xdut.xcsa.xamp.xinput3.nsg13_hv_nmos": 3e-4,
    "n.xdut.xcsa.xfeedback.xlow_r1.nr1": 2e-4,
    "n.xdut.xshaper.xamp1.xminp.nsg13_hv_pmos": 2e-4,
    "n.xdut.xbuffer.xamp.xinp.nsg13_hv_nmos": 2e-4,
    "rload": 2e-4,
}


def test_shares_add_in_quadrature():
    grouped = shares(5e-4, DEVICES)
    assert grouped["input_device"] == pytest.approx(3e-4)
    assert grouped["feedback_resistors"] == pytest.approx(2e-4)
    assert grouped["shaper_stage1"] == pytest.approx(2e-4)
    assert grouped["after_shaper"] == pytest.approx(2e-4)
    assert grouped["bench"] == pytest.approx(2e-4)
    assert grouped["source_sink"] == 0


def test_devices_that_miss_the_total_fail():
    with pytest.raises(MeasureError, match="add up"):
        shares(9e-4, DEVICES)


def prepare(folder, gain_low, gain_high, deck_total=None):
    path = rc_spectra(folder, "binary")
    shutil.copy(path, folder / "noise_spectra_0.raw")
    shutil.copy(path, folder / "noise_spectra_1.raw")
    (folder / "cells.spice").write_text(".subckt csa in out range cal tp vdd vss ibp ibn\nXamp in out vdd vss ibp ibn csa_amp\n.ends\n")
    total = deck_total or np.sqrt(KT / 1e-12)
    (folder / "noise_gain.txt").write_text(
        f"range volts_per_electron noise_v\n0 {gain_low} {total}\n1 {gain_high} {total}\n")


def test_main_divides_by_each_range_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    prepare(tmp_path, 1e-7, 4e-7)
    main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the two resistors are bench devices here: sqrt(kT/C) / gain
    assert float(figures["share_bench_low_e"]) == pytest.approx(np.sqrt(KT / 1e-12) / 1e-7, rel=0.01)
    assert float(figures["share_bench_high_e"]) == pytest.approx(np.sqrt(KT / 1e-12) / 4e-7, rel=0.01)


def test_total_unlike_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    prepare(tmp_path, 1e-7, 4e-7, deck_total=2 * np.sqrt(KT / 1e-12))
    with pytest.raises(MeasureError, match="integrates to"):
        main()


def test_wrong_sign_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    prepare(tmp_path, -1e-7, 4e-7)
    with pytest.raises(MeasureError, match="wrong sign"):
        main()


@pytest.mark.parametrize("name, message", [("cells.spice", "cells.spice"), ("noise_spectra_1.raw", "missing")])
def test_missing_inputs_fail(tmp_path, monkeypatch, name, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    prepare(tmp_path, 1e-7, 4e-7)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=message):
        main()


def test_drawn_csa_grouped_by_its_nets():
    groups = drawn_groups((CASES / "noise_drawn_csa.spice").read_text())
    assert groups == {
        "x0": "input_device", "x1": "source_sink", "x2": "csa_other", "x3": "csa_other", "x4": "source_sink",
        "x5": "csa_other", "x6": "feedback_resistors", "x7": "feedback_resistors", "x8": "source_sink",
        "x9": "source_sink", "x10": "source_sink", "x11": "csa_other",
    }


def test_schematic_csa_has_no_drawn_groups():
    cells = ".subckt csa in out range cal tp vdd vss ibp ibn\nXamp in out vdd vss ibp ibn csa_amp\n.ends\n"
    assert drawn_groups(cells) == {}
    with pytest.raises(MeasureError, match="no csa"):
        drawn_groups(".subckt shaper out s\n.ends\n")


def test_drawn_devices_take_their_net_groups():
    drawn = drawn_groups((CASES / "noise_drawn_csa.spice").read_text())
    devices = {"n.xdut.xcsa.x0.nsg13_hv_nmos": 3e-4, "n.xdut.xcsa.x7.nr1": 2e-4, "n.xdut.xcsa.x8.nr1": 2e-4,
               "n.xdut.xshaper.xamp1.xminp.nsg13_hv_pmos": 2e-4}
    grouped = shares(np.sqrt(21e-8), devices, drawn)
    assert grouped["input_device"] == pytest.approx(3e-4)
    assert grouped["feedback_resistors"] == pytest.approx(2e-4)
    assert grouped["source_sink"] == pytest.approx(2e-4)
    assert grouped["csa_other"] == 0
    with pytest.raises(MeasureError, match="x99"):
        shares(3e-4, {"n.xdut.xcsa.x99.nsg13_hv_nmos": 3e-4}, drawn)


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xshaper.xcopy2.xr3.nr1", "shaper_network"),
    ("n.xdut.xshaper.xswitch_high.xseries_out.nsg13_hv_nmos", "shaper_network"),
    ("n.xdut.xshaper.xamp1.xminp.nsg13_hv_pmos", "shaper_stage1"),
    ("n.xdut.xshaper.xra_pk1a.nr1", "shaper_stage1"),
    ("n.xdut.xshaper.xbypass0_p.nsg13_hv_pmos", "shaper_stage1"),
    ("n.xdut.xshaper.xrm_base.nr1", "shaper_dc_path"),
    ("n.xdut.xshaper.xmrep.nsg13_hv_nmos", "shaper_dc_path"),
    ("n.xdut.xshaper.xamp2.xminp.nsg13_hv_pmos", "after_shaper"),
    ("n.xdut.xshaper.xr1.nr1", "after_shaper"),
    ("n.xdut.xbuffer.xamp.xinp.nsg13_hv_pmos", "after_shaper"),
])
def test_shaper_devices_fall_in_their_groups(device, group):
    assert group_of(device, {}) == group
