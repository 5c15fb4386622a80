"""Regulated ring and its buffer over every band on the calibration window."""

import os
from pathlib import Path

import numpy as np

from elvquad import kit, measure, spice

BANDS = range(8)
DEBUG_BANDS = (0, 7)
HALF_WINDOW_V = 0.025
KICK_LEVEL_V = 0.3

# The regulator's tail after the ring starts is fitted by measure.settled_frequency. Its first 2 ns
# hold faster terms that the fit misses (0.2 % at the window's bottom, tt, from 1.5 ns), so a run
# settles for 2.5 ns and is measured for at least 3.5 ns and MIN_CYCLES cycles.
SETTLE_NS = 2.5
MEASURE_NS = 3.5
MIN_CYCLES = 12

# Time step: 80 steps a cycle at the fastest frequency a run can reach, and 1 ps where nothing is known.
# Steps of 3.8 ps and more ended in 'timestep too small' at the bias diode (tt, band 6), so the step
# stops at 2.5 ps, and a run that still aborts so is made once more at 1 ps.
STEPS_PER_CYCLE = 80
FINE_STEP_PS = 1.0
MAX_STEP_PS = 2.5

# A band's window points lie within this factor of its centre, and the next band's centre is at most
# this factor slower
SPAN = 1.35

# A higher band code switches in more capacitance, so the ring slows down
FASTER_WITH_CODE = False

# Ring nodes held apart at the operating point so that the ring starts at once
START_KICK = f"v(xdut.ring)=0 v(xdut.xvco.ring1)=0 v(xdut.xvco.ring2)={KICK_LEVEL_V}"
BENCH_KICK = f"v(ring)=0 v(xvco.ring1)=0 v(xvco.ring2)={KICK_LEVEL_V}"


def supply(header):
    return spice.header_parameter(header, "vdd")


def deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter=False, step_ps=FINE_STEP_PS):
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
              f".tran {step_ps:.4g}p {stop_ns:.3f}n 0 {step_ps:.4g}p",
              ".control", "run", f"wrdata {output} v(inj) v(vreg){' i(vring)' if meter else ''}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_plan(estimate=None):
    """Time step in ps and stop time in ns for a run whose frequency lies within estimate = (fastest, slowest) Hz."""
    if estimate is None:
        return FINE_STEP_PS, SETTLE_NS + MEASURE_NS
    fastest, slowest = estimate
    if not 0 < slowest <= fastest:
        raise measure.MeasureError(f"a run's frequency bounds {estimate} are not positive and ordered")
    step = min(max(1e12 / (STEPS_PER_CYCLE * fastest), FINE_STEP_PS), MAX_STEP_PS)
    return round(step, 3), round(SETTLE_NS + max(MEASURE_NS, 1e9 * MIN_CYCLES / slowest), 3)


def ring_run(header, netlist, folder, band, vctrl, name, estimate=None, meter=False):
    """Settled frequency in Hz at the buffer's output, and the run's data. A run with too few cycles is
    made once more, as long as the first one showed, so any failure raises."""
    vdd = supply(header)
    output = f"{name}.dat"
    names = ["inj", "vreg", "iring"] if meter else ["inj", "vreg"]
    for attempt in range(2):
        step_ps, stop_ns = run_plan(estimate)
        try:
            spice.run(deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter, step_ps), folder, name, [output])
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step_ps <= FINE_STEP_PS:
                raise
            step_ps = FINE_STEP_PS
            spice.run(deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter, step_ps), folder, name, [output])
        data = spice.read_wrdata(Path(folder) / output, names)
        edges = measure.crossings(data["time"], data["inj"], vdd / 2, True, start=SETTLE_NS * 1e-9)
        if len(edges) > MIN_CYCLES or attempt:
            break
        found = measure.frequency(edges)
        estimate = (1.05 * found, 0.95 * found)

    # vreg creeps for several ns after the ring starts, so take the end of the fitted tail, not a mean
    return measure.settled_frequency(edges), data, stop_ns


def ring_frequency(header, netlist, folder, band, vctrl, name, estimate=None):
    """Frequency in Hz at the buffer's output for one band and one vctrl. Any failure raises."""
    return ring_run(header, netlist, folder, band, vctrl, name, estimate)[0]


