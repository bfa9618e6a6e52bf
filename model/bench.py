"""Model bench: fits the Verilog-A channel to block simulations at this corner and compares it with the transistors at 50 fC.

Run by signoff as a command bench with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core among the cells).
"""
import subprocess
import time
from pathlib import Path

import numpy as np

from measure.common import MeasureError, main_guard, print_figure, run_folder
from measure.deck import bench_body, cell_text, finish, read_wrdata, signoff_inputs, start, write_deck
from model import extract

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tb/model"
START = 1e-6
CHARGE = 50e-15
TP_STEP = 50e-3
DETECTOR = 150e-12
DETECTOR_LARGE = 300e-12
RANGES = {0: "low", 1: "high"}
LOCKED = "100"
# the transistor channel's pulses, in two decks of about equal length
CHANNEL_GROUPS = (("050", "100"), ("150", "200"))
POLL = 0.5


def compile_model(folder):
    target = Path(folder) / "channel.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/channel.va"), "-o", str(target)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"OpenVAF failed on model/channel.va: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def pulse_file(folder, prefix, setting, code):
    """The 1 us pulses keep the names that measure/plots.py reads."""
    if setting == LOCKED:
        return Path(folder) / f"{prefix}_{code}.txt"
    return Path(folder) / f"{prefix}_{setting}_{code}.txt"


def with_settings(body, settings):
    """A deck's lines with its one 'foreach setting' loop cut to the given settings."""
    loops = [index for index, line in enumerate(body) if line.split()[:2] == ["foreach", "setting"]]
    if len(loops) != 1:
        raise MeasureError(f"the deck needs exactly one 'foreach setting' line, it has {len(loops)}")
    body = list(body)
    body[loops[0]] = "foreach setting " + " ".join(settings)
    return body


def run_side_by_side(folder, header, cells, decks):
    """Each deck (name: body lines) in its own ngspice at once. The first deck to fail ends the wait, and the
    others are stopped rather than left running."""
    running = []
    for name, body in decks.items():
        deck = Path(folder) / f"{name}_run.sp"
        write_deck(deck, f"{name}, written by model/bench.py", header, cells, body)
        running.append(start(deck, folder))
    try:
        waiting = list(running)
        while waiting:
            done = [run for run in waiting if run[0].poll() is not None]
            for run in done:
                waiting.remove(run)
                finish(run)
            if waiting and not done:
                time.sleep(POLL)
    finally:
        for process, _ in running:
            if process.poll() is None:
                process.kill()
                process.wait()


def block_parameters(folder):
    """Every model parameter, from the runs of csa_step, shaper_ac and buffer_ac in the folder."""
    steps = {}
    for run in ("low_150p", "low_300p", "high_150p"):
        time, (out,) = read_wrdata(folder / f"csa_step_{run}.txt", 1)
        steps[run] = extract.step_response(time, out, START, CHARGE)
    decays = {}
    for name in ("low", "high"):
        time, (out,) = read_wrdata(folder / f"csa_decay_{name}.txt", 1)
        decays[name] = extract.decay_time(time, out, START)
    parameters = extract.charge_amplifier(steps["low_150p"], steps["low_300p"], steps["high_150p"], decays["low"], decays["high"],
                                          DETECTOR, DETECTOR_LARGE)

    time, (detector_out,) = read_wrdata(folder / "csa_step_low_150p.txt", 1)
    tp_time, (tp_out,) = read_wrdata(folder / "csa_step_tp.txt", 1)
    parameters["c_inject"] = extract.injection(tp_time, np.interp(tp_time, time, detector_out), tp_out, START, CHARGE, TP_STEP)

    transfers = {}
    for setting in extract.SETTINGS:
        for code, name in RANGES.items():
            frequency, transfers[setting, name] = read_wrdata(folder / f"shaper_ac_{setting}_{code}.txt", 3, complex_values=True)
    tau_f = {name: parameters[f"rf_{name}"] * parameters[f"cf_{name}"] for name in RANGES.values()}
    shaper, shaper_rms = extract.shaper(frequency, transfers, tau_f)
    parameters.update(shaper)

    frequency, shunt_in = read_wrdata(folder / "buffer_ac_in.txt", 4, complex_values=True)
    frequency_out, shunt_out = read_wrdata(folder / "buffer_ac_out.txt", 4, complex_values=True)
    if not np.array_equal(frequency, frequency_out):
        raise MeasureError("the buffer's two AC sweeps have different frequencies")
    buffer, buffer_rms = extract.output_buffer(frequency, shunt_in, shunt_out)
    parameters.update(buffer)
    parameters["out_cm"] = read_common_mode(folder / "buffer_op.txt")
    fits = {"cr": shaper_rms["cr"], "lp": shaper_rms["lp"], "buffer": buffer_rms}
    return parameters, steps, fits


