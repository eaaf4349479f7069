"""Lock transient plot from a loop bench folder: phase error and DCO frequency against time."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

from . import measure, spice
from .loop import N, PROBES, STEP_AFTER

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def series(path, vdd):
    data = measure.read_wrdata(path, [PROBES["ref"], PROBES["fb"]])
    ref = measure.crossings(data["time"], data[PROBES["ref"]], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data[PROBES["fb"]], vdd / 2, "rise")
    error = measure.pair_phase_error(ref, fb)
    frequency = N / np.diff(fb)
    return ref, error, fb[1:], frequency


def main(folder, output):
    folder = Path(folder)
    vdd = spice.corner_table()[folder.name]["vdd"]
    if (folder / "whole" / "run.txt").is_file():
        runs = [("whole loop on transistors", folder / "whole" / "run.txt")]
    else:
        runs = [("settling run (behavioural DCO and dividers)", folder / "settle" / "run.txt"),
                (f"cel_analog on transistors, reference step after cycle {STEP_AFTER}",
                 folder / "transistor" / "run.txt")]
    figure, axes = plt.subplots(2, len(runs), figsize=(10, 5), squeeze=False)
    for column, (title, path) in enumerate(runs):
        ref, error, fb, frequency = series(path, vdd)
        axes[0, column].plot((ref - ref[0]) * 1e9, error * 1e12, ".-")
        axes[0, column].set_title(title, fontsize=9)
        axes[0, column].set_ylabel("phase error (ps)")
        axes[1, column].plot((fb - ref[0]) * 1e9, frequency / 1e9, ".-")
        axes[1, column].set_ylabel("DCO frequency (GHz)")
        axes[1, column].set_xlabel("time from first reference edge (ns)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    figure.suptitle(f"Lock transient at {folder.name}, N = {N} (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
