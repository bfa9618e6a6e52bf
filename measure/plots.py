"""The datasheet's curves, from the last `signoff run signoff/channel.toml` (build/signoff/channel) and the ENC sweep."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.common import MeasureError, main_guard, read_table  # noqa: E402
from measure.deck import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/channel/spec"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
RANGES = {0: "low", 1: "high"}
FULL_SCALE_FC = {0: 100, 1: 400}
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
GROUPS = ("input_device", "source_sink", "feedback_resistors", "csa_other", "shaper_network", "shaper_stage1",
          "shaper_dc_path", "after_shaper", "bias", "bench")
# the peaking settings, as the model bench names its transistor pulses (1 us has no setting in the name)
SETTINGS = {"050": "0.5 us", "": "1 us", "150": "1.5 us", "200": "2 us"}
START = 1e-6


def figures(path):
    """Every 'name = value' line of a bench's log."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run signoff run signoff/channel.toml first")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)


def pulse_trace(path):
    """Time after the charge (us) and outp - outn from its baseline (mV) of one model-bench pulse file."""
    time, (outp, outn) = read_wrdata(path, 2)
    diff = outp - outn
    baseline = diff[(time > START - 0.4e-6) & (time < START)].mean()
    return (time - START) * 1e6, (diff - baseline) * 1e3


def pulse_figure(draw, title, legend, name):
    """Both ranges side by side; draw(axis, code) puts the curves of one range."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharex=True)
    for code, range_name in RANGES.items():
        draw(axes[code], code)
        axes[code].set_title(f"{range_name} range, {title}")
        axes[code].set_xlabel("time after the charge (us)")
        axes[code].set_xlim(-0.5, 5)
        axes[code].grid(alpha=0.3)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[0].legend(title=legend, fontsize=8)
    save(figure, name)


def pulses():
    def draw(axis, code):
        for corner in CORNERS:
            for prefix, style, label in (("channel_pulse", "-", corner), ("model_pulse", ":", None)):
                axis.plot(*pulse_trace(RUN / "model" / corner / f"{prefix}_{code}.txt"), style, color=COLOURS[corner],
                          label=label)
    pulse_figure(draw, "50 fC", "extracted core; model dotted", "pulse.png")


def settings():
    """The transistor channel's 50 fC pulse at each peaking setting, both ranges, at typical."""
    def draw(axis, code):
        for setting, label in SETTINGS.items():
            stem = f"channel_pulse_{setting}_{code}" if setting else f"channel_pulse_{code}"
            axis.plot(*pulse_trace(RUN / "model" / "tt" / f"{stem}.txt"), label=label)
    pulse_figure(draw, "50 fC, typical", "extracted core", "settings.png")


def linearity():
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        rows = np.array(read_table(RUN / "transfer" / corner / "transfer_peaks.txt", ["range", "charge_fc", "peak_v"]))
        for code, name in RANGES.items():
            charges, peaks = rows[rows[:, 0] == code, 1], rows[rows[:, 0] == code, 2]
            if charges.size < 3:
                raise MeasureError(f"transfer at {corner} has fewer than three {name}-range points")
            slope, offset = np.polyfit(charges, peaks, 1)
            residual = 100 * (peaks - slope * charges - offset) / (slope * FULL_SCALE_FC[code])
            axis.plot(100 * charges / FULL_SCALE_FC[code], residual, "o-" if code == 0 else "s--", color=COLOURS[corner],
                      label=f"{corner}, {name}", markersize=4)
    axis.set_xlabel("charge (% of full scale)")
    axis.set_ylabel("residual (% of full scale)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "linearity.png")


def noise_shares():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    width = 0.27
    positions = np.arange(len(GROUPS))
    for code, name in RANGES.items():
        for index, corner in enumerate(CORNERS):
            found = figures(RUN / "noise" / corner / "post.log")
            missing = [group for group in GROUPS if f"share_{group}_{name}_e" not in found]
            if missing:
                raise MeasureError(f"noise at {corner} printed no share for {', '.join(missing)}")
            values = [found[f"share_{group}_{name}_e"] for group in GROUPS]
            axes[code].bar(positions + (index - 1) * width, values, width, color=COLOURS[corner], label=corner)
        axes[code].set_title(f"{name} range")
        axes[code].set_xticks(positions, [group.replace("_", " ") for group in GROUPS], rotation=40, ha="right", fontsize=8)
        axes[code].grid(axis="y", alpha=0.3)
    axes[0].set_ylabel("ENC share (e rms)")
    axes[0].legend(fontsize=8)
    save(figure, "noise_shares.png")


def enc_sweep():
    path = DOC / "enc_sweep.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run make enc-sweep first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",")
    needed = ["corner", "cdet_pf", "enc_low_e", "enc_high_e"]
    if header != needed:
        raise MeasureError(f"{path} must have the columns {','.join(needed)}")
    rows = [line.split(",") for line in lines[1:]]
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        chosen = sorted((float(row[1]), float(row[2]), float(row[3])) for row in rows if row[0] == corner)
        if len(chosen) < 2:
            raise MeasureError(f"{path} has fewer than two points at {corner}")
        chosen = np.array(chosen)
        axis.plot(chosen[:, 0], chosen[:, 1], "o-", color=COLOURS[corner], label=f"{corner}, low", markersize=4)
        axis.plot(chosen[:, 0], chosen[:, 2], "s--", color=COLOURS[corner], label=f"{corner}, high", markersize=4)
    axis.axhline(1800, color="black", linewidth=0.8)
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e rms)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, "enc_cdet.png")


PLOTS = {"pulse": pulses, "settings": settings, "linearity": linearity, "noise": noise_shares, "enc": enc_sweep}


def main():
    chosen = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        raise MeasureError(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    for name in chosen:
        PLOTS[name]()


if __name__ == "__main__":
    main_guard(main)
