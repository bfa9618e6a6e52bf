"""Phase margin of every amplifier loop in the channel, by Tian's probe at each amplifier's output.

Run by signoff as a command bench: it reads the cells of $SIGNOFF_NETLIST and the models of
$SIGNOFF_HEADER, inserts the probes, runs one ngspice deck in $SIGNOFF_DIR and prints the figures.
"""
import subprocess
from dataclasses import dataclass
from pathlib import Path

from measure.common import MeasureError, main_guard, print_figure, run_folder
from measure.deck import bench_body, cell_text, read_wrdata, signoff_inputs
from measure.loopgain import phase_margin, tian
from measure.netlist import insert_probe, split_at_amplifier

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "dec 40 1 10g"


@dataclass(frozen=True)
class Probe:
    tag: str
    subckt: str
    instance: str
    nets: tuple
    path: str


@dataclass(frozen=True)
class Loop:
    figure: str
    probe: Probe
    range_high: int = 0
    open_input: bool = False
    mode: str = "single"
    setting: str = "100"


CSA = Probe("csa", "csa", "xamp", ("out",), "xdut.xcsa")
SHAPER1 = Probe("shaper1", "shaper", "xamp1", ("stage1",), "xdut.xshaper")
SHAPER2 = Probe("shaper2", "shaper", "xamp2", ("s",), "xdut.xshaper")
BUFFER = Probe("buffer", "out_buffer", "xamp", ("outp", "outn"), "xdut.xbuffer")
PROBES = (CSA, SHAPER1, SHAPER2, BUFFER)

# peaking time in hundredths of a us, and its pk0 and pk1
SETTINGS = {"050": (0, 0), "100": (1, 0), "150": (0, 1), "200": (1, 1)}
NOMINAL = "100"

LOOPS = (
    Loop("pm_csa_low_deg", CSA, range_high=0),
    Loop("pm_csa_high_deg", CSA, range_high=1),
    Loop("pm_csa_open_low_deg", CSA, range_high=0, open_input=True),
    Loop("pm_csa_open_high_deg", CSA, range_high=1, open_input=True),
    Loop("pm_shaper1_deg", SHAPER1),
    Loop("pm_shaper2_deg", SHAPER2),
    Loop("pm_buffer_dm_deg", BUFFER, mode="dm"),
    Loop("pm_buffer_cm_deg", BUFFER, mode="cm"),
    Loop("pm_shaper1_050_deg", SHAPER1, setting="050"),
    Loop("pm_shaper2_050_deg", SHAPER2, setting="050"),
    Loop("pm_shaper1_200_deg", SHAPER1, setting="200"),
    Loop("pm_shaper2_200_deg", SHAPER2, setting="200"),
    Loop("pm_buffer_dm_050_deg", BUFFER, mode="dm", setting="050"),
    Loop("pm_buffer_cm_050_deg", BUFFER, mode="cm", setting="050"),
)


def source(probe, kind, net):
    return f"{kind}.{probe.path}.{kind}probe_{probe.tag}_{net}"


def code_commands(setting):
    """Control lines that set pk0 and pk1 for a peaking setting.

    The fixture drives the code pins from PWL sources, and a transient reads such a source from its PWL and
    not from dc, so the whole PWL is replaced.
    """
    if setting not in SETTINGS:
        raise MeasureError(f"no peaking setting {setting}; the settings are {', '.join(SETTINGS)}")
    lines = []
    for pin, high in zip(("vpk0", "vpk1"), SETTINGS[setting]):
        lines += [f"let level = {high} * $supply", f"alter @{pin}[pwl] = [ 0 $&level 10u $&level ]"]
    return lines


