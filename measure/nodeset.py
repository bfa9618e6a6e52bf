"""First guesses for the channel's named nets, as lines in the supply voltage fitted to the three corners."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure.common import MeasureError, main_guard
from measure.deck import element_nodes
from measure.netlist import logical_lines, strip_comment, subckt_elements

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
OUT = ROOT / "build/nodeset"
TARGET = ROOT / "tb/nodeset.spice"
# the core alone, for tb/csa_ratio.sp, which places the core as xdut.xcsa as the channel does
CORE_TARGET = ROOT / "tb/nodeset_csa.spice"
CORE_PREFIX = "xdut.xcsa."
CORE_NETS = {"in", "xdut.out", "xdut.ibp_csa", "xdut.ibn_csa"}
CONFIG = ROOT / "signoff/channel.toml"
GROUND = {"0", "gnd"}

# bench sources, the switch logic that follows cal and range, and nodes inside devices
SKIPPED = re.compile(r"^(vdd|vbench|range|cal|tp|\w+_drive)$|cal_b$|range_b$|pk\d_b$|inject$|#|^n\.|\.dt$|\.x[^.]*\.\d+$")

# a drawn block's extraction names the nets that match no schematic net by their position
POSITION = re.compile(r"(^|\.)net_\d+(_\d+)*$")


def read_nodes(text):
    """Node voltages from ngspice's 'print allv', without the skipped nodes.

    A net fed from a bench source NAME_drive (range, cal, pk0) is skipped too, because the benches set those
    sources differently.
    """
    nodes, names = {}, set()
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            raise MeasureError(f"line {number} of the node listing is not 'name = value': {line.strip()}")
        name, value = match.groups()
        names.add(name)
        if SKIPPED.search(name):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {value} is not a number") from None
    nodes = {name: value for name, value in nodes.items() if f"{name}_drive" not in names}
    if not nodes:
        raise MeasureError("the node listing is empty")
    return nodes


def subckt_ports(text):
    ports = {}
    for _, _, content in logical_lines(text)[1]:
        words = strip_comment(content).split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def channel_nets(channel, cells):
    """The channel's ports, its own inner nets, and the cell of each of its instances.

    Every instance must wire exactly as many nets as its cell has ports, so that a pin added to a block but not
    yet to the channel is caught here rather than read as a missing net.
    """
    definitions = subckt_ports(cells) | subckt_ports(channel)
    nets, instances = set(), {}
    for words in subckt_elements(channel, "channel"):
        nodes = element_nodes(words)
        if words[0].lower().startswith("x"):
            cell = [word.lower() for word in words[1:] if "=" not in word][-1]
            if cell not in definitions:
                raise MeasureError(f"{words[0]} in the channel is a {cell}, which no cell file defines")
            if len(nodes) != len(definitions[cell]):
                raise MeasureError(f"{words[0]} in the channel wires {len(nodes)} nets, but {cell} has "
                                   f"{len(definitions[cell])} ports")
            instances[words[0].lower()] = cell
        nets.update(nodes)
    ports = definitions["channel"]
    return ports, nets - set(ports) - GROUND, instances


def bench_nets(bench, ports):
    """The top-level nets that the bench's Xdut ties to the channel's ports."""
    for _, _, content in logical_lines(bench)[1]:
        words = strip_comment(content).split()
        if not words or words[0].lower() != "xdut":
            continue
        nodes = element_nodes(words)
        if words[-1].lower() != "channel" or len(nodes) != len(ports):
            raise MeasureError(f"Xdut of the bench is not the channel with its {len(ports)} ports: {' '.join(words)}")
        return set(nodes) - GROUND
    raise MeasureError("the bench has no Xdut, so no top-level net is known as a channel port")


def drawn_cells(config):
    """Layout file of each cell that the configuration simulates from its drawing."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config} can't be read: {error}") from None
    return {entry["name"].lower(): ROOT / entry["layout"] for entry in settings.get("cell", []) if "layout" in entry}


