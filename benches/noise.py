"""Jitter estimate from device noise: the ring's impulse sensitivity, .noise of its devices, pump, regulator and filter."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from elvquad import band as band_rule
from elvquad import fits, jitter, kit, measure, ring, spice

# The low end of the reference range: a given supply noise gives the most timing jitter at the lowest
# ring frequency, and the design review's known answer is stated there
REF_HZ = 350e6
DIVIDE = 16

# Kicks: 1 fC moves an edge by 1.7 ps at most (ss), under 1 % of the period, in a 4 ps triangle, one
# node after another, KICK_SPACING cycles apart
KICKS = 48
DEBUG_KICKS = 24
KICK_CHARGE = 1e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 6
SETTLE_NS = 4.0
STEPS_PER_CYCLE = 200
RING_NODES = ("out", "ring1", "ring2")

# Bias points over one cycle for the ring devices' .noise
BIAS_POINTS = 16
DEBUG_BIAS_POINTS = 8

# .noise sweeps. The device and pump spectra reach down to 100 kHz so that the flicker fit has a decade below the band.
NOISE_SWEEP = "dec 10 1e5 1e9"

# KLU breaks .noise, so every noise deck selects the sparse solver
SPARSE = ".option sparse"


def subcircuit(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", netlist)
    if not found:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    return found.group(1).split(), found.group(2)


def check_ring_ports(netlist):
    """The ring must bring out every node that a kick reaches, and its supply; a missing port raises."""
    ports, _ = subcircuit(netlist, "vco")
    missing = [node for node in ("vreg",) + RING_NODES if node not in ports]
    if missing:
        raise spice.SimulationError(f"the ring has no port {', '.join(missing)}")


def ring_devices(netlist):
    """(name, drain, gate, source, bulk, model and sizes) of every ring transistor, whose drain is a ring node."""
    _, body = subcircuit(netlist, "vco")
    devices = []
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "NnMm" and re.match(r"[np]mos", fields[5], re.I) and fields[1] in RING_NODES:
            devices.append((fields[0], fields[1], fields[2], fields[3], fields[4], " ".join(fields[5:])))
    if len(devices) != 2 * len(RING_NODES):
        raise spice.SimulationError(f"{len(devices)} ring transistors found, {2 * len(RING_NODES)} expected")
    return devices


def kick_schedule(period, count):
    """Kick times and nodes: node after node, with the phases of each node spread over the cycle."""
    per_node = count // len(RING_NODES)
    times, nodes = [], []
    for number in range(per_node * len(RING_NODES)):
        node = number % len(RING_NODES)
        phase = ((number // len(RING_NODES)) + node / len(RING_NODES) + 0.5) / per_node
        times.append(SETTLE_NS * 1e-9 + (number * KICK_SPACING + 1 + phase) * period)
        nodes.append(RING_NODES[node])
    return np.array(times), nodes


def kick_source(node, moments, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = ["0 0"]
    for moment in moments:
        points += [f"{moment:.6e} 0", f"{moment + width / 2:.6e} {peak:.6e}", f"{moment + width:.6e} 0"]
    return f"ikick_{node} 0 {node} pwl({' '.join(points)})"


def ring_deck(header, netlist, vdd, band, vctrl, period, times, nodes, stop, output):
    check_ring_ports(netlist)
    lines = ["elvquad ring kicks", header, netlist]
    lines += ["vsupply vdd 0 {vdd}", "iiref vdd iref 10u", f"vvctrl vctrl 0 {vctrl:.6f}"]
    levels = {"reg_en": 1, "inj_en": 1} | {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    lines += kit.driven_levels(levels, vdd)
    lines += ["xbias iref vdd ireg vdd vdd 0 bias",
              "xreg vctrl vreg reg_en ireg vdd 0 reg",
              "vring vreg vring 0",
              "xvco vring b0 b1 b2 out ring1 ring2 0 vco",
              "xinjbuf out inj inj_en vdd 0 injbuf",
              "xload 0 vdd inj prescaler_in INVx2_ASAP7_75t_R", "cload inj 0 5f"]
    for node in RING_NODES:
        moments = [moment for moment, target in zip(times, nodes) if target == node]
        lines.append(kick_source(node, moments))
    step = period / STEPS_PER_CYCLE
    lines += [f".ic v(out)=0 v(ring1)=0 v(ring2)={ring.KICK_LEVEL_V}",
              f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              ".control", "run", f"wrdata {output} v(out) v(ring1) v(ring2) v(vring) i(vring)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_kicks(header, netlist, folder, vdd, band, vctrl, frequency, count):
    """Impulse sensitivity of each ring node (s/C against its phase after out's rising edge) and the bias points."""
    period = 1 / frequency
    times, nodes = kick_schedule(period, count)
    stop = times[-1] + (KICK_SPACING + 3) * period
    output = "kicks.dat"
    spice.run(ring_deck(header, netlist, vdd, band, vctrl, period, times, nodes, stop, output), folder, "kicks", [output])
    names = list(RING_NODES) + ["vring", "iring"]
    data = spice.read_wrdata(Path(folder) / output, names)

    # threshold at half the ring's supply, over the cycles before the first kick
    clean = (data["time"] > times[0] - 3 * period) & (data["time"] < times[0] - 0.2 * period)
    threshold = float(np.mean(data["vring"][clean])) / 2
    edges = measure.crossings(data["time"], data["out"], threshold, True, start=SETTLE_NS * 1e-9 / 2)
    shifts, phases = jitter.kick_shifts(edges, times)
    if np.max(np.abs(shifts)) > 0.05 * period:
        raise measure.MeasureError(f"a kick moved the ring by {np.max(np.abs(shifts)) * 1e12:.2f} ps, too far to be small")
    isf = {node: (phases[[target == node for target in nodes]], shifts[[target == node for target in nodes]] / KICK_CHARGE)
           for node in RING_NODES}

    # The regulator settles for about 10 ns after the ring starts, so the bias points come from the last
    # whole cycle of the run, where the ring has settled and the last kick has died away
    after = edges[edges > times[-1] + (KICK_SPACING - 1) * period]
    if len(after) < 2:
        raise measure.MeasureError("no whole cycle after the last kick")
    start, end = after[-2], after[-1]
    current = measure.mean_value(data["time"], data["iring"], start, end)
    supply = measure.mean_value(data["time"], data["vring"], start, end)
    if not current > 0:
        raise measure.MeasureError(f"the ring draws {current:.3g} A from the regulator")
    return isf, (start, end), data, supply, current, edges


def bias_points(data, cycle, count):
    """Ring node voltages and the ring's supply at count phases over one cycle."""
    start, end = cycle
    phases = (np.arange(count) + 0.5) / count
    moments = start + phases * (end - start)
    points = {name: np.interp(moments, data["time"], data[name]) for name in RING_NODES + ("vring",)}
    return phases, points


def device_deck(header, devices, points, index):
    """Every ring device at one bias point, terminals held, drain current sensed by a current-controlled source."""
    lines = [f"ring devices at bias point {index}", header, SPARSE]
    held = {"vss": "0"}
    for node in RING_NODES:
        lines.append(f"v{node} h{node} 0 {points[node][index]:.6f} ac 1")
        held[node] = f"h{node}"
    lines.append(f"vvreg hvreg 0 {points['vring'][index]:.6f}")
    held["vreg"] = "hvreg"
    for name, drain, gate, source, bulk, rest in devices:
        tag = name.lower()
        instance = name if name[0] in "Nn" else f"N{name}"
        lines.append(f"vd_{tag} d_{tag} {held[drain]} 0")
        lines.append(f"{instance} d_{tag} {held[gate]} {held[source]} {held[bulk]} {rest}")
        lines.append(f"hs_{tag} s_{tag} 0 vd_{tag} 1")
    return lines


def noise_commands(outputs):
    """One noise analysis for each (output, input source, file), each spectrum written to its own file.

    Each analysis makes two plots (spectra, then totals), so the k-th spectra sit in plot noise(2k+1).
    """
    lines = []
    for number, (output, source, filename) in enumerate(outputs):
        lines += [f"noise v({output}) {source} {NOISE_SWEEP}", f"setplot noise{2 * number + 1}",
                  f"wrdata {filename} onoise_spectrum"]
    return lines


def read_spectrum(path):
    data = spice.read_wrdata(path, ["density"])
    return data["time"], data["density"] ** 2


def device_noise(header, netlist, folder, points, count):
    """White and flicker parts of each ring device's drain current at each bias point, by device name."""
    devices = ring_devices(netlist)
    found = {name: ([], []) for name, *_ in devices}
    for index in range(count):
        lines = device_deck(header, devices, points, index)
        outputs = [(f"s_{name.lower()}", f"v{gate}", f"bias{index}_{name.lower()}.dat")
                   for name, _, gate, *_ in devices]
        lines += [".control"] + noise_commands(outputs) + [".endc", ".end"]
        spice.run("\n".join(lines) + "\n", folder, f"bias{index}", [filename for *_, filename in outputs])
        for name, *_ in devices:
            f, density = read_spectrum(Path(folder) / f"bias{index}_{name.lower()}.dat")
            white, flicker = jitter.white_flicker(f, density)
            found[name][0].append(white)
            found[name][1].append(flicker)
    return devices, {name: (np.array(white), np.array(flicker)) for name, (white, flicker) in found.items()}


def regulator_noise(header, netlist, folder, vdd, vctrl, current, conductance, vreg):
    """vreg's density with vctrl held, the ring stood in for by a noiseless load of its current and slope."""
    offset = current - conductance * vreg
    lines = ["regulator noise", header, netlist, SPARSE, "vsupply vdd 0 {vdd}", "iiref vdd iref 10u",
             f"vvctrl vctrl 0 {vctrl:.6f} ac 1", f"ven reg_en 0 {vdd}",
             "xbias iref vdd ireg vdd vdd 0 bias", "xreg vctrl vreg reg_en ireg vdd 0 reg",
             f"gload vreg 0 vreg 0 {conductance:.6e}", f"iload vreg 0 {offset:.6e}",
             ".control"] + noise_commands([("vreg", "vvctrl", "regulator.dat")]) + [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "regulator", ["regulator.dat"])
    return read_spectrum(Path(folder) / "regulator.dat")


def pump_noise(header, netlist, folder, vdd, vctrl, state):
    """Current density into vctrl, held at the lock voltage, with both switches on or both off."""
    on = state == "on"
    levels = {"up": vdd if on else 0, "upb": 0 if on else vdd, "dn": vdd if on else 0, "dnb": 0 if on else vdd}
    lines = [f"pump noise, switches {state}", header, netlist, SPARSE, "vsupply vdd 0 {vdd}", "iiref vdd iref 10u",
             "xbias iref icp vdd vdd vdd 0 bias", f"ven en 0 {vdd}"]
    lines += [f"v{name} {name} 0 {level}" for name, level in levels.items()]
    lines += ["xcp up upb dn dnb vctrl en icp vdd 0 cp", "vsense vctrl hold 0", f"vhold hold 0 {vctrl:.6f} ac 1",
              "hsense sense 0 vsense 1", ".control"] + noise_commands([("sense", "vhold", f"pump_{state}.dat")])
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, f"pump_{state}", [f"pump_{state}.dat"])
    return read_spectrum(Path(folder) / f"pump_{state}.dat")


