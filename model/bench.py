"""Model bench: fits the Verilog-A channel to block simulations at this corner and compares it with the transistors at 50 fC.

Run by signoff as a command bench with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core among the cells).
"""
import subprocess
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


def compile_model(folder):
    target = Path(folder) / "channel.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/channel.va"), "-o", str(target)], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"OpenVAF failed on model/channel.va: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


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

    frequency, (out, stage1, s) = read_wrdata(folder / "shaper_ac.txt", 3, complex_values=True)
    shaper, shaper_rms = extract.shaper(frequency, out, stage1, s)
    parameters.update(shaper)
    frequency, (s, vref, outp, outn) = read_wrdata(folder / "buffer_ac.txt", 4, complex_values=True)
    buffer, buffer_rms = extract.output_buffer(frequency, s, vref, outp, outn)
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
    """Peak and peaking time of the 50 fC pulse in each range."""
    found = {}
    for code in RANGES:
        time, (outp, outn) = read_wrdata(folder / f"{prefix}_{code}.txt", 2)
        found[code] = extract.pulse_peak(time, outp - outn, START)
        if found[code][0] <= 0:
            raise MeasureError(f"{prefix} in range {code} has a negative peak, so the sign is wrong")
    return found


def main():
    folder = run_folder()
    header, netlist = signoff_inputs()
    cells, _ = cell_text(netlist)
    compile_model(folder)

    # block runs and the transistor channel, side by side, one thread each
    running = []
    for name in ("csa_step", "channel_pulse", "shaper_ac", "buffer_ac"):
        deck = folder / f"{name}_run.sp"
        write_deck(deck, f"{name}, written by model/bench.py", header, cells, bench_body(DECKS / f"{name}.sp"))
        running.append(start(deck, folder))
    for process in running:
        finish(process)

    parameters, steps, fits = block_parameters(folder)
    (folder / "model_parameters.txt").write_text("name value\n" + "".join(f"{key} {float(value)!r}\n" for key, value in parameters.items()))
    cards = [extract.model_card(f"channel_{name}", parameters, code) for code, name in RANGES.items()]
    deck = folder / "model_pulse_run.sp"
    write_deck(deck, "model_pulse, written by model/bench.py", header, "\n".join(cards), bench_body(DECKS / "model_pulse.sp"))
    finish(start(deck, folder))

    transistors = pulses(folder, "channel_pulse")
    model = pulses(folder, "model_pulse")
    for code, name in RANGES.items():
        print_figure(f"error_{name}_pct", 100 * abs(model[code][0] / transistors[code][0] - 1))
        print_figure(f"model_peak_{name}_v", model[code][0])
        print_figure(f"model_tpeak_{name}_us", model[code][1] * 1e6)
        print_figure(f"channel_peak_{name}_v", transistors[code][0])
        print_figure(f"channel_tpeak_{name}_us", transistors[code][1] * 1e6)
    for key, value in parameters.items():
        print_figure(f"param_{key}", value)
    print_figure("rise_high_fitted_ns", steps["high_150p"].tau_rise * 1e9)
    for key, value in fits.items():
        print_figure(f"fit_{key}_rms_pct", 100 * value)


if __name__ == "__main__":
    main_guard(main)
