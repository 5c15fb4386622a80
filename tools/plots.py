"""Tuning curves, the bands over the ring's five conditions and the lock transient, from the sign-off run's bench outputs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path("build/signoff/elvquad/spec")
OUT = Path("doc/plots")


def tuning(source, target):
    """bands.csv holds each band at VDD/2 - 25 mV, VDD/2 and VDD/2 + 25 mV; the run's header gives VDD."""
    header = (source.parent / "header.spice").read_text()
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", header).group(1))
    table = np.genfromtxt(source, delimiter=",", names=True)
    window = np.array([vdd / 2 - 0.025, vdd / 2, vdd / 2 + 0.025]) * 1e3
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for row in table:
        axes.plot(window, [row["low_ghz"], row["centre_ghz"], row["high_ghz"]], marker="o", label=f"band {int(row['band'])}")
    axes.axhspan(5.6, 6.4, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (mV)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Oscillator bands on the calibration window, tt (schematic)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


CONDITIONS = (("ss_temp_0", "ss, 0 °C"), ("ss", "ss, 105 °C"), ("tt", "tt, 25 °C"), ("ff", "ff, 0 °C"),
              ("ff_temp_105", "ff, 105 °C"))


def band_spans(folder, target):
    """Each band's span on the calibration window at the five conditions, slowest first."""
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for index, (name, label) in enumerate(CONDITIONS):
        table = np.genfromtxt(folder / name / "bands.csv", delimiter=",", names=True)
        if table.size != 8:
            raise SystemExit(f"{folder / name / 'bands.csv'} does not hold eight bands")
        for row in table:
            offset = index + (int(row["band"]) - 3.5) * 0.09
            axes.plot([offset, offset], [row["low_ghz"], row["high_ghz"]], color="C0" if row["band"] % 2 else "C1")
            axes.plot(offset, row["centre_ghz"], marker=".", color="0.2", markersize=3)
    axes.axhspan(5.6, 6.4, color="0.9", zorder=0)
    axes.set_xticks(range(len(CONDITIONS)), [label for _, label in CONDITIONS], fontsize=7)
    axes.set_yscale("log")
    axes.set_yticks([2, 3, 4, 6, 8, 12, 16], ["2", "3", "4", "6", "8", "12", "16"])
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Bands 0 (left) to 7 on the calibration window, dots at the preset (schematic)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def lock(source, target, model=None):
    """lock.csv holds each counted ref edge with fb's lag, vctrl and the linear loop's lag from the same step,
    and the model's agreement.csv the fitted model's lag on the same edges."""
    table = np.genfromtxt(source, delimiter=",", names=True)
    time = (table["time_s"] - table["time_s"][0]) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.plot(time, table["vctrl_v"] * 1e3)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(time, table["phase_error_s"] * 1e12, marker=".", label="transistors")
    bottom.plot(time, table["linear_error_s"] * 1e12, color="0.3", linestyle="--", label="linear loop, measured Kvco")
    if model is not None:
        fitted = np.genfromtxt(model, delimiter=",", names=True)
        bottom.plot(fitted["time_s"] * 1e9, fitted["model_error_s"] * 1e12, color="tab:red", linestyle=":",
                    label="behavioural model, fitted in the same run")
    bottom.axhline(0, color="0.6", linewidth=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time from the first pumped ref edge (ns)")
    bottom.legend(fontsize=7)
    top.set_title("Phase step at 400 MHz at tt, schematic and fitted model", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main(runs=RUNS, only=None):
    OUT.mkdir(parents=True, exist_ok=True)
    sources = {"tuning": runs / "vco" / "tt" / "bands.csv", "lock": runs / "loop" / "tt" / "lock.csv",
               "agreement": runs / "loop" / "tt" / "model" / "agreement.csv"}
    sources |= {f"bands_{name}": runs / "vco" / name / "bands.csv" for name, _ in CONDITIONS}
    if only:
        sources = {key: path for key, path in sources.items() if key == only or (only == "lock" and key == "agreement")}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        raise SystemExit(f"no bench output to plot: {', '.join(missing)}")
    if "tuning" in sources:
        tuning(sources["tuning"], OUT / "tuning_tt.png")
    if all(f"bands_{name}" in sources for name, _ in CONDITIONS):
        band_spans(runs / "vco", OUT / "bands_conditions.png")
    if "lock" in sources:
        lock(sources["lock"], OUT / "lock_tt.png", sources["agreement"])


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS, sys.argv[2] if len(sys.argv) > 2 else None)