def filter_noise(header, netlist, folder, vdd, vctrl):
    """vctrl's open-loop density from the filter, preset off, held at the lock voltage by a noiseless 100 kohm."""
    lines = ["filter noise", header, netlist, SPARSE, "vsupply vdd 0 {vdd}", "vpreset preset 0 0",
             "xlpf vctrl preset 0 0 0 vdd 0 lpf", f"vlock lock 0 {vctrl:.6f} ac 1", "ghold vctrl lock vctrl lock 1e-5",
             ".control"] + noise_commands([("vctrl", "vlock", "filter.dat")]) + [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "filter", ["filter.dat"])
    return read_spectrum(Path(folder) / "filter.dat")


def budget(loop, f0, ring_white, ring_flicker, regulator, pump_idle, pump_on, duty, filter_vctrl, grid):
    """Timing spectra by source on the grid, in s^2/Hz."""
    pump_white, pump_flicker = jitter.white_flicker(*pump_switched(pump_idle, pump_on))
    switched_white, switched_flicker = jitter.gated(pump_white, pump_flicker, duty)
    idle = jitter.resample(*pump_idle, grid, "pump, switches off")
    pump = idle + switched_white + switched_flicker / grid
    return {
        "ring": jitter.ring_timing(grid, ring_white, ring_flicker, loop),
        "regulator": jitter.supply_timing(grid, jitter.resample(*regulator, grid, "regulator"), loop, f0),
        "pump": jitter.pump_timing(grid, pump, loop),
        "filter": jitter.control_timing(grid, jitter.resample(*filter_vctrl, grid, "filter"), loop, f0),
    }


