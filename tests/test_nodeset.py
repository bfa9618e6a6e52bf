import re
from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.nodeset import (CONFIG, POSITION, channel_nets, drawn_cells, fit, kept_names, layout_labels,
                             nodeset_text, read_nodes, steady, surviving, core_lines)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CHANNEL = (CASES / "nodeset_channel.spice").read_text()
CELLS = (CASES / "nodeset_cells.spice").read_text()
BENCH = (CASES / "nodeset_bench.sp").read_text()

LISTING = """vdd = 3.3
in = 6.7e-01
xdut.xbias.ptop = 2.39
xdut.xcsa.xfeedback.cal_b = 3.3
n.xdut.xbias.xref.nsg13_hv_nmos#bi = 1e-3
xdut.xbias.xquiet1.dt = 0
xdut.xshaper.xca.1 = 0.67
"""

PORT_NETS = {"in": 0.674006, "ibias": 1.79312, "outp": 1.48878, "outn": 1.48877, "xdut.out": 0.677134,
             "xdut.s": 1.48876, "xdut.vref": 1.48877, "xdut.vref_q": 1.48877, "xdut.tap": 1.48877,
             "xdut.ibp_csa": 1.26797, "xdut.ibn_csa": 0.809216, "xdut.ibp_shaper": 2.1198, "xdut.ibp_buffer": 2.1198}


def test_listing_keeps_circuit_nodes_only():
    assert read_nodes(LISTING) == {"in": 0.67, "xdut.xbias.ptop": 2.39}


def test_net_fed_from_a_bench_source_is_skipped():
    assert read_nodes("pk0_drive = 3.3\npk0 = 3.3\npk1 = 0\n") == {"pk1": 0.0}


# nets that survive a redraw
def test_channel_nets_come_from_the_instances():
    ports, inner, instances = channel_nets(CHANNEL, CELLS)
    assert ports == ["in", "tp", "cal", "range", "pk0", "pk1", "ibias", "outp", "outn", "vdd", "vss"]
    assert inner == {"out", "s", "vref", "vref_q", "tap", "ibp_csa", "ibn_csa", "ibp_shaper", "ibp_buffer"}
    assert instances == {"xcsa": "csa", "xshaper": "shaper", "xbuffer": "out_buffer", "xbias": "bias"}


NAMED_NETS = {"xdut.xcsa.xamp_fold": 1.59554, "xdut.xcsa.probe": 2.5, "xdut.xshaper.sum1": 1.0,
              "xdut.xbias.ptop": 2.39, "xdut.xbuffer.xamp.tail": 0.3}


def test_position_named_nets_dropped_and_named_nets_kept():
    nodes = read_nodes((CASES / "nodeset_listing.txt").read_text())
    kept = surviving(nodes, kept_names(CHANNEL, CELLS, BENCH))
    assert kept == pytest.approx(PORT_NETS | NAMED_NETS)
    assert "xdut.xcsa.net_305_82_189_63" not in kept
    assert "xdut.xshaper.pk0_b" not in kept


def test_label_in_a_drawn_top_cell_is_kept():
    nodes = read_nodes((CASES / "nodeset_listing.txt").read_text())
    kept = kept_names(CHANNEL, CELLS, BENCH, {"csa": {"in", "out", "probe"}, "bias": {"ptop"}})
    assert {"xdut.xcsa.probe", "xdut.xbias.ptop"} <= kept
    assert surviving(nodes, kept) == pytest.approx(PORT_NETS | NAMED_NETS)


def test_layout_labels_of_the_top_cell_only(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top, inner = layout.create_cell("core"), layout.create_cell("amp")
    layer = layout.layer(67, 25)
    for name, x in (("in", 0), ("Probe", 500)):
        top.shapes(layer).insert(db.Text(name, db.Trans(x, 0)))
    inner.shapes(layer).insert(db.Text("fold", db.Trans(0, 0)))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "core.gds"))
    assert layout_labels(tmp_path / "core.gds", "core") == {"in", "probe"}
    with pytest.raises(MeasureError, match="no cell"):
        layout_labels(tmp_path / "core.gds", "csa")
    with pytest.raises(MeasureError, match="missing"):
        layout_labels(tmp_path / "absent.gds", "core")


