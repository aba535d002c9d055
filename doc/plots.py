# Writes the datasheet's curves (doc/*.png) from the run folders of one
# `signoff run signoff/sasxo.toml` (build/signoff/sasxo by default), and prints
# the run's name on each picture: python3 doc/plots.py RUN_NAME [FOLDER]
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": "1.8", "ss_cold": "1.62", "ff_hot": "1.98"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODES = [format(code, "03b") for code in range(8)]


def named(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def footer(figure, run, what):
    figure.text(0.01, 0.01, f"{what}, from {run}", fontsize=7, color="0.35")


def negres_temperature(folder, run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, vdd in CORNERS.items():
        values = named(os.path.join(folder, "spec", "drift", f"{corner}_vdd_{vdd}", "post.log"))
        points = sorted((int(key[3:-5].replace("m", "-")), value) for key, value in values.items()
                        if re.fullmatch(r"rn_m?\d+c_ohm", key))
        axes.plot(*zip(*points), "o-", color=COLOURS[corner], label=f"{corner}, {vdd} V")
    axes.axhline(300, color="0.4", linestyle="--", linewidth=1, label="limit 300 ohm")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("negative resistance (ohm)")
    axes.set_title("Negative resistance at code 100, normal mode")
    axes.legend(fontsize=8, loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run, "drift bench, extracted blocks, .ac")
    figure.savefig(os.path.join(HERE, "negres_temperature.png"), dpi=100)


def trim_sweep(folder, run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        values = named(os.path.join(folder, "spec", "negres", corner, "post.log"))
        axes.plot(range(8), [values[f"trim_{code}_normal_ppm"] for code in CODES], "o-",
                  color=COLOURS[corner], label=corner)
    axes.axhspan(-100, 100, color="0.9", zorder=0)
    axes.set_xticks(range(8), CODES)
    axes.set_xlabel("trim code (trim2 trim1 trim0)")
    axes.set_ylabel("frequency error (ppm)")
    axes.set_title("Zero-reactance frequency against trim code")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run, "negres bench, extracted blocks, .ac")
    figure.savefig(os.path.join(HERE, "trim_sweep.png"), dpi=100)


def steady_waveform(folder, run):
    table = np.loadtxt(os.path.join(folder, "spec", "steady", "tt", "steady_run.dat"))
    time, xin, clock = table[:, 0], table[:, 1], table[:, 5]
    inside = time >= time[-1] - 0.5e-6
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot((time[inside] - time[inside][0]) * 1e9, xin[inside], color="tab:blue", label="xin")
    axes.plot((time[inside] - time[inside][0]) * 1e9, clock[inside], color="tab:orange", label="clk_out, buffered")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Steady oscillation at tt, last 5 cycles")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run, "steady bench, extracted blocks, transient")
    figure.savefig(os.path.join(HERE, "steady_waveform.png"), dpi=100)


def model_envelope(folder, run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = np.loadtxt(os.path.join(folder, "spec", "model", corner, "model_envelope.dat"))
        axes.semilogy(table[:, 0] * 1e-6, table[:, 1], color=COLOURS[corner], label=corner)
    axes.set_ylim(1e-8, 2)
    axes.set_xlabel("time from en (ms)")
    axes.set_ylabel("amplitude at xin (V peak to peak)")
    axes.set_title("Start-up from a 10 uV kick, model")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run, "model bench, parameters from extracted blocks")
    figure.savefig(os.path.join(HERE, "model_envelope.png"), dpi=100)


def main(run, folder):
    negres_temperature(folder, run)
    trim_sweep(folder, run)
    steady_waveform(folder, run)
    model_envelope(folder, run)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 doc/plots.py RUN_NAME [FOLDER]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else os.path.join(HERE, "..", "build", "signoff", "sasxo"))
