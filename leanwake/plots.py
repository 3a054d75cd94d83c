"""The datasheet's curves, drawn from the folders that `signoff sim ... --out RUNS/NAME` leaves."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from leanwake import modelbench, wrdata

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
THRESHOLD_LINE = re.compile(r"^threshold code (\d+) : ([-+0-9.eE]+) V\s*$")
SENS_LIMITS = {"fast": 5.0, "slow": 3.0}


class PlotError(Exception):
    """A bench output is missing or can't be read."""


def bench_folder(runs, bench, corner):
    """The one folder of `bench` at `corner` under `runs`."""
    found = sorted(Path(runs).glob(f"**/spec/{bench}/{corner}"))
    if len(found) != 1:
        raise PlotError(f"{runs}: {len(found)} folders of {bench} at {corner}, expected one")
    return found[0]


def loop_gain(path):
    """Frequency (Hz), loop gain (dB) and phase (deg) from bbamp_loop's loop_fast.txt or loop_slow.txt."""
    try:
        freq, (gain, phase) = wrdata.read(path, 2)
    except wrdata.WrdataError as error:
        raise PlotError(str(error)) from None
    return freq, gain, phase


def thresholds(log):
    """{code: threshold in V} from the lines of slicer_trim's run log."""
    codes = {}
    for line in Path(log).read_text().splitlines():
        match = THRESHOLD_LINE.match(line.strip())
        if match:
            codes[int(match[1])] = float(match[2])
    if len(codes) < 2:
        raise PlotError(f"{log}: fewer than two threshold lines")
    return dict(sorted(codes.items()))


def bench_figures(log, names):
    """{name: value} of the `name = value` lines that a command bench printed, for every name asked."""
    path = Path(log)
    if not path.is_file():
        raise PlotError(f"missing: {path}")
    try:
        return modelbench.parse(path.read_text(), names)
    except modelbench.BenchError as error:
        raise PlotError(f"{path}: {error}") from None


def plot_loop(runs, png):
    import matplotlib.pyplot as plt

    fig, (gain_ax, phase_ax) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        folder = bench_folder(runs, "bbamp_loop", corner)
        for mode, style in (("fast", "-"), ("slow", "--")):
            freq, gain, phase = loop_gain(folder / f"loop_{mode}.txt")
            label = f"{corner}, {mode}"
            gain_ax.semilogx(freq, gain, style, color=COLOURS[corner], label=label)
            phase_ax.semilogx(freq, phase, style, color=COLOURS[corner])
    gain_ax.axhline(0, color="0.6", linewidth=0.8)
    gain_ax.set_ylabel("loop gain (dB)")
    gain_ax.set_ylim(-40, 40)
    gain_ax.legend(fontsize=7, ncol=2)
    phase_ax.axhline(-125, color="0.6", linewidth=0.8)
    phase_ax.set_ylabel("phase (deg)")
    phase_ax.set_ylim(-200, 10)
    phase_ax.set_xlabel("frequency (Hz)")
    phase_ax.set_xlim(1e3, 1e8)
    gain_ax.set_title("lw_bbamp loop gain, extracted (bench bbamp_loop)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def plot_trim(runs, png):
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        codes = thresholds(bench_folder(runs, "slicer_trim", corner) / "run.log")
        ax.plot(list(codes), [1e3 * v for v in codes.values()], "o-", color=COLOURS[corner], label=corner, markersize=3)
    ax.axhline(0, color="0.6", linewidth=0.8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("threshold at the slicer input (mV)")
    ax.set_title("lw_slicer threshold against code, schematic (bench slicer_trim)", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def plot_model(runs, conversion_png, sensitivity_png):
    import matplotlib.pyplot as plt

    from leanwake import model

    names = ("id_over_gm_mv", "gate_gain", "shift_tran_uv", "sens_fast_mv", "sens_slow_mv")
    figures = {corner: bench_figures(bench_folder(runs, "model", corner) / "command.log", names) for corner in CORNERS}

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    amplitude = np.logspace(np.log10(0.5e-3), np.log10(50e-3), 80)
    for corner in CORNERS:
        v0, a = 1e-3 * figures[corner]["id_over_gm_mv"], figures[corner]["gate_gain"]
        ax.loglog(1e3 * amplitude, 1e6 * model.shift(amplitude, v0, a), color=COLOURS[corner], label=f"{corner}, model")
        ax.loglog([5.0], [figures[corner]["shift_tran_uv"]], "o", color=COLOURS[corner], markersize=5)
    ax.set_xlabel("carrier at RFIN (mV peak)")
    ax.set_ylabel("detector output shift (uV)")
    ax.set_title("conversion, model (lines) and transistors at 5 mV (points), extracted core (bench model)", fontsize=8)
    ax.legend(fontsize=8)
    ax.grid(True, which="both", color="0.9")
    fig.tight_layout()
    fig.savefig(conversion_png, dpi=80)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    width = 0.38
    for offset, mode in ((-width / 2, "fast"), (width / 2, "slow")):
        values = [figures[corner][f"sens_{mode}_mv"] for corner in CORNERS]
        ax.bar(np.arange(len(CORNERS)) + offset, values, width, label=f"{mode} mode", color="tab:blue" if mode == "fast" else "tab:orange")
        ax.axhline(SENS_LIMITS[mode], color="tab:blue" if mode == "fast" else "tab:orange", linestyle="--", linewidth=0.9)
    ax.set_xticks(np.arange(len(CORNERS)), CORNERS)
    ax.set_ylabel("sensitivity (mV peak at RFIN)")
    ax.set_title("sensitivity at 10 dB SNR, model, extracted core (bench model); dashed: limits", fontsize=8)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(sensitivity_png, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        plot_loop(args.runs, args.doc / "bbamp_loop_gain.png")
        plot_trim(args.runs, args.doc / "lw_slicer_trim.png")
        plot_model(args.runs, args.doc / "detector_conversion.png", args.doc / "sensitivity.png")
    except PlotError as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
