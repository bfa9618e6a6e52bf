"""Decks for the command benches: signoff's models and cells, then a bench file's own lines."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.common import MeasureError
from measure.netlist import logical_lines, strip_comment

ROOT = Path(__file__).resolve().parent.parent
OWN_CELLS = ("csa.spice", "channel.spice", "csa_amp.spice", "csa_feedback.spice")


def signoff_inputs():
    """The models and the cells' text that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    return header, Path(netlist).read_text()


def read_wrdata(path, vectors, complex_values=False):
    """The first column and each vector that ngspice's wrdata wrote with wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing, so its simulation did not finish")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is garbled: {error}") from None
    width = 1 + vectors * (2 if complex_values else 1)
    if data.shape[1] != width or data.shape[0] < 2:
        raise MeasureError(f"{path.name} has {data.shape[1]} columns and {data.shape[0]} rows, expected {width} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    if complex_values:
        return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]
    return data[:, 0], [data[:, 1 + k] for k in range(vectors)]


def cell_text(cells):
    """The cells that signoff gives, with csa's hierarchy where csa is not drawn, and the channel above them."""
    flat_csa = re.search(r"^\s*\.subckt\s+csa\s", cells, re.I | re.M) is not None
    text = cells + ("" if flat_csa else (ROOT / "cells/csa.spice").read_text())
    return text + (ROOT / "cells/channel.spice").read_text(), flat_csa


def element_nodes(words):
    """Nodes of an element line: two for R, C, V and I, all but the last name for X."""
    names = [word.lower() for word in words[1:] if "=" not in word]
    if words[0].lower().startswith("x"):
        return names[:-1]
    return names[:2]


def deck_nodes(text):
    """Top-level nodes of a bench, and the instances and inner nets of the subcircuit that Xdut instantiates."""
    top, subckts, inside, dut = set(), {}, None, ""
    for _, _, content in logical_lines(text)[1]:
        words = strip_comment(content).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = subckts.setdefault(words[1].lower(), (set(), set(), {w.lower() for w in words[2:] if "=" not in w}))
        elif keyword == ".ends":
            inside = None
        elif keyword.startswith("."):
            continue
        elif inside is not None:
            inside[0].add(keyword)
            inside[1].update(element_nodes(words))
        else:
            top.update(element_nodes(words))
            if keyword == "xdut":
                dut = [word.lower() for word in words[1:] if "=" not in word][-1]
    instances, nodes, ports = subckts.get(dut, (set(), set(), set()))
    return top, instances, nodes - ports


def first_guesses(nodeset, text):
    """The channel's .nodeset lines whose nodes this bench has; ngspice stops on a guess for a missing node."""
    top, instances, nets = deck_nodes(text)
    kept = []
    for line in Path(nodeset).read_text().splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)", line, re.I)
        if not match:
            kept.append(line)
            continue
        path = match.group(1).lower().split(".")
        if len(path) == 1:
            keep = path[0] in top
        else:
            keep = path[0] == "xdut" and (path[1] in instances if len(path) > 2 else path[1] in nets)
        if keep:
            kept.append(line)
    return kept


def bench_body(bench):
    """A bench file's lines after its title; includes of our own cells are dropped and the rest made absolute.

    The channel's first guesses are cut to the nodes that the bench has.
    """
    text = Path(bench).read_text()
    body = []
    for line in text.splitlines()[1:]:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if Path(target).name in OWN_CELLS:
                continue
            path = (Path(bench).parent / target).resolve()
            if path.name == "nodeset.spice" and not re.search(r"^xdut\s.*\schannel\s*$", text, re.I | re.M):
                body += first_guesses(path, text)
                continue
            line = f".include {path}"
        body.append(line)
    return body


def write_deck(path, title, header, text, body):
    Path(path).write_text("\n".join([f"* {title}", f".include {header}", text, *body, ".end"]) + "\n")


def start(deck, folder):
    """ngspice on a deck in the run folder, in the background; returns the process and its log."""
    log = Path(folder) / f"{Path(deck).stem}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return process, log


def finish(run, timeout=1800):
    """Wait for an ngspice run and fail on its exit code or any error line in its log."""
    process, log = run
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        raise MeasureError(f"ngspice timed out; see {log.name}") from None
    failed = [line for line in log.read_text().splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if code != 0 or failed:
        raise MeasureError(f"ngspice failed; see {log.name}")
