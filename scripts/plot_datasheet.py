# ============================================================================
# plot_datasheet.py -- datasheet curves from the model bench runs
# ============================================================================
#
# Usage: python scripts/plot_datasheet.py RUNS OUTPUT

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS  = ["tt", "ss_cold", "ff_hot"]
NOMINAL  = {0: 1.0e6, 1: 250.0e3}
COLOURS  = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SECTIONS = ("pole_1_hz", "pole_1_q", "zero_1_hz", "zero_1_damping",
            "pole_2_hz", "pole_2_q", "zero_2_hz", "zero_2_damping",
            "real_pole_hz", "g_ref")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records of one run
# ----------------------------------------------------------------------------
def run_folder(runs, corner, range_index):
    folder = Path(runs) / corner / "spec" / "model" / f"{corner}_range_{range_index}.0"
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    return folder


def read_sweep(folder):
    paths = sorted(folder.glob("ac_code*.txt"))
    if len(paths) != 1:
        raise RunError(f"{folder} holds {len(paths)} transistor sweeps, not one")
    code = int(re.search(r"ac_code(\d+)\.txt$", paths[0].name).group(1))
    freqs, gains = [], []
    for number, line in enumerate(paths[0].read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RunError(f"{paths[0]} line {number} is not 'frequency gain'")
        frequency, gain = (float(value) for value in fields)
        if not (math.isfinite(frequency) and math.isfinite(gain)):
            raise RunError(f"{paths[0]} line {number} holds no finite numbers")
        freqs.append(frequency)
        gains.append(gain)
    if len(freqs) < 100:
        raise RunError(f"{paths[0]} holds only {len(freqs)} points")
    return code, freqs, gains


def read_cutoffs(folder, range_index):
    cutoffs = {}
    for line in (folder / "model_bench.log").read_text().splitlines():
        match = re.match(r"^cutoff (\d) (\d+) (\S+)$", line)
        if match and int(match.group(1)) == range_index:
            cutoffs[int(match.group(2))] = float(match.group(3))
    if sorted(cutoffs) != list(range(64)):
        raise RunError(f"{folder}/model_bench.log holds {len(cutoffs)} cutoffs of range {range_index}")
    return cutoffs


def read_parameters(folder):
    values = {}
    for number, line in enumerate((folder / "volgmlp.dat").read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise RunError(f"{folder}/volgmlp.dat line {number} is not 'name index value'")
        values[(fields[0], int(fields[1]))] = float(fields[2])
    return values


# ----------------------------------------------------------------------------
# Model response from its sections
# ----------------------------------------------------------------------------
def model_gain_db(values, range_index, code, frequency):
    get = lambda name: values[(name, range_index)]
    scale = values[("gm", code)] / get("g_ref")
    s = 2j * math.pi * frequency
    response = 1.0
    for k in (1, 2):
        wp = 2 * math.pi * get(f"pole_{k}_hz") * scale
        wz = 2 * math.pi * get(f"zero_{k}_hz") * scale
        q = get(f"pole_{k}_q")
        damping = get(f"zero_{k}_damping")
        response *= (wp / wz) ** 2 * (s * s + 2 * damping * wz * s + wz * wz) / (s * s + wp * s / q + wp * wp)
    response /= 1 + s / (2 * math.pi * get("real_pole_hz") * scale)
    return 20 * math.log10(abs(response * get("gain")))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def stamp(figure, run):
    figure.text(0.99, 0.01, f"scripts/plot_datasheet.py, {run}", ha="right", va="bottom",
                fontsize=6, color="grey")


def plot_response(runs, output, run):
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, range_index in zip(axes, (0, 1)):
        for corner in CORNERS:
            code, freqs, gains = read_sweep(run_folder(runs, corner, range_index))
            axis.semilogx([f / NOMINAL[range_index] for f in freqs], gains,
                          color=COLOURS[corner], linewidth=1.0, label=f"{corner}, code {code}")
        axis.set_title(f"Range {range_index}, fc = {NOMINAL[range_index] / 1e3:g} kHz", fontsize=9)
        axis.set_xlabel("f / fc")
        axis.set_xlim(0.01, 60)
        axis.set_ylim(-90, 5)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("Differential gain (dB)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, run)
    figure.savefig(Path(output) / "response.png", dpi=110)
    plt.close(figure)


def plot_trim(runs, output, run):
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for corner in CORNERS:
        for range_index, style in ((0, "-"), (1, "--")):
            cutoffs = read_cutoffs(run_folder(runs, corner, range_index), range_index)
            axis.plot(range(64), [cutoffs[c] / NOMINAL[range_index] for c in range(64)], style,
                      color=COLOURS[corner], linewidth=1.0, label=f"{corner}, range {range_index}")
    axis.axhline(1.0, color="grey", linewidth=0.5)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("Cutoff / nominal cutoff")
    axis.set_xlim(0, 63)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, run)
    figure.savefig(Path(output) / "trim.png", dpi=110)
    plt.close(figure)


def plot_rejection(runs, output, run):
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for corner in CORNERS:
        folder = run_folder(runs, corner, 0)
        code, freqs, gains = read_sweep(folder)
        values = read_parameters(folder)
        dc = gains[0]
        points = [(f, g) for f, g in zip(freqs, gains) if 0.1 * NOMINAL[0] <= f <= 10 * NOMINAL[0]]
        axis.semilogx([f / NOMINAL[0] for f, _ in points], [dc - g for _, g in points],
                      color=COLOURS[corner], linewidth=1.0, label=f"{corner}, extracted, code {code}")
        model_dc = model_gain_db(values, 0, code, 1.0)
        axis.semilogx([f / NOMINAL[0] for f, _ in points],
                      [model_dc - model_gain_db(values, 0, code, f) for f, _ in points],
                      ":", color=COLOURS[corner], linewidth=1.0, label=f"{corner}, model")
    axis.axvline(2.0, color="grey", linewidth=0.5)
    axis.text(2.05, 5, "2 fc ripple", fontsize=7, color="grey")
    axis.set_xlabel("f / fc (range 0)")
    axis.set_ylabel("Attenuation below DC (dB)")
    axis.set_xlim(0.1, 10)
    axis.set_ylim(-5, 100)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    stamp(figure, run)
    figure.savefig(Path(output) / "rejection.png", dpi=110)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        raise RunError("usage: python scripts/plot_datasheet.py RUNS OUTPUT")
    runs, output = arguments
    commit_file = Path(runs) / "commit.txt"
    if not commit_file.is_file():
        raise RunError(f"no {commit_file} naming the commit of the runs")
    run = f"make model at commit {commit_file.read_text().strip()}"
    plot_response(runs, output, run)
    plot_trim(runs, output, run)
    plot_rejection(runs, output, run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, OSError, ValueError, KeyError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
