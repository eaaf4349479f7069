"""Phase noise by source at the 2.0 GHz output, from the lines the noise budget writes."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_lines(path):
    path = Path(path)
    try:
        with path.open() as handle:
            names = handle.readline().strip().split(",")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if names[0] != "offset_hz" or len(names) < 2:
        raise ValueError(f"{path}: not a file of phase noise lines")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled rows")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names[1:])}


def main(source, output):
    offset, lines = read_lines(source)
    corner = Path(source).resolve().parent.name
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, line in lines.items():
        if not np.any(line > 0):
            continue
        style = "--" if name.startswith("DCO ") and name != "DCO (free running)" else "-"
        width = 2.2 if name == "DCO (free running)" else 1.2
        with np.errstate(divide="ignore"):
            axis.semilogx(offset, 10 * np.log10(line), style, linewidth=width, label=name)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at the 2.0 GHz output (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {corner}: estimate from ngspice .noise and the ISF"
                   " (schematic), open loop", fontsize=9)
    axis.set_ylim(bottom=-200)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (ValueError, IndexError) as error:
        print(f"phase noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