def test_net_missing_from_the_listing_fails():
    nodes = read_nodes((CASES / "nodeset_listing.txt").read_text())
    del nodes["xdut.tap"]
    with pytest.raises(MeasureError, match="xdut.tap"):
        surviving(nodes, kept_names(CHANNEL, CELLS, BENCH))


def test_block_pin_not_yet_in_the_channel_fails():
    old = CHANNEL.replace("out s vref_q vref range pk0 pk1 vdd", "out s vref_q vdd")
    with pytest.raises(MeasureError, match="Xshaper .* 6 nets, but shaper has 10 ports"):
        channel_nets(old, CELLS)


@pytest.mark.parametrize("channel, cells, bench, message", [
    ("", CELLS, BENCH, "no subcircuit channel"),
    (CHANNEL, CELLS.replace(".subckt bias", ".subckt bias_old"), BENCH, "bias, which no cell file"),
    (CHANNEL, CELLS, BENCH.replace("Xdut", "Xother"), "no Xdut"),
    (CHANNEL, CELLS, BENCH.replace("vdd 0 channel", "0 channel"), "Xdut of the bench"),
])
def test_missing_or_garbled_netlist_fails(channel, cells, bench, message):
    with pytest.raises(MeasureError, match=message):
        kept_names(channel, cells, bench)


def test_committed_guesses_name_only_nets_that_survive_a_redraw():
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
    channel = (ROOT / "cells/channel.spice").read_text()
    # A guess for a labelled net of a drawn block can be checked only where its GDS has been built.
    labels = {cell: layout_labels(gds, cell) for cell, gds in drawn_cells(CONFIG).items() if gds.is_file()}
    kept = kept_names(channel, cells, (ROOT / "tb/fixture.spice").read_text(), labels)
    names = re.findall(r"^\.nodeset v\(([^)]+)\)", (ROOT / "tb/nodeset.spice").read_text(), re.M)
    assert kept - set(names) <= {name for name in kept if "." not in name} | {"in"}
    assert [name for name in names if POSITION.search(name)] == []


# lines in the supply
def test_line_through_three_supplies():
    points = {3.0: {"a": 1.0, "b": 2.0}, 3.3: {"a": 1.3, "b": 2.0}, 3.6: {"a": 1.6, "b": 2.0}}
    lines = fit(points)
    assert lines["a"] == pytest.approx((-2.0, 1.0))
    assert lines["b"] == pytest.approx((2.0, 0.0), abs=1e-9)
    assert ".nodeset v(a)={(1-ramp)*(-2.000+1.000*vdd)}" in nodeset_text(lines)


def test_node_missing_at_one_corner_fails():
    with pytest.raises(MeasureError, match="missing"):
        fit({3.0: {"a": 1.0}, 3.6: {"a": 1.6, "b": 2.0}})


def test_one_supply_fails():
    with pytest.raises(MeasureError, match="two supplies"):
        fit({3.3: {"a": 1.0}})


@pytest.mark.parametrize("text", ["", "in = high\n", "in 0.67\n"])
def test_garbled_listing_fails(text):
    with pytest.raises(MeasureError):
        read_nodes(text)


# nodes that the static pins move
def test_node_moved_by_a_setting_is_not_steady():
    first = {"a": 1.0, "b": 1.5, "c": 0.0}
    other = {"a": 1.05, "b": 0.0, "c": 0.09}
    assert steady([first, other]) == {"a", "c"}
    assert steady([other, first]) == {"a", "c"}
    assert steady([first, other], tolerance=0.04) == set()


def test_listing_with_other_nodes_fails():
    with pytest.raises(MeasureError, match="other nodes"):
        steady([{"a": 1.0, "b": 1.0}, {"a": 1.0}])
    with pytest.raises(MeasureError, match="no listing"):
        steady([])


def test_core_guesses_keep_the_core_and_its_input():
    lines = {"in": (1.7, -0.3), "xdut.xcsa.xamp_fold": (1.6, 0.0), "xdut.out": (1.7, -0.3), "xdut.xcsab.x": (0, 1),
             "xdut.xshaper.sum1": (0.0, 0.46)}
    assert core_lines(lines) == {"in": (1.7, -0.3), "xdut.xcsa.xamp_fold": (1.6, 0.0), "xdut.out": (1.7, -0.3)}
    assert "the charge amplifier's nets" in nodeset_text(core_lines(lines), core=True)
