"""Jitter estimate from device noise: the ring's impulse sensitivity, .noise of its devices, pump, regulator and filter."""

import os
import re
from pathlib import Path

import numpy as np

from benches import pfdcp, vco
from elvquad import jitter, kit, measure, spice

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "model" / "first_cut.toml"

# The low end of the reference range: a given supply noise gives the most timing jitter at the lowest
# ring frequency, and the design review's known answer is stated there
REF_HZ = 350e6
DIVIDE = 16
LOCK_TOLERANCE_V = 0.1e-3

# Kicks: 1 fC moves an edge by well under a picosecond (node charge swing near 60 fC), in a 4 ps
# triangle, one node after another, KICK_SPACING cycles apart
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

# pfd inputs for the pump's on time: ref and fb edges together, as in lock
PFD_CYCLES = 4


def corner_value(header, name):
    found = re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header)
    if not found:
        raise spice.SimulationError(f"the header sets no {name}")
    return float(found.group(1))


def band_search(header, netlist, folder, vdd, target):
    """Successive approximation over the band bits at VDD/2, then the nearer of the two bands around target."""
    code, tried = 0, {}
    for bit in (4, 2, 1):
        trial = code | bit
        tried[trial] = vco.ring_frequency(header, netlist, folder, trial, vdd / 2, f"band{trial}")
        if (tried[trial] > target) == vco.FASTER_WITH_CODE:
            continue
        code = trial
    neighbour = code - 1 if vco.FASTER_WITH_CODE else code + 1
    for candidate in (code, neighbour):
        if 0 <= candidate <= 7 and candidate not in tried:
            tried[candidate] = vco.ring_frequency(header, netlist, folder, candidate, vdd / 2, f"band{candidate}")
    return min(tried, key=lambda candidate: abs(tried[candidate] - target)), tried


def lock_voltage(header, netlist, folder, band, vdd, target):
    """vctrl at which the regulated ring makes target, by secant steps, and the gain there in Hz/V."""
    points = []
    for vctrl in (vdd / 2 - 0.01, vdd / 2 + 0.01):
        points.append((vctrl, vco.ring_frequency(header, netlist, folder, band, vctrl, f"lock{len(points)}")))
    for _ in range(8):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise spice.SimulationError("the ring does not tune with vctrl")
        following = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        points.append((following, vco.ring_frequency(header, netlist, folder, band, following, f"lock{len(points)}")))
        if abs(points[-1][0] - points[-2][0]) < LOCK_TOLERANCE_V:
            (va, fa), (vb, fb) = [pair for pair in zip(points, points[1:]) if pair[0][0] != pair[1][0]][-1]
            return points[-1][0], (fb - fa) / (vb - va), points[-1][1]
    raise spice.SimulationError(f"no lock voltage within {LOCK_TOLERANCE_V * 1e3} mV after {len(points)} runs")


