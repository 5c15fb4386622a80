"""Phase noise by source from a noise bench's run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from elvquad import jitter


def draw(folder, target):
    folder = Path(folder)
    table = np.genfromtxt(folder / "noise.csv", delimiter=",", names=True)
    ring_hz = float((folder / "ring_ghz.txt").read_text()) * 1e9
    offsets = table["offset_hz"]
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    total = np.zeros_like(offsets)
    for name in table.dtype.names[1:]:
        total += table[name]
        axes.semilogx(offsets, jitter.phase_noise_dbc(offsets, table[name], ring_hz), label=name.split("_")[0])
    axes.semilogx(offsets, jitter.phase_noise_dbc(offsets, total, ring_hz), color="k", label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"phase noise at {ring_hz / 1e9:.2f} GHz (dBc/Hz)")
    axes.set_title(f"Closed-loop phase noise by source, {folder.name}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: noise_plot.py RUN_FOLDER PNG")
    draw(sys.argv[1], sys.argv[2])