def loop_commands(loop):
    """Control lines for one loop: the two injections and a data file.

    A loop at a setting other than 1 us sets the code first and puts 1 us back after its sweeps, so the
    other loops, and test decks without code pins, need no code lines.
    """
    probe = loop.probe
    phases = {"single": [0], "dm": [0, 180], "cm": [0, 0]}[loop.mode]
    moved = loop.setting != NOMINAL
    lines = code_commands(loop.setting) if moved else []
    lines += [
        f"let level = {loop.range_high} * $supply",
        "alter vrange dc = $&level",
        f"alter cdet {'1e-18' if loop.open_input else '150p'}",
    ]
    for net, phase in zip(probe.nets, phases):
        lines += [f"alter @{source(probe, 'v', net)}[acmag] = 1", f"alter @{source(probe, 'v', net)}[acphase] = {phase}"]
    lines.append(f"ac {SWEEP}")
    for net, phase in zip(probe.nets, phases):
        lines += [f"alter @{source(probe, 'v', net)}[acmag] = 0", f"alter @{source(probe, 'i', net)}[acmag] = 1",
                  f"alter @{source(probe, 'i', net)}[acphase] = {phase}"]
    lines.append(f"ac {SWEEP}")
    for net in probe.nets:
        lines.append(f"alter @{source(probe, 'i', net)}[acmag] = 0")
    vectors = [f"ac1.v({probe.path}.{net}_amp)" for net in probe.nets]
    vectors += [f"ac2.i({source(probe, 'v', net)})" for net in probe.nets]
    lines += [f"wrdata {loop.figure}.txt {' '.join(vectors)}", "destroy all"]
    if moved:
        lines += code_commands(NOMINAL)
    return lines


def read_sweep(path, columns):
    """Frequency and the complex columns that wrdata wrote, in order."""
    return read_wrdata(path, columns, complex_values=True)


def loop_gain(mode, values):
    """T from the probe's voltages and currents; dm and cm combine the two sides.

    The loop side of each break sits one injected volt above the amplifier side, and the shunt
    source's unit current splits between the amplifier side and the series source.
    """
    if mode == "single":
        vx, current = values
        return tian(vx, vx + 1, 1 + current, -current)
    vxp, vxn, current_p, current_n = values
    sign = -1 if mode == "dm" else 1
    injected_n = sign * 1
    vx = vxp + sign * vxn
    vy = (vxp + 1) + sign * (vxn + injected_n)
    ix = (1 + current_p) + sign * (injected_n + current_n)
    iy = -current_p - sign * current_n
    return tian(vx, vy, ix, iy)


def build_deck(header, cells, bench):
    """The bench with every probe. A drawn csa comes flat in the cells, and its loop is split at its own drains."""
    text, flat_csa = cell_text(cells)
    for probe in PROBES:
        if probe is CSA and flat_csa:
            text = split_at_amplifier(text, "csa", "out", "range", probe.tag)
        else:
            text = insert_probe(text, probe.subckt, probe.instance, probe.nets, probe.tag)
    control = [".control", "optran 1 1 1 10u 20m 0", "set wr_singlescale", "op", "let supply_now = v(vdd)", 'set supply = "$&supply_now"', "destroy all"]
    for loop in LOOPS:
        control += loop_commands(loop)
    control += [".endc", ".end"]
    return "\n".join(["* stability, written by measure/stability.py", f".include {header}", text, *bench_body(bench), *control]) + "\n"


def main():
    folder = run_folder()
    header, netlist = signoff_inputs()
    deck = folder / "stability_run.sp"
    deck.write_text(build_deck(header, netlist, ROOT / "tb/stability.sp"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "stability_ngspice.log").write_text(result.stdout + result.stderr)
    failed = [line for line in result.stdout.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {deck.name}; see stability_ngspice.log")
    for loop in LOOPS:
        columns = 2 * len(loop.probe.nets)
        frequency, values = read_sweep(folder / f"{loop.figure}.txt", columns)
        margin, crossover = phase_margin(frequency, loop_gain(loop.mode, values))
        print_figure(loop.figure, margin)
        print_figure(loop.figure.replace("pm_", "ugf_").replace("_deg", "_mhz"), crossover / 1e6)


if __name__ == "__main__":
    main_guard(main)