def layout_labels(gds, cell):
    """Texts placed in the cell's own top level, not in its subcells."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise MeasureError(f"{gds} is missing; make layout draws it")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise MeasureError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text_string.lower() for shape in top.shapes(index).each(db.Shapes.STexts)}
    return {label for label in labels if re.fullmatch(r"\w+", label)}


def kept_names(channel, cells, bench, labels=None):
    """Every node name that a redraw of a block leaves alone.

    These are the channel's own nets (xdut.NAME), the bench nets on its ports, and the nets labelled in the top
    cell of a drawn block (xdut.INSTANCE.LABEL). The extraction of a drawn block names its other nets by position.
    """
    ports, inner, instances = channel_nets(channel, cells)
    kept = bench_nets(bench, ports) | {f"xdut.{net}" for net in inner}
    cell_ports = subckt_ports(cells)
    for instance, cell in instances.items():
        for label in (labels or {}).get(cell, set()) - set(cell_ports.get(cell, [])):
            kept.add(f"xdut.{instance}.{label}")
    return kept


def surviving(nodes, kept):
    """The listed nodes that keep their names at a redraw; every kept net inside the channel must be listed.

    Besides the kept nets, every net inside the channel that carries its schematic name stays: the extraction
    of a drawn block names the nets that match the schematic after it, and only the rest by position.
    Newton needs the blocks' inner nets too, or every operating point falls back to gmin stepping.
    """
    missing = sorted(name for name in kept if "." in name and name not in nodes and not SKIPPED.search(name))
    if missing:
        raise MeasureError(f"channel nets missing from the node listing: {', '.join(missing[:5])}")
    return {name: value for name, value in nodes.items()
            if name in kept or (name.startswith("xdut.") and not POSITION.search(name))}


def steady(listings, tolerance=0.1):
    """Names of the nodes that move by less than tolerance (V) over the listings of one corner.

    Each listing is the operating point at one setting of the static pins (range and the peaking code). A node
    that a pin sets, such as a switched capacitor segment's inner plate, gets no guess: a guess right at one
    setting is wrong by volts at the other, and sends Newton to gmin stepping.
    """
    if not listings:
        raise MeasureError("no listing to compare")
    names = set(listings[0])
    for number, listing in enumerate(listings[1:], start=2):
        if set(listing) != names:
            different = sorted(names ^ set(listing))
            raise MeasureError(f"listing {number} has other nodes than the first: {', '.join(different[:5])}")
    return {name for name in names
            if max(listing[name] for listing in listings) - min(listing[name] for listing in listings) < tolerance}


def fit(points):
    """Per node, offset and slope of the least-squares line through (supply, voltage) of every corner."""
    supplies = sorted(points)
    if len(supplies) < 2:
        raise MeasureError("a line in the supply needs at least two supplies")
    common = set.intersection(*(set(points[supply]) for supply in supplies))
    missing = set.union(*(set(points[supply]) for supply in supplies)) - common
    if missing:
        raise MeasureError(f"nodes missing at some corner: {', '.join(sorted(missing)[:5])}")
    lines = {}
    for name in sorted(common):
        slope, offset = np.polyfit(supplies, [points[supply][name] for supply in supplies], 1)
        lines[name] = (offset, slope)
    return lines


def nodeset_text(lines, core=False):
    # A deck that ramps the supply from zero (ramp = 1) starts with every node at 0 V, and gets that guess.
    body = [f".nodeset v({name})={{(1-ramp)*({offset:.3f}{slope:+.3f}*vdd)}}"
            for name, (offset, slope) in lines.items()]
    scope = ("* the charge amplifier's nets, its ports among them, for the core's bench, which places it as xdut.xcsa"
             if core else "* and that no static pin (range, pk0, pk1) moves by 0.1 V or more")
    return "\n".join(["* first guesses for the operating point, one line in vdd for each net that keeps its name at a redraw",
                      scope,
                      "* Each deck sets ramp (1 for a supply ramp from zero, whose nodes all start at 0 V).",
                      "* Generated by measure/nodeset.py (make nodeset) from the power bench at tt, slow and fast; do not edit.",
                      *body]) + "\n"


def core_lines(lines):
    """The guesses for the charge amplifier alone: its inner nets, its input, its output and its bias inputs."""
    return {name: line for name, line in lines.items() if name.startswith(CORE_PREFIX) or name in CORE_NETS}


# the static pins' other settings, after the power bench's own (low range, 1 us)
SETTINGS = {"050": "alter @vpk0[pwl] = [ 0 0 10u 0 ]",
            "150": "alter @vpk1[pwl] = [ 0 $supply 10u $supply ]",
            "200": "alter @vpk0[pwl] = [ 0 $supply 10u $supply ]",
            "high": "alter @vpk1[pwl] = [ 0 0 10u 0 ]\nalter vrange dc = $supply"}


def corner_listing(corner):
    """Run the power bench's circuit at one corner to its operating point at each setting and list every node.

    The first run finds the operating point at the power bench's own setting without guesses, falling back on a
    transient where Newton and stepping fail. The second starts every other setting from that point, because
    without guesses the slow corner finds no operating point at some settings. Returns the supply, the listing
    at the power bench's own setting and the names of the nodes that every setting leaves within 0.1 V.
    """
    folder = OUT / "spec/power" / corner
    deck = (folder / "run.sp").read_text().split("\n.control")[0]
    deck = "\n".join(line for line in deck.splitlines() if not line.lower().startswith(".save"))
    (folder / ".spiceinit").write_text((OUT / "spice/.spiceinit").read_text())

    def run(name, text, listings):
        (folder / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=900)
        (folder / name).with_suffix(".log").write_text(result.stdout + result.stderr)
        paths = [folder / listing for listing in listings]
        if result.returncode != 0 or not all(path.is_file() and path.stat().st_size for path in paths):
            raise MeasureError(f"ngspice found no operating point at {corner} in {name}; see {folder}")
        return [read_nodes(path.read_text()) for path in paths]

    for path in folder.glob("nodes*.txt"):
        path.unlink()
    first, = run("nodes.sp", deck + "\n.control\noptran 1 1 1 10u 20m 0\nop\nset width=300\nprint allv > nodes.txt\n"
                 ".endc\n.end\n", ["nodes.txt"])
    guesses = "\n".join(f".nodeset v({name})={value:.4f}" for name, value in first.items())
    control = ["op", "set width=300", "let supply_now = v(vdd)", 'set supply = "$&supply_now"']
    for name, change in SETTINGS.items():
        control += [change, "op", f"print allv > nodes_{name}.txt"]
    others = run("settings.sp", deck + "\n" + guesses + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n",
                 [f"nodes_{name}.txt" for name in SETTINGS])
    supply = float(re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1))
    return supply, first, steady([first, *others])


def main():
    schematic = "--schematic" in sys.argv[1:]

    # Stale guesses for renamed nodes stop ngspice, so the listing runs without any; they are put back on failure.
    previous = TARGET.read_text() if TARGET.is_file() else ""
    TARGET.write_text(nodeset_text({}))
    try:
        command = ["signoff", "sim", "signoff/channel.toml", "power", "--corner", ",".join(CORNERS), "--out", str(OUT)]
        result = subprocess.run(command + ["--schematic"] * schematic, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"signoff sim of the power bench failed:\n{result.stdout[-3000:]}")

        labels = {} if schematic else {cell: layout_labels(gds, cell) for cell, gds in drawn_cells(CONFIG).items()}
        cells = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
        bench = (OUT / "spec/power" / CORNERS[0] / "run.sp").read_text()
        kept = kept_names((ROOT / "cells/channel.spice").read_text(), cells, bench, labels)

        points, moved = {}, set()
        for corner in CORNERS:
            supply, nodes, still = corner_listing(corner)
            points[supply] = surviving(nodes, kept)
            moved |= set(nodes) - still
        lines = fit(points)
        moved &= set(lines)
        lines = {name: line for name, line in lines.items() if name not in moved}
    except BaseException:
        TARGET.write_text(previous)
        raise
    TARGET.write_text(nodeset_text(lines))
    CORE_TARGET.write_text(nodeset_text(core_lines(lines), core=True))
    print(f"{TARGET.relative_to(ROOT)}: {len(lines)} nodes; no guess for {len(moved)} that the static pins move")


if __name__ == "__main__":
    main_guard(main)
