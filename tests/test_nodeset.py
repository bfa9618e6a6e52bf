import pytest

from measure.common import MeasureError
from measure.nodeset import fit, nodeset_text, read_nodes

LISTING = """vdd = 3.3
in = 6.7e-01
xdut.xbias.ptop = 2.39
xdut.xcsa.xfeedback.cal_b = 3.3
n.xdut.xbias.xref.nsg13_hv_nmos#bi = 1e-3
xdut.xbias.xquiet1.dt = 0
xdut.xshaper.xca.1 = 0.67
"""


def test_listing_keeps_circuit_nodes_only():
    assert read_nodes(LISTING) == {"in": 0.67, "xdut.xbias.ptop": 2.39}


def test_line_through_three_supplies():
    points = {3.0: {"a": 1.0, "b": 2.0}, 3.3: {"a": 1.3, "b": 2.0}, 3.6: {"a": 1.6, "b": 2.0}}
    lines = fit(points)
    assert lines["a"] == pytest.approx((-2.0, 1.0))
    assert lines["b"] == pytest.approx((2.0, 0.0), abs=1e-9)
    assert ".nodeset v(a)={-2.000+1.000*vdd}" in nodeset_text(lines)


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
