"""The regulated ring and its buffer at one band and vctrl, as the benches and fits run it."""

from pathlib import Path

from elvquad import kit, measure, spice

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

# A higher band code switches in more capacitance, so the ring slows down
FASTER_WITH_CODE = False

# Ring nodes held apart at the operating point so that the ring starts at once
START_KICK = f"v(xdut.ring)=0 v(xdut.ring1)=0 v(xdut.ring2)={KICK_LEVEL_V}"
BENCH_KICK = f"v(ring)=0 v(ring1)=0 v(ring2)={KICK_LEVEL_V}"

# Each tap output drives the logic's synchroniser input, taken as 1 fF as in the loop bench
TAP_LOAD = "1f"
TAP_VECTORS = ("ring_tap", "ring_tap90")


def supply(header):
    return spice.header_parameter(header, "vdd")


def deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter=False, step_ps=FINE_STEP_PS, tap=False):
    """The regulated ring and its buffer. With meter, a 0 V source carries the ring's supply current, and
    with tap the ring's taps (ringtap) load ring1 and ring2 and their outputs are written too."""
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
              f"xvco {ring_supply} b0 b1 b2 ring ring1 ring2 0 vco",
              "xinjbuf ring inj inj_en vdd 0 injbuf"]
    if meter:
        lines.append("vring vreg vreg_ring 0")

    # buffer load: the prescaler's first gate and the divider's tail source
    lines += ["xload 0 vdd inj prescaler_in INVx2_ASAP7_75t_R", "cload inj 0 5f"]
    if tap:
        lines += ["xtap ring1 ring2 ring_tap ring_tap90 vdd 0 ringtap"]
        lines += [f"cload_{name} {name} 0 {TAP_LOAD}" for name in TAP_VECTORS]

    vectors = " v(inj) v(vreg)" + (" i(vring)" if meter else "") + "".join(f" v({name})" for name in TAP_VECTORS if tap)
    lines += [f".ic {BENCH_KICK}",
              f".tran {step_ps:.4g}p {stop_ns:.3f}n 0 {step_ps:.4g}p",
              ".control", "run", f"wrdata {output}{vectors}", ".endc", ".end"]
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


def ring_run(header, netlist, folder, band, vctrl, name, estimate=None, meter=False, tap=False):
    """Settled frequency in Hz at the buffer's output, and the run's data. A run with too few cycles is
    made once more, as long as the first one showed, so any failure raises. With tap the ring carries its
    taps, whose outputs are in the data too."""
    vdd = supply(header)
    output = f"{name}.dat"
    names = ["inj", "vreg", "iring"] if meter else ["inj", "vreg"]
    names += list(TAP_VECTORS) if tap else []
    for attempt in range(2):
        step_ps, stop_ns = run_plan(estimate)
        try:
            spice.run(deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter, step_ps, tap), folder, name,
                      [output])
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step_ps <= FINE_STEP_PS:
                raise
            step_ps = FINE_STEP_PS
            spice.run(deck(header, netlist, vdd, band, vctrl, stop_ns, output, meter, step_ps, tap), folder, name,
                      [output])
        data = spice.read_wrdata(Path(folder) / output, names)
        edges = measure.crossings(data["time"], data["inj"], vdd / 2, True, start=SETTLE_NS * 1e-9)
        if len(edges) > MIN_CYCLES or attempt:
            break
        found = measure.frequency(edges)
        estimate = (1.05 * found, 0.95 * found)

    # vreg creeps for several ns after the ring starts, so take the end of the fitted tail, not a mean
    return measure.settled_frequency(edges), data, stop_ns


def ring_frequency(header, netlist, folder, band, vctrl, name, estimate=None, tap=False):
    """Frequency in Hz at the buffer's output for one band and one vctrl, with the taps' load when tap is
    set. Any failure raises."""
    return ring_run(header, netlist, folder, band, vctrl, name, estimate, tap=tap)[0]


def ring_point(header, netlist, folder, band, vctrl, name, estimate=None):
    """Frequency, mean vreg and mean ring current at one band and vctrl, the means over the second half of
    the measured span."""
    frequency, data, stop_ns = ring_run(header, netlist, folder, band, vctrl, name, estimate, meter=True)
    start, stop = 0.5 * (SETTLE_NS + stop_ns) * 1e-9, stop_ns * 1e-9 * (1 - 1e-9)
    vreg = measure.mean_value(data["time"], data["vreg"], start, stop)
    current = measure.mean_value(data["time"], data["iring"], start, stop)
    return frequency, vreg, current
