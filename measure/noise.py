"""Each block's share of the ENC, from the noise spectra that tb/noise.sp writes.

ngspice's integrated per-device totals are wrong for the kit's OSDI devices, while its spectra
add up, so the shares integrate each device's output spectrum here.
"""
import re
from pathlib import Path

import numpy as np

from measure.common import MeasureError, main_guard, print_figure, read_table, run_folder
from measure.netlist import mos_nodes, subckt_elements
from measure.rawfile import read_raw

RANGES = {0: "low", 1: "high"}

# first match wins; paths are ngspice's device names below the channel instance
GROUPS = (
    ("input_device", r"\.xdut\.xcsa\.xamp\.xinput\d*\."),
    ("source_sink", r"\.xdut\.xcsa\.xamp\.x(source|gp_|pref|ref_|sink|gn_|nref|bias_r)"),
    ("feedback_resistors", r"\.xdut\.xcsa\.xfeedback\.x(low|high)_r\d"),
    ("csa_other", r"\.xdut\.xcsa\."),
    ("shaper_network", r"\.xdut\.xshaper\.(xcopy|xswitch)"),
    ("shaper_stage1", r"\.xdut\.xshaper\.(xamp1\.|xra_|xbypass)"),
    ("shaper_dc_path", r"\.xdut\.xshaper\.x(rm_|mrep)"),
    ("after_shaper", r"\.xdut\.(xshaper|xbuffer)\."),
    ("bias", r"\.xdut\.xbias\."),
    ("bench", r"."),
)


# a drawn csa comes flat, so its devices sit directly below xcsa with extraction names (x0, x1, ...)
DRAWN_DEVICE = re.compile(r"\.xdut\.xcsa\.(x[^.]+)\.")
SOURCE_SINK_GATES = {"xamp_gp", "xamp_gn", "xamp_nref", "ibp", "ibn"}
FEEDBACK_NETS = {"in", "out", "xfeedback_high"}


def drawn_groups(cells):
    """Group of each device of a drawn csa, from its nets, because the extraction drops the schematic's names.

    Empty where csa is still the schematic's hierarchy. rhigh bars are grouped by the chain that they form:
    a chain that reaches in, out or the high-range branch is the feedback, any other is a gate filter.
    """
    try:
        lines = subckt_elements(cells, "csa")
    except MeasureError:
        raise MeasureError("the cells hold no csa") from None
    elements = []
    for words in lines:
        if words[0].lower().startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            elements.append((words[0].lower(), nodes[:-1], nodes[-1]))
    if any(model in ("csa_amp", "csa_feedback") for _, _, model in elements):
        return {}

    chains = {}

    def root(net):
        while chains.setdefault(net, net) != net:
            net = chains[net]
        return net

    for _, nodes, model in elements:
        if model == "rhigh":
            chains[root(nodes[0])] = root(nodes[1])
    feedback_chains = {root(net) for net in FEEDBACK_NETS if net in chains}

    groups = {}
    for name, nodes, model in elements:
        mos = mos_nodes([name, *nodes, model])
        if mos:
            drain, gate, source, _ = mos
            if gate == "in":
                groups[name] = "input_device"
            elif "xamp_vcp" in (drain, gate, source):
                groups[name] = "csa_other"
            else:
                groups[name] = "source_sink" if gate in SOURCE_SINK_GATES else "csa_other"
        elif model == "rhigh":
            groups[name] = "feedback_resistors" if root(nodes[0]) in feedback_chains else "source_sink"
        elif model == "rppd":
            groups[name] = "source_sink"
        else:
            groups[name] = "csa_other"
    return groups


def group_of(device, drawn):
    """The group of one noise source, by its drawn csa's nets or else by its schematic name."""
    match = DRAWN_DEVICE.search("." + device) if drawn else None
    if match:
        if match.group(1) not in drawn:
            raise MeasureError(f"{match.group(1)} is not a device of the drawn csa")
        return drawn[match.group(1)]
    return next(name for name, pattern in GROUPS if re.search(pattern, "." + device))


def integrated(frequency, density):
    """RMS over the band of a spectral density in V/rtHz."""
    return float(np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency)))


def device_totals(names, values):
    """Output noise total and each device's integrated share, in V rms.

    A device's components carry its name with a suffix, so a name that extends another
    name is a component and is left out.
    """
    if not names or names[0] != "frequency":
        raise MeasureError("the noise spectra do not start with frequency")
    if "onoise_spectrum" not in names:
        raise MeasureError("the noise spectra have no onoise_spectrum")
    frequency = values[:, 0]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectra's frequencies do not rise")
    total = integrated(frequency, values[:, names.index("onoise_spectrum")])
    devices = {name[len("onoise_"):]: index for index, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: integrated(frequency, values[:, index]) for name, index in devices.items()
              if not any(name != other and name.startswith(other + "_") for other in devices)}
    if not totals:
        raise MeasureError("the noise spectra name no device; run .noise with a points-per-summary value")
    return total, totals


def shares(total, devices, drawn=None):
    """Root-sum-square of the devices in each group; their sum must give the total back."""
    grouped = {name: 0.0 for name, _ in GROUPS}
    for device, value in devices.items():
        grouped[group_of(device, drawn)] += value ** 2
    root_sum = np.sqrt(sum(grouped.values()))
    if abs(root_sum - total) > 0.02 * total:
        raise MeasureError(f"the devices add up to {root_sum:.4g} V but the total is {total:.4g} V")
    return {name: float(np.sqrt(value)) for name, value in grouped.items()}


def main():
    folder = run_folder()
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError("cells.spice is missing from the run folder, so the drawn csa's devices can't be grouped")
    drawn = drawn_groups(cells.read_text())
    rows = read_table(folder / "noise_gain.txt", ["range", "volts_per_electron", "noise_v"])
    gains = {int(row[0]): (row[1], row[2]) for row in rows}
    for code, name in RANGES.items():
        if code not in gains:
            raise MeasureError(f"noise_gain.txt has no {name}-range row")
        gain, deck_total = gains[code]
        if gain <= 0:
            raise MeasureError(f"the {name}-range pulse has the wrong sign or no gain")
        total, devices = device_totals(*read_raw(folder / f"noise_spectra_{code}.raw"))
        if abs(total - deck_total) > 0.02 * deck_total:
            raise MeasureError(f"the {name}-range spectrum integrates to {total:.4g} V, the deck's total is {deck_total:.4g} V")
        for group, value in shares(total, devices, drawn).items():
            print_figure(f"share_{group}_{name}_e", value / gain)


if __name__ == "__main__":
    main_guard(main)
