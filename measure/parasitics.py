"""Wiring capacitance of the drawn core on in and out, from the extracted netlist that signoff simulates."""
import os
import re
from pathlib import Path

from measure.common import MeasureError, main_guard, print_figure
from measure.netlist import subckt_elements

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"(?:c=)?([-+0-9.eE]+)(meg|[afpnum])?f?", text.lower())
    if not match:
        raise MeasureError(f"{text} is not a capacitance")
    value = float(match.group(1))
    return value * (1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1))


def capacitors(text, subckt):
    """(node, node, farads) of every capacitor element in one subcircuit."""
    elements = []
    for words in subckt_elements(text, subckt):
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"capacitor line too short: {' '.join(words)}")
            elements.append((words[1].lower(), words[2].lower(), farads(words[3])))
    return elements


def loads(elements, first, second):
    """Coupling between two nets, and each net's capacitance to every other net."""
    coupling = sum(value for a, b, value in elements if {a, b} == {first, second})
    others = [sum(value for a, b, value in elements if net in (a, b) and {a, b} != {first, second})
              for net in (first, second)]
    return coupling, others[0], others[1]


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise MeasureError("SIGNOFF_NETLIST must name the extracted netlist")
    elements = capacitors(Path(netlist).read_text(), "csa")
    if not elements:
        raise MeasureError("the csa subcircuit has no wiring capacitance, so it is not an extraction")
    coupling, input_load, output_load = loads(elements, "in", "out")
    print_figure("in_out_ff", coupling * 1e15)
    print_figure("in_other_pf", input_load * 1e12)
    print_figure("out_other_pf", output_load * 1e12)


if __name__ == "__main__":
    main_guard(main)
