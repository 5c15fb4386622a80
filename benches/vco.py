"""Regulated ring and its buffer over every band on the calibration window."""

import re
from pathlib import Path

import numpy as np

from elvquad import kit, measure, spice

BANDS = range(8)
HALF_WINDOW_V = 0.025
KICK_LEVEL_V = 0.3
SETTLE_NS = 3.0
MEASURE_NS = 5.0

# A higher band code switches in more capacitance, so the ring slows down
FASTER_WITH_CODE = False

# Ring nodes held apart at the operating point so that the ring starts at once
START_KICK = f"v(xdut.ring)=0 v(xdut.xvco.ring1)=0 v(xdut.xvco.ring2)={KICK_LEVEL_V}"
BENCH_KICK = f"v(ring)=0 v(xvco.ring1)=0 v(xvco.ring2)={KICK_LEVEL_V}"


def supply(header):
    return spice.header_parameter(header, "vdd")


def deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter=False):
    """The regulated ring and its buffer. With meter, a 0 V source carries the ring's supply current."""
    lines = ["elvquad regulated ring", header, netlist]

    # supplies and bias
    lines += ["vsupply vdd 0 {vdd}", "iiref vdd iref 10u", f"vvctrl vctrl 0 {vctrl:.6f}"]

    # control levels through kit inverters, from sources that hold the complement
    levels = {"reg_en": 1, "inj_en": 1} | {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    lines += kit.driven_levels(levels, vdd)

    # regulator, ring and buffer. The bias outputs unused here sink from vdd, as their blocks would.
    ring_supply = "vreg_ring" if meter else "vreg"
    lines += ["xbias iref vdd ireg vdd vdd 0 bias",
              "xreg vctrl vreg reg_en ireg vdd 0 reg",
              f"xvco {ring_supply} b0 b1 b2 ring 0 vco",
              "xinjbuf ring inj inj_en vdd 0 injbuf"]
    if meter:
        lines.append("vring vreg vreg_ring 0")

    # buffer load: the prescaler's first gate and the divider's tail source
    lines += ["xload 0 vdd inj prescaler_in INVx2_ASAP7_75t_R", "cload inj 0 5f"]

    lines += [f".ic {BENCH_KICK}",
              f".tran 1p {stop_ns:.3f}n 0 1p",
              ".control", "run", f"wrdata {output} v(inj) v(vreg){' i(vring)' if meter else ''}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(header, netlist, folder, band, vctrl, name):
    """Frequency in Hz at the buffer's output for one band and one vctrl. Any failure raises."""
    vdd = supply(header)
    output = f"{name}.dat"
    spice.run(deck(header, netlist, vdd, band, vctrl, SETTLE_NS + MEASURE_NS, output), folder, name, [output])
    data = spice.read_wrdata(Path(folder) / output, ["inj", "vreg"])
    edges = measure.crossings(data["time"], data["inj"], vdd / 2, True, start=SETTLE_NS * 1e-9)

    # vreg creeps for several ns after the ring starts, so take the end of the fitted tail, not a mean
    return measure.settled_frequency(edges)


def ring_point(header, netlist, folder, band, vctrl, name):
    """Frequency, mean vreg and mean ring current at one band and vctrl, the means over the run's last half."""
    vdd = supply(header)
    output = f"{name}.dat"
    stop_ns = SETTLE_NS + MEASURE_NS
    spice.run(deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter=True), folder, name, [output])
    data = spice.read_wrdata(Path(folder) / output, ["inj", "vreg", "iring"])
    edges = measure.crossings(data["time"], data["inj"], vdd / 2, True, start=SETTLE_NS * 1e-9)
    start, stop = (SETTLE_NS + MEASURE_NS / 2) * 1e-9, stop_ns * 1e-9 * (1 - 1e-9)
    vreg = measure.mean_value(data["time"], data["vreg"], start, stop)
    current = measure.mean_value(data["time"], data["iring"], start, stop)
    return measure.settled_frequency(edges), vreg, current


def overlap_percent(first, second):
    """Overlap of two bands' (low, centre, high) spans, in percent of the mean of their centres."""
    shared = min(first[2], second[2]) - max(first[0], second[0])
    return 100.0 * shared / (0.5 * (first[1] + second[1]))


def main():
    header, netlist, folder = spice.bench_context()
    vdd = supply(header)
    points = (vdd / 2 - HALF_WINDOW_V, vdd / 2, vdd / 2 + HALF_WINDOW_V)

    table = np.array([[ring_frequency(header, netlist, folder, band, vctrl, f"band{band}_{index}")
                       for index, vctrl in enumerate(points)] for band in BANDS])
    np.savetxt(folder / "bands.csv", np.column_stack([list(BANDS), table / 1e9]), delimiter=",",
               header="band,low_ghz,centre_ghz,high_ghz", comments="", fmt=["%d", "%.4f", "%.4f", "%.4f"])

    # every band must tune up with vctrl, and the bands must step one way
    if np.any(np.diff(table, axis=1) <= 0):
        raise measure.MeasureError("a band does not rise with vctrl")
    steps = np.diff(table[:, 1])
    if not (np.all(steps > 0) if FASTER_WITH_CODE else np.all(steps < 0)):
        raise measure.MeasureError("the bands are not monotonic in code")

    overlaps = [overlap_percent(table[band], table[band + 1]) for band in range(len(BANDS) - 1)]
    kvco = (table[4, 2] - table[4, 0]) / (points[2] - points[0])

    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.3f}")
    print(f"window_mv = {(points[2] - points[0]) * 1e3:.1f}")
    for band in BANDS:
        print(f"band{band}_ghz = {table[band, 1] / 1e9:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")


if __name__ == "__main__":
    main()
