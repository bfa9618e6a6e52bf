from pathlib import Path

import pytest

from measure.common import MeasureError
from measure.netlist import insert_probe, split_at_amplifier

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


FLAT = (Path(__file__).parent / "cases/flat_csa.spice").read_text()


def test_flat_split_breaks_only_the_amplifier_drains():
    lines = split_at_amplifier(FLAT, "csa", "out", "range", "csa").splitlines()
    assert "X0 out_amp net_12_4 net_3_7 vdd sg13_hv_pmos l=1.5u w=15u" in lines
    assert "X1 net_3_7 net_12_4 out_amp vdd sg13_hv_pmos l=1.5u w=15u" in lines
    assert "X2 out_amp ibn net_9_9 vss sg13_hv_nmos l=2u w=20u" in lines
    # the hold switch, whose gate the range inverter drives, and the feedback keep out
    assert "X5 net_5_5 net_7_1 out vss sg13_hv_nmos l=0.5u w=2u" in lines
    assert "X7 in out cap_cmim l=25.77u w=25.77u" in lines
    assert "C0 out vss 0.3f" in lines
    assert lines.index("Vprobe_csa_out out out_amp DC 0 AC 0") < lines.index(".ends")
    # the other subcircuit is untouched
    assert "X0 s out vss vss sg13_hv_nmos l=1u w=1u" in lines


def test_flat_split_without_an_amplifier_fails():
    with pytest.raises(MeasureError, match="no amplifier transistor"):
        split_at_amplifier(FLAT, "csa", "in", "range", "csa")


def test_flat_split_without_the_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        split_at_amplifier(FLAT, "channel", "out", "range", "csa")
