# ============================================================================
# plot_passband.py -- passband detail against the prototype
# ============================================================================

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy import signal

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RANGES  = {0: "range 0, 1 MHz", 1: "range 1, 250 kHz"}
SPAN    = (0.01, 1.1)


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Final sweep of one trim run
# ----------------------------------------------------------------------------
def final_sweep(runs, corner, range_index):
    trim = Path(runs) / "spec" / "trim"
    # signoff run names a folder by the row's own conditions, signoff sim by
    # those given on its command line
    names = [f"{corner}_range_{range_index}", f"{corner}_cm_offset_0.0_range_{range_index}.0",
             f"{corner}_range_{range_index}.0"]
    folders = [trim / name for name in names if (trim / name).is_dir()]
    if len(folders) != 1:
        raise RunError(f"{trim} holds {len(folders)} runs of {corner}, range {range_index}, not one")
    folder = folders[0]
    paths = sorted(folder.glob(f"ac_range{range_index}_code*_d500.txt"))
    if len(paths) != 1:
        raise RunError(f"{folder} holds {len(paths)} final sweeps of range {range_index}, not one")
    code = int(re.search(r"_code(\d+)_d500\.txt$", paths[0].name).group(1))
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
    return code, np.array(freqs), np.array(gains)


# Last fall through 1 dB below the first point, interpolated in log f
def cutoff(freqs, gains):
    target = gains[0] - 1.0
    found = None
    for i in range(len(freqs) - 1):
        if gains[i] >= target > gains[i + 1]:
            share = (gains[i] - target) / (gains[i] - gains[i + 1])
            found = freqs[i] * math.exp(share * math.log(freqs[i + 1] / freqs[i]))
    if found is None:
        raise RunError("the sweep never falls 1 dB below its first point")
    return found


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def main(runs, output):
    b, a = signal.ellip(5, 1, 55, 1, analog=True)
    normalised = np.logspace(math.log10(SPAN[0]), math.log10(SPAN[1]), 600)
    _, response = signal.freqs(b, a, worN=normalised)
    prototype = 20 * np.log10(np.abs(response) / abs(b[-1] / a[-1]))

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for axis, range_index in zip(axes, RANGES):
        axis.semilogx(normalised, prototype, color="tab:green", linestyle="--",
                      label="ellip(5, 1, 55)")
        for corner in CORNERS:
            code, freqs, gains = final_sweep(runs, corner, range_index)
            fc = cutoff(freqs, gains)
            kept = (freqs >= SPAN[0] * fc) & (freqs <= SPAN[1] * fc)
            axis.semilogx(freqs[kept] / fc, gains[kept] - gains[0],
                          color=COLOURS[corner], label=f"{corner}, code {code}")
        axis.set_title(RANGES[range_index], fontsize=9)
        axis.set_xlabel("frequency / measured fc")
        axis.set_xlim(*SPAN)
        axis.set_ylim(-2.5, 1.0)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("gain relative to DC (dB)")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python scripts/plot_passband.py RUN_FOLDER OUTPUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (RunError, OSError) as error:
        sys.exit(f"plot_passband.py: {error}")