def read_common_mode(path):
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    words = path.read_text().split()
    if len(words) != 2 or words[0] != "out_cm":
        raise MeasureError(f"{path.name} is not 'out_cm value'")
    try:
        return float(words[1])
    except ValueError:
        raise MeasureError(f"{path.name}: {words[1]} is not a number") from None


def pulses(folder, prefix):
    """Peak and peaking time of the 50 fC pulse at each setting and range."""
    found = {}
    for setting in extract.SETTINGS:
        for code in RANGES:
            time, (outp, outn) = read_wrdata(pulse_file(folder, prefix, setting, code), 2)
            found[setting, code] = extract.pulse_peak(time, outp - outn, START)
            if found[setting, code][0] <= 0:
                raise MeasureError(f"{prefix} at {setting} in range {code} has a negative peak, so the sign is wrong")
    return found


def main():
    folder = run_folder()
    header, netlist = signoff_inputs()
    cells, _ = cell_text(netlist)
    compile_model(folder)

    # block runs and the transistor channel, side by side, one thread each
    decks = {"csa_step": bench_body(DECKS / "csa_step.sp"), "shaper_ac": bench_body(DECKS / "shaper_ac.sp"),
             "buffer_ac": bench_body(DECKS / "buffer_ac.sp")}
    channel = bench_body(DECKS / "channel_pulse.sp")
    for group in CHANNEL_GROUPS:
        decks["channel_pulse_" + "_".join(group)] = with_settings(channel, group)
    run_side_by_side(folder, header, cells, decks)

    parameters, steps, fits = block_parameters(folder)
    (folder / "model_parameters.txt").write_text("name value\n" + "".join(f"{key} {float(value)!r}\n" for key, value in parameters.items()))
    cards = [extract.model_card(f"channel_{setting}_{code}", parameters, code, setting)
             for setting in extract.SETTINGS for code in RANGES]
    deck = folder / "model_pulse_run.sp"
    write_deck(deck, "model_pulse, written by model/bench.py", header, "\n".join(cards), bench_body(DECKS / "model_pulse.sp"))
    finish(start(deck, folder))

    transistors = pulses(folder, "channel_pulse")
    model = pulses(folder, "model_pulse")
    for setting in extract.SETTINGS:
        for code, name in RANGES.items():
            label = name if setting == LOCKED else f"{setting}_{name}"
            model_peak, model_time = model[setting, code]
            channel_peak, channel_time = transistors[setting, code]
            print_figure(f"error_{label}_pct", 100 * abs(model_peak / channel_peak - 1))
            print_figure(f"model_peak_{label}_v", model_peak)
            print_figure(f"model_tpeak_{label}_us", model_time * 1e6)
            print_figure(f"channel_peak_{label}_v", channel_peak)
            print_figure(f"channel_tpeak_{label}_us", channel_time * 1e6)
    for key, value in parameters.items():
        print_figure(f"param_{key}", value)
    print_figure("rise_high_fitted_ns", steps["high_150p"].tau_rise * 1e9)
    for key, value in fits.items():
        print_figure(f"fit_{key}_rms_pct", 100 * value)


if __name__ == "__main__":
    main_guard(main)