def ring_point(header, netlist, folder, band, vctrl, name, estimate=None):
    """Frequency, mean vreg and mean ring current at one band and vctrl, the means over the second half of
    the measured span."""
    frequency, data, stop_ns = ring_run(header, netlist, folder, band, vctrl, name, estimate, meter=True)
    start, stop = 0.5 * (SETTLE_NS + stop_ns) * 1e-9, stop_ns * 1e-9 * (1 - 1e-9)
    vreg = measure.mean_value(data["time"], data["vreg"], start, stop)
    current = measure.mean_value(data["time"], data["iring"], start, stop)
    return frequency, vreg, current


def overlap_percent(first, second):
    """Overlap of two bands' (low, centre, high) spans, in percent of the mean of their centres."""
    shared = min(first[2], second[2]) - max(first[0], second[0])
    return 100.0 * shared / (0.5 * (first[1] + second[1]))


def sweep(header, netlist, folder, bands, points):
    """(frequency, vreg, current) of each band at each point, as an array of bands by points by three.

    Each band's centre is run first. Its frequency bounds the band's window points and the next band's
    centre, which sets their time steps and lengths. The first centre runs at the fine step.
    """
    found = np.zeros((len(bands), len(points), 3))
    estimate = None
    for row, band in enumerate(bands):
        centre = ring_point(header, netlist, folder, band, points[1], f"band{band}_1", estimate)
        around = (SPAN * centre[0], centre[0] / SPAN)
        low = ring_point(header, netlist, folder, band, points[0], f"band{band}_0", around)
        high = ring_point(header, netlist, folder, band, points[2], f"band{band}_2", around)
        found[row] = [low, centre, high]
        estimate = (centre[0], centre[0] / SPAN)
    return found


def main():
    header, netlist, folder = spice.bench_context()
    vdd = supply(header)
    debug = bool(os.environ.get("ELVQUAD_VCO_DEBUG"))
    bands = DEBUG_BANDS if debug else tuple(BANDS)
    points = (vdd / 2 - HALF_WINDOW_V, vdd / 2, vdd / 2 + HALF_WINDOW_V)

    found = sweep(header, netlist, folder, bands, points)
    table = found[:, :, 0]
    np.savetxt(folder / "bands.csv", np.column_stack([list(bands), table / 1e9]), delimiter=",",
               header="band,low_ghz,centre_ghz,high_ghz", comments="", fmt=["%d", "%.4f", "%.4f", "%.4f"])
    rows = [(band, vctrl, *found[row, index]) for row, band in enumerate(bands) for index, vctrl in enumerate(points)]
    np.savetxt(folder / "points.csv", [(band, vctrl, frequency / 1e9, vreg, 1e3 * current)
                                       for band, vctrl, frequency, vreg, current in rows], delimiter=",",
               header="band,vctrl_v,ring_ghz,vreg_v,ring_ma", comments="", fmt=["%d", "%.4f", "%.5f", "%.5f", "%.4f"])

    # every band must tune up with vctrl, and the bands must step one way
    if np.any(np.diff(table, axis=1) <= 0):
        raise measure.MeasureError("a band does not rise with vctrl")
    steps = np.diff(table[:, 1])
    if not (np.all(steps > 0) if FASTER_WITH_CODE else np.all(steps < 0)):
        raise measure.MeasureError("the bands are not monotonic in code")

    first, last = 0, len(bands) - 1
    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    if debug:
        print(f"note: ELVQUAD_VCO_DEBUG runs bands {', '.join(map(str, bands))} alone, so no overlap is measured")
    else:
        overlaps = [overlap_percent(table[band], table[band + 1]) for band in range(len(bands) - 1)]
        print(f"overlap_pct = {min(overlaps):.3f}")
    print(f"window_mv = {(points[2] - points[0]) * 1e3:.1f}")
    for row, band in enumerate(bands):
        print(f"band{band}_ghz = {table[row, 1] / 1e9:.4f}")
    if not debug:
        kvco = (table[4, 2] - table[4, 0]) / (points[2] - points[0])
        print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")

    # the end bands' gain toward the targets they may have to reach, and the regulator at the centre
    print(f"kvco_first_up_ghz_per_v = {(table[first, 2] - table[first, 1]) / HALF_WINDOW_V / 1e9:.3f}")
    print(f"kvco_last_down_ghz_per_v = {(table[last, 1] - table[last, 0]) / HALF_WINDOW_V / 1e9:.3f}")
    vreg = found[:, :, 1]
    print(f"vreg_v = {np.mean(vreg[:, 1]):.4f}")
    print(f"reg_gain = {np.mean((vreg[:, 2] - vreg[:, 0]) / (points[2] - points[0])):.4f}")
    print(f"ring_ma = {1e3 * np.max(found[:, 1, 2]):.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
