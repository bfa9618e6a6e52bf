import pytest

from measure.common import MeasureError
from measure.netlist import insert_probe

TEXT = """* block
.subckt block in out vdd vss
Xamp1 in sum1
+ stage1 vdd vss amp ; stage 1
R1 stage1 sum1 10k
.ends block
.subckt other a b
Xamp1 a stage1 b amp
.ends
"""


def test_probe_breaks_one_net_on_one_line():
    text = insert_probe(TEXT, "block", "xamp1", ["stage1"], "first")
    lines = text.splitlines()
    assert "Xamp1 in sum1 stage1_amp vdd vss amp" in lines
    assert "Vprobe_first_stage1 stage1 stage1_amp DC 0 AC 0" in lines
    assert "Iprobe_first_stage1 0 stage1_amp DC 0 AC 0" in lines
    # the feedback resistor and the other subcircuit keep the net
    assert "R1 stage1 sum1 10k" in lines
    assert "Xamp1 a stage1 b amp" in lines
    assert lines.index("Vprobe_first_stage1 stage1 stage1_amp DC 0 AC 0") < lines.index(".ends block")


def test_two_nets():
    text = insert_probe(".subckt buf a b\nXamp a b outp outn amp w=2\n.ends\n", "buf", "Xamp", ["outp", "outn"], "b")
    assert "Xamp a b outp_amp outn_amp amp w=2" in text.splitlines()
    assert text.count("Vprobe_b_") == 2


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        insert_probe(TEXT, "nothing", "xamp1", ["stage1"], "t")


def test_missing_instance_fails():
    with pytest.raises(MeasureError, match="no instance"):
        insert_probe(TEXT, "block", "xamp9", ["stage1"], "t")


def test_net_not_on_instance_fails():
    with pytest.raises(MeasureError, match="0 times"):
        insert_probe(TEXT, "block", "xamp1", ["s"], "t")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError, match="not closed"):
        insert_probe(".subckt block a\nR1 a 0 1k\n", "block", "xamp1", ["a"], "t")
