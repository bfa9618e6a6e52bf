from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.parasitics import capacitors, farads, loads, main

CASE = (Path(__file__).parent / "cases/parasitics.spice").read_text()


def test_loads_of_in_and_out():
    coupling, input_load, output_load = loads(capacitors(CASE, "csa"), "in", "out")
    assert coupling == pytest.approx(2.0e-15)
    assert input_load == pytest.approx(1.0e-12)
    assert output_load == pytest.approx(0.27e-12)


def test_units():
    assert farads("1.5f") == pytest.approx(1.5e-15)
    assert farads("2p") == pytest.approx(2e-12)
    assert farads("3e-15") == pytest.approx(3e-15)
    assert farads("0.1pF") == pytest.approx(1e-13)


@pytest.mark.parametrize("text, message", [("C0 in out\n", "too short"), ("C0 in out lots\n", "not a capacitance")])
def test_garbled_capacitor_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        capacitors(f".subckt csa in out\n{text}.ends\n", "csa")


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        capacitors(CASE, "channel")


def test_schematic_without_wiring_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt csa in out\nX1 in out cap_cmim l=1u w=1u\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError, match="not an extraction"):
        main()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        main()
