"""Divider and quadrature buffers at 1.6 GHz, every phase loaded as in the PHY."""

import os

import numpy as np

from elvquad import kit, measure, spice, trim

RING_HZ = 6.4e9
SETTLE_NS = 5.0
CYCLES = 20
LOCK_TOLERANCE = 1e-3
SETTLED_DEG = 0.3
SETTLED_PCT = 0.3
PHASES = ["clk0", "clk90", "clk180", "clk270"]
NAMES = PHASES + ["ip", "in", "qp", "qn", "ibuffer"]


def deck(header, netlist, vdd, code, stop_ns, vb):
    lines = ["elvquad divider and quadrature buffers", header, netlist]

    # supplies and bias, with a source of their own for the buffers and their loads
    lines += ["vsupply vdd 0 {vdd}", "vbuffer vbuf 0 {vdd}", "iiref vdd iref 10u",
              "xbias iref vdd vdd idac vdd 0 bias"]

    # ring waveform, 0 to vdd/2, through the ring's own output resistance
    lines.append(f"vring ring_source 0 sin({vdd / 4} {vdd / 4} {RING_HZ})")
    lines.append(f"rring ring_source ring {trim.RING_RESISTANCE}")

    # control levels through kit inverters, each source at the complement
    levels = {"inj_en": 1} | {f"t{bit}": (code >> bit) & 1 for bit in range(5)}
    lines += kit.driven_levels(levels, vdd)

    # divider chain and converters
    lines += ["xinjbuf ring inj inj_en vdd 0 injbuf",
              "xtrimdac t0 t1 t2 t3 t4 vb idac vdd 0 trimdac",
              "xilfd inj vb ip in qp qn vdd 0 ilfd",
              "xqbufi ip in clk0 clk180 vbuf 0 qbuf",
              "xqbufq qp qn clk90 clk270 vbuf 0 qbuf"]

    # clock spine stand-in and a feedback divider on every phase
    for phase in PHASES:
        lines += [f"xspine_{phase} 0 vbuf {phase} spine_{phase} INVx8_ASAP7_75t_R",
                  f"cspine_{phase} {phase} 0 20f",
                  f"cspine_out_{phase} spine_{phase} 0 1f",
                  f"xfbdiv_{phase} {phase} fb_{phase} vdd 0 fbdiv"]

    # Start the divider from one side, as the trim runs do. The operating point is skipped (uic)
    # because ngspice finds none for the four TSPC dividers at ff. vb starts at the DAC's own operating
    # point, because its bypass would take about 12 ns to charge from 0 V.
    lines += [f".ic v(vb)={vb:.6f} v(ip)={{vdd}} v(in)=0.2 v(qp)={{vdd}} v(qn)=0.2",
              f".tran 1p {stop_ns:.3f}n 0 1p uic",
              ".control", "run",
              "wrdata phases.dat " + " ".join(f"v({name})" for name in NAMES[:-1]) + " i(vbuffer)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(data, vdd, folder):
    """The bench's figures from one settled run, by name."""
    time = data["time"]
    start = SETTLE_NS * 1e-9
    phases = [data[name] for name in PHASES]

    # The window only counts once the divider is locked at exactly a quarter of the ring
    edges = measure.crossings(time, data["clk0"], vdd / 2, True, start)
    rate = measure.frequency(edges)
    if abs(rate * 4 / RING_HZ - 1) > LOCK_TOLERANCE:
        raise measure.MeasureError(f"clk0 runs at {rate / 1e9:.4f} GHz, not a quarter of {RING_HZ / 1e9} GHz")

    quadrature, period = measure.quadrature(time, phases, vdd / 2, start)
    duty_min, duty_max = measure.duty_extremes(time, phases, vdd / 2, start)

    # Both halves of the window must agree, or the settling time is too short
    middle = start + CYCLES / 2 * period
    halves = []
    for first, last in ((start, middle), (middle, None)):
        spread = measure.quadrature(time, phases, vdd / 2, first, last)[0]
        halves.append([spread, *measure.duty_extremes(time, phases, vdd / 2, first, last)])
    (folder / "halves.txt").write_text("".join(f"{name} quad {row[0]:.4f} duty {row[1]:.4f} {row[2]:.4f}\n"
                                               for name, row in zip(("early", "late"), halves)))
    moved = np.abs(np.subtract(*halves))
    if moved[0] > SETTLED_DEG or max(moved[1:]) > SETTLED_PCT:
        raise measure.MeasureError(f"not settled after {SETTLE_NS} ns: halves differ by {moved}")

    slope_i = measure.slope_at_crossings(time, data["ip"] - data["in"], 0.0, start)
    slope_q = measure.slope_at_crossings(time, data["qp"] - data["qn"], 0.0, start)
    stop = start + CYCLES * period
    buffer_power = measure.mean_power(time, np.full(time.shape, vdd), data["ibuffer"], start, stop)
    return {"quad_error_deg": quadrature, "duty_min_pct": duty_min, "duty_max_pct": duty_max,
            "slope_i_mv_per_ps": slope_i * 1e-9, "slope_q_mv_per_ps": slope_q * 1e-9,
            "buffer_power_mw": buffer_power * 1e3}


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop_ns = SETTLE_NS + (CYCLES + 1) * 4 / RING_HZ * 1e9
    code = trim.trim(header, netlist, folder / "trim", RING_HZ)
    trim_cpu = spice.cpu_minutes()

    vb = trim.dac_start(header, netlist, vdd, code, folder)
    spice.run(deck(header, netlist, vdd, code, stop_ns, vb), folder, "phases", ["phases.dat"])
    data = spice.read_wrdata(folder / "phases.dat", NAMES)
    for name, value in figures(data, vdd, folder).items():
        print(f"{name} = {value:.4f}")
    print(f"trim = {code}")
    print(f"trim_cpu_min = {trim_cpu:.2f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