def subcircuit(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", netlist)
    if not found:
        raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
    return found.group(1).split(), found.group(2)


def kicked_ring(netlist):
    """The ring's subcircuit with its inner nodes brought out as ports, so that kicks can reach them."""
    ports, body = subcircuit(netlist, "vco")
    missing = [node for node in ("out", "vreg") + RING_NODES[1:] if node not in ports + body.split()]
    if missing:
        raise spice.SimulationError(f"the ring has no node {', '.join(missing)}")
    return f".subckt vco_kicked {' '.join(ports)} ring1 ring2\n{body}\n.ends vco_kicked\n"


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
    lines = ["elvquad ring kicks", header, netlist, kicked_ring(netlist)]
    lines += ["vsupply vdd 0 {vdd}", "iiref vdd iref 10u", f"vvctrl vctrl 0 {vctrl:.6f}"]
    levels = {"reg_en": 1, "inj_en": 1} | {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
    lines += kit.driven_levels(levels, vdd)
    lines += ["xbias iref vdd ireg vdd vdd 0 bias",
              "xreg vctrl vreg reg_en ireg vdd 0 reg",
              "vring vreg vring 0",
              "xvco vring b0 b1 b2 out 0 ring1 ring2 vco_kicked",
              "xinjbuf out inj inj_en vdd 0 injbuf",
              "xload 0 vdd inj prescaler_in INVx2_ASAP7_75t_R", "cload inj 0 5f"]
    for node in RING_NODES:
        moments = [moment for moment, target in zip(times, nodes) if target == node]
        lines.append(kick_source(node, moments))
    step = period / STEPS_PER_CYCLE
    lines += [f".ic v(out)=0 v(ring1)=0 v(ring2)={vco.KICK_LEVEL_V}",
              f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              ".control", "run", f"wrdata {output} v(out) v(ring1) v(ring2) v(vring) i(vring)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_kicks(header, netlist, folder, vdd, band, vctrl, frequency, count):
    """Impulse sensitivity of each ring node (s/C against its phase after out's rising edge) and the bias points."""
    period = 1 / frequency
    times, nodes = kick_schedule(period, count)
    stop = times[-1] + (KICK_SPACING + 2) * period
    output = "kicks.dat"
    spice.run(ring_deck(header, netlist, vdd, band, vctrl, period, times, nodes, stop, output), folder, "kicks", [output])
    names = list(RING_NODES) + ["vring", "iring"]
    data = spice.read_wrdata(Path(folder) / output, names)

    # threshold at half the ring's supply, over the cycles before the first kick
    clean = (data["time"] > times[0] - 3 * period) & (data["time"] < times[0] - 0.2 * period)
    supply = float(np.mean(data["vring"][clean]))
    edges = measure.crossings(data["time"], data["out"], supply / 2, True, start=SETTLE_NS * 1e-9 / 2)
    shifts, phases = jitter.kick_shifts(edges, times)
    if np.max(np.abs(shifts)) > 0.05 * period:
        raise measure.MeasureError(f"a kick moved the ring by {np.max(np.abs(shifts)) * 1e12:.2f} ps, too far to be small")
    isf = {node: (phases[[target == node for target in nodes]], shifts[[target == node for target in nodes]] / KICK_CHARGE)
           for node in RING_NODES}

    # bias points over the last whole cycle before the first kick
    before = edges[edges < times[0]]
    if len(before) < 2:
        raise measure.MeasureError("no whole cycle before the first kick")
    start, end = before[-2], before[-1]
    current = measure.mean_value(data["time"], data["iring"], start, end)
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


def regulator_noise(header, netlist, folder, vdd, vctrl, load):
    """vreg's density with vctrl held, loaded by a noiseless conductance that draws the ring's current."""
    lines = ["regulator noise", header, netlist, SPARSE, "vsupply vdd 0 {vdd}", "iiref vdd iref 10u",
             f"vvctrl vctrl 0 {vctrl:.6f} ac 1", f"ven reg_en 0 {vdd}",
             "xbias iref vdd ireg vdd vdd 0 bias", "xreg vctrl vreg reg_en ireg vdd 0 reg",
             f"gload vreg 0 vreg 0 {load:.6e}",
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
             "xlpf vctrl preset vdd 0 lpf", f"vlock lock 0 {vctrl:.6f} ac 1", "ghold vctrl lock vctrl lock 1e-5",
             ".control"] + noise_commands([("vctrl", "vlock", "filter.dat")]) + [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "filter", ["filter.dat"])
    return read_spectrum(Path(folder) / "filter.dat")


def pump_on_time(header, netlist, folder, vdd, vctrl):
    """Mean width of the detector's up and dn pulses when ref and fb rise together."""
    period = 1 / REF_HZ
    # the sources start low, so ref and fb start high and rise again at one period
    clock = f"pulse(0 {{vdd}} {period / 2:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})"
    body = pfdcp.driver("en", "0") + pfdcp.driver("ref", clock) + pfdcp.driver("fb", clock)
    body += pfdcp.pump("on", "ref", "fb", f"{vctrl:.6f}")
    stop = (PFD_CYCLES + 0.5) * period
    spice.run(pfdcp.deck("ontime", header, netlist, body, stop, 1e-12, ["v(up_on)", "v(dn_on)"]), folder, "ontime",
              ["ontime.dat"])
    data = spice.read_wrdata(Path(folder) / "ontime.dat", ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(data["time"], data[name], vdd / 2, True, start=1.5 * period)
        falls = measure.crossings(data["time"], data[name], vdd / 2, False, start=1.5 * period)
        if len(rises) < 2 or len(falls) < 2:
            raise measure.MeasureError(f"the detector gave {len(rises)} {name} pulses after its first cycle")
        pairs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
        widths += pairs
    widths = np.array(widths)
    if np.any(widths <= 0) or np.any(widths > period / 4):
        raise measure.MeasureError(f"detector pulses of {widths * 1e12} ps")
    return float(np.mean(widths))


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
    """The switched pump's own density: switches on less switches off, on the on sweep's frequencies."""
    f_on, density_on = on
    f_idle, density_idle = idle
    if len(f_on) != len(f_idle) or not np.allclose(f_on, f_idle, rtol=1e-6):
        raise measure.MeasureError("pump: the two sweeps differ in frequency")
    difference = density_on - density_idle
    if np.any(difference <= 0):
        raise measure.MeasureError("pump: switched on is no noisier than off")
    return f_on, difference


def parameter_source():
    """The loop's parameter table and whether its filter still needs the corner's scaling.

    The first cut holds typical values, so its filter is scaled by rscale and cscale.
    """
    return FIRST_CUT, True


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])
    debug = bool(os.environ.get("ELVQUAD_NOISE_DEBUG"))
    kicks = DEBUG_KICKS if debug else KICKS
    count = DEBUG_BIAS_POINTS if debug else BIAS_POINTS
    target = DIVIDE * REF_HZ
    sub = folder / "ring"

    # band and lock voltage on the regulated ring
    band, _ = band_search(header, netlist, sub, vdd, target)
    vlock, kvco, found = lock_voltage(header, netlist, sub, band, vdd, target)

    # impulse sensitivity and bias points
    isf, cycle, data, supply, current, _ = ring_kicks(header, netlist, folder / "kicks", vdd, band, vlock, found, kicks)
    phases, points = bias_points(data, cycle, count)
    devices, device_densities = device_noise(header, netlist, folder / "devices", points, count)
    ring_white = ring_flicker = 0.0
    for name, drain, *_ in devices:
        white, flicker = jitter.cycle_terms(*isf[drain], phases, *device_densities[name])
        ring_white += white
        ring_flicker += flicker

    # pump, regulator and filter
    blocks = folder / "blocks"
    regulator = regulator_noise(header, netlist, blocks, vdd, vlock, current / supply)
    pump_idle = pump_noise(header, netlist, blocks, vdd, vlock, "off")
    pump_on = pump_noise(header, netlist, blocks, vdd, vlock, "on")
    on_time = pump_on_time(header, netlist, blocks, vdd, vlock)
    filter_vctrl = filter_noise(header, netlist, blocks, vdd, vlock)

    # budget through the loop
    path, first_cut = parameter_source()
    parameters = jitter.load_parameters(path)
    scales = (corner_value(header, "rscale"), corner_value(header, "cscale")) if first_cut else (1.0, 1.0)
    loop = jitter.loop_from_parameters(parameters, kvco, REF_HZ, *scales)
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

    print(f"loop from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}"
          f"{' with its filter scaled to the corner' if first_cut else ''}, Kvco {kvco / 1e9:.2f} GHz/V measured on the ring")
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
    free = (ring_white + ring_flicker / 1e6) / (2 * np.pi * 1e6) ** 2
    print(f"ring_free_dbc_1mhz = {jitter.phase_noise_dbc(1e6, free, found):.2f}")
    print(f"pump_on_ps = {on_time * 1e12:.2f}")
    print(f"ring_ma = {current * 1e3:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