def pump_switched(idle, on):
    """The switched pump's own density up to the band's top: switches on less switches off.

    The pump's inner nodes shape its density above about 100 MHz (down 30 % at 1 GHz at ss), which no
    white and flicker pair fits, so we keep the flat part below.
    """
    f_on, density_on = on
    f_idle, density_idle = idle
    if len(f_on) != len(f_idle) or not np.allclose(f_on, f_idle, rtol=1e-6):
        raise measure.MeasureError("pump: the two sweeps differ in frequency")
    keep = f_on <= jitter.BAND[1] * (1 + 1e-9)
    if np.count_nonzero(keep) < 5:
        raise measure.MeasureError("pump: too few points below the band's top")
    difference = density_on[keep] - density_idle[keep]
    if np.any(difference <= 0):
        raise measure.MeasureError("pump: switched on is no noisier than off")
    return f_on[keep], difference


def operating_point(parameters, vdd, target):
    """Band, vctrl for target (the fit's lock voltage, or else on the band's fitted line), Kvco on vctrl, and the
    ring's load on the regulator."""
    try:
        lock = parameters["fit"]["lock"][f"ref_{round(REF_HZ / 1e6)}"]
        kvco = float(lock["kvco_vctrl_hz_per_v"])
        frequency, band, conductance = float(lock["frequency_hz"]), int(lock["band"]), float(lock["ring_conductance_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise fits.FitError(f"no lock band fitted at {REF_HZ / 1e6:.0f} MHz: {error!r}") from None
    if not kvco > 0:
        raise fits.FitError(f"the fitted ring gains {kvco} Hz/V")
    # An end band locks up to 25 mV from VDD/2, so the fit's own lock voltage is taken where it gives one
    vctrl = lock.get("lock_vctrl_v")
    if vctrl is None:
        vctrl = vdd / 2 + (target - frequency) / kvco
    elif not (isinstance(vctrl, (int, float)) and 0 < vctrl < vdd):
        raise fits.FitError(f"the fitted lock voltage is {vctrl!r}")
    return band, float(vctrl), kvco, conductance


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])
    debug = bool(os.environ.get("ELVQUAD_NOISE_DEBUG"))
    kicks = DEBUG_KICKS if debug else KICKS
    count = DEBUG_BIAS_POINTS if debug else BIAS_POINTS
    target = DIVIDE * REF_HZ

    # lock band, regulator, pump, detector and filter fitted at this corner
    fitted = fits.model(header, netlist, folder / "fits", (REF_HZ,))
    parameters = fits.write(fitted, folder / "fitted.toml", f"Fitted model parameters, corner {os.environ.get('SIGNOFF_CORNER', '')}")
    band, vlock, kvco, conductance = operating_point(parameters, vdd, target)

    # impulse sensitivity and bias points on the ring at the lock voltage
    isf, cycle, data, supply, current, edges = ring_kicks(header, netlist, folder / "kicks", vdd, band, vlock, target,
                                                           kicks)
    found = measure.frequency(edges[-4:])
    phases, points = bias_points(data, cycle, count)
    devices, device_densities = device_noise(header, netlist, folder / "devices", points, count)
    ring_white = ring_flicker = 0.0
    for name, drain, *_ in devices:
        white, flicker = jitter.cycle_terms(*isf[drain], phases, *device_densities[name])
        ring_white += white
        ring_flicker += flicker

    # pump, regulator and filter
    blocks = folder / "blocks"
    regulator = regulator_noise(header, netlist, blocks, vdd, vlock, current, conductance, supply)
    pump_idle = pump_noise(header, netlist, blocks, vdd, vlock, "off")
    pump_on = pump_noise(header, netlist, blocks, vdd, vlock, "on")
    filter_vctrl = filter_noise(header, netlist, blocks, vdd, vlock)
    on_time = parameters["detector"]["reset_delay_s"]

    # budget through the fitted loop
    loop = jitter.loop_from_parameters(parameters, kvco, REF_HZ)
    grid = jitter.offsets()
    spectra = budget(loop, found, ring_white, ring_flicker, regulator, pump_idle, pump_on, on_time * REF_HZ,
                     filter_vctrl, grid)
    shares = {name: jitter.rms(grid, timing) for name, timing in spectra.items()}
    total = float(np.sqrt(sum(value ** 2 for value in shares.values())))

    columns = [grid] + [spectra[name] for name in spectra]
    np.savetxt(folder / "noise.csv", np.column_stack(columns), delimiter=",", comments="",
               header="offset_hz," + ",".join(f"{name}_s2_per_hz" for name in spectra))
    with open(folder / "isf.csv", "w") as table:
        table.write("node,phase_cycles,isf_s_per_c\n")
        for node, (node_phases, values) in isf.items():
            for phase, value in zip(node_phases, values):
                table.write(f"{node},{phase:.5f},{value:.6e}\n")
    (folder / "ring_ghz.txt").write_text(f"{found / 1e9:.6f}\n")

    print(f"loop fitted at this corner (fitted.toml in the run folder), Kvco {kvco / 1e9:.2f} GHz/V on vctrl in band {band}")
    print("note: ngspice's devices are silent in transient, so jitter_ps is an estimate from .noise spectra "
          "carried through the impulse sensitivity and the linear loop")
    print(f"jitter_ps = {total * 1e12:.4f}")
    for name, value in shares.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    for name, value in shares.items():
        print(f"share_{name}_pct = {100 * value ** 2 / total ** 2:.2f}")
    print(f"band = {band}")
    print(f"ring_ghz = {found / 1e9:.4f}")
    print(f"vlock_mv = {vlock * 1e3:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"icp_ua = {loop.icp * 1e6:.3f}")
    free = (ring_white + ring_flicker / 1e6) / (2 * np.pi * 1e6) ** 2
    print(f"ring_free_dbc_1mhz = {jitter.phase_noise_dbc(1e6, free, found):.2f}")
    print(f"pump_on_ps = {on_time * 1e12:.2f}")
    print(f"ring_ma = {current * 1e3:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except band_rule.CalibrationFailure as error:
        print(f"noise bench: {error}, so the logic never locks and no jitter is given", file=sys.stderr)
        sys.exit(1)
