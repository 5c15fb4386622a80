"""Threshold offsets on the divider's cells, the mismatch runs' phases deck at 1.6 GHz with its figures, and the trim DAC's steps."""

import os
import re
import resource
import zlib
from pathlib import Path

import numpy as np

from elvquad import kit, measure, spice, trim

RING_HZ = 6.4e9
# fixed seeds of the mismatch runs, 1 to SEEDS
SEEDS = 30
SIGMA_MV = 20.0
CORE_CELLS = ("bias", "injbuf", "trimdac", "ilfd")
CONVERTERS = {"xqbufi": "qbuf_i", "xqbufq": "qbuf_q"}
# The core settles within about 4 ns, and phase_figures checks it on every seed. A seed whose divider
# pulls in late from the deck's start (seed 17 took 7.4 ns) is run again with the longer settle.
SETTLE_NS = 4.0
LONGER_SETTLE_NS = 10.0
# A 2 ps step gave quadrature errors 0.011 to 0.024 degrees larger and duties within 0.012 % of 1 ps
# on seeds 1, 12 and 28, in about half the CPU time
STEP_PS = 2
CYCLES = 8
LOCK_TOLERANCE = 1e-3
SETTLED_DEG = 0.3
SETTLED_PCT = 0.3
PHASES = ["clk0", "clk90", "clk180", "clk270"]
DEVICE = re.compile(r"(?i)^(n?m\S*)\s.*\bnfin\s*=\s*(\d+)")


# Offsets

def subcircuit(netlist, name):
    """Lines of one .subckt ... .ends block, and where it starts and ends in the netlist's lines."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line)), None)
    if start is None:
        raise spice.SimulationError(f"the netlist has no subcircuit {name}")
    stop = next((index for index in range(start + 1, len(lines))
                 if re.match(r"(?i)\s*\.(ends|subckt)\b", lines[index])), None)
    if stop is None or not re.match(r"(?i)\s*\.ends\b", lines[stop]):
        raise spice.SimulationError(f"subcircuit {name} has no .ends")
    return lines, start, stop


def devices(netlist, name):
    """Transistor names and fin counts of one subcircuit, in netlist order."""
    lines, start, stop = subcircuit(netlist, name)
    found = []
    for line in lines[start + 1:stop]:
        if not re.match(r"(?i)\s*n?m", line) or line.lstrip().startswith("*"):
            continue
        match = DEVICE.match(line.strip())
        if not match or int(match[2]) < 1:
            raise spice.SimulationError(f"{name}: no fin count in '{line.strip()}'")
        found.append((match[1], int(match[2])))
    if not found:
        raise spice.SimulationError(f"subcircuit {name} holds no transistor")
    return found


def draw(seed, instance, device, fins, sigma_mv=SIGMA_MV):
    """Threshold offset in volts of one device in one seed.

    Every device draws from its own generator, keyed by seed, instance and device name, so that
    resizing one device leaves every other draw, and its own normalised draw, unchanged.
    """
    if fins < 1:
        raise ValueError(f"{instance}.{device}: {fins} fins")
    key = zlib.crc32(f"{instance}.{device}".lower().encode())
    normal = np.random.default_rng([seed, key]).standard_normal()
    return float(normal * sigma(fins, sigma_mv))


def sigma(fins, sigma_mv=SIGMA_MV):
    """Threshold offset sigma in volts of a device with the given fins."""
    if fins < 1:
        raise ValueError(f"{fins} fins")
    return sigma_mv * 1e-3 / np.sqrt(fins)


def offset_subcircuit(netlist, name, new_name, offsets):
    """The netlist with subcircuit name given delvtrand per device, renamed to new_name (a copy) or kept.

    offsets maps each device name to volts. A device left out, or a name that is not a device, is an
    error. A copy is added after the netlist, and the original stays for other instances.
    """
    lines, start, stop = subcircuit(netlist, name)
    wanted = {device.lower(): value for device, value in offsets.items()}
    block = []
    for line in lines[start:stop + 1]:
        match = DEVICE.match(line.strip())
        if match and not line.lstrip().startswith("*"):
            device = match[1].lower()
            if device not in wanted:
                raise spice.SimulationError(f"{name}: no offset for {match[1]}")
            body, comment = re.match(r"(.*?)(\s+[$;].*)?$", line.rstrip()).groups()
            line = f"{body} delvtrand={wanted.pop(device):.6e}{comment or ''}"
        block.append(line)
    if wanted:
        raise spice.SimulationError(f"{name}: offsets for missing devices {sorted(wanted)}")
    if new_name == name:
        return "\n".join(lines[:start] + block + lines[stop + 1:]) + "\n"
    block[0] = re.sub(rf"(?i)(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new_name}", block[0])
    block[-1] = f".ends {new_name}"
    return "\n".join(lines + [""] + block) + "\n"


def seed_offsets(netlist, seed, cells):
    """Offsets of every device in the named places, as {(cell, instance): {device: volts}}.

    The core cells have one instance each. Each converter instance gets its own copy of qbuf.
    """
    places = [(cell, cell) for cell in cells if cell in CORE_CELLS]
    if "qbuf" in cells:
        places += [("qbuf", copy) for copy in CONVERTERS.values()]
    unknown = set(cells) - set(CORE_CELLS) - {"qbuf"}
    if unknown:
        raise ValueError(f"no offsets defined for {sorted(unknown)}")
    return {(cell, instance): {device: draw(seed, instance, device, fins)
                               for device, fins in devices(netlist, cell)}
            for cell, instance in places}


def offset_netlist(netlist, offsets):
    """Netlist with the seed's offsets. The converter copies exist whether or not they carry offsets."""
    for (cell, instance), values in offsets.items():
        netlist = offset_subcircuit(netlist, cell, instance, values)
    for copy in CONVERTERS.values():
        if ("qbuf", copy) not in offsets:
            zeros = {device: 0.0 for device, _ in devices(netlist, "qbuf")}
            netlist = offset_subcircuit(netlist, "qbuf", copy, zeros)
    return netlist


# Phases deck

def deck(header, netlist, vdd, code, stop_ns, vb, output="phases.dat"):
    """The phases bench's chain and loads, with a copy of qbuf for each converter."""
    lines = ["elvquad divider and quadrature buffers with mismatch", header.rstrip(), netlist.rstrip()]

    # supplies and bias
    lines += ["vsupply vdd 0 {vdd}", "vbuffer vbuf 0 {vdd}", "iiref vdd iref 10u",
              "xbias iref vdd vdd idac vdd 0 bias"]

    # ring waveform through the ring's output resistance
    lines.append(f"vring ring_source 0 sin({vdd / 4} {vdd / 4} {RING_HZ})")
    lines.append(f"rring ring_source ring {trim.RING_RESISTANCE}")

    # control levels
    levels = {"inj_en": 1} | {f"t{bit}": (code >> bit) & 1 for bit in range(trim.BITS)}
    lines += kit.driven_levels(levels, vdd)

    # divider chain and converters
    lines += ["xinjbuf ring inj inj_en vdd 0 injbuf",
              "xtrimdac t0 t1 t2 t3 t4 vb idac vdd 0 trimdac",
              "xilfd inj vb ip in qp qn vdd 0 ilfd",
              f"xqbufi ip in clk0 clk180 vbuf 0 {CONVERTERS['xqbufi']}",
              f"xqbufq qp qn clk90 clk270 vbuf 0 {CONVERTERS['xqbufq']}"]

    # clock spine stand-in and a feedback divider on every phase
    for phase in PHASES:
        lines += [f"xspine_{phase} 0 vbuf {phase} spine_{phase} INVx8_ASAP7_75t_R",
                  f"cspine_{phase} {phase} 0 20f",
                  f"cspine_out_{phase} spine_{phase} 0 1f",
                  f"xfbdiv_{phase} {phase} fb_{phase} vdd 0 fbdiv"]

    # uic for the TSPC dividers' missing operating point at ff, as in the phases bench. vb starts at
    # the DAC's own operating point, because its bypass capacitor would take about 12 ns to charge
    # from 0 V on the DAC current and the divider would not run in the settle time.
    lines += [f".ic v(vb)={vb:.6f} v(ip)={{vdd}} v(in)=0.2 v(qp)={{vdd}} v(qn)=0.2",
              f".tran {STEP_PS}p {stop_ns:.3f}n 0 {STEP_PS}p uic",
              ".control", "run",
              f"wrdata {output} " + " ".join(f"v({name})" for name in PHASES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_figures(data, vdd, settle_ns=SETTLE_NS):
    """Quadrature error and duty extremes of one locked, settled run."""
    time = data["time"]
    start = settle_ns * 1e-9
    phases = [data[name] for name in PHASES]

    edges = measure.crossings(time, data["clk0"], vdd / 2, True, start)
    rate = measure.frequency(edges)
    if abs(rate * trim.RATIO / RING_HZ - 1) > LOCK_TOLERANCE:
        raise measure.MeasureError(f"clk0 runs at {rate / 1e9:.4f} GHz, not a quarter of {RING_HZ / 1e9} GHz")

    quadrature, period = measure.quadrature(time, phases, vdd / 2, start)
    duty_min, duty_max = measure.duty_extremes(time, phases, vdd / 2, start)

    # Both halves of the window must agree, or the run has not settled
    middle = start + CYCLES / 2 * period
    halves = [[measure.quadrature(time, phases, vdd / 2, first, last)[0],
               *measure.duty_extremes(time, phases, vdd / 2, first, last)]
              for first, last in ((start, middle), (middle, None))]
    moved = np.abs(np.subtract(*halves))
    if moved[0] > SETTLED_DEG or max(moved[1:]) > SETTLED_PCT:
        raise measure.MeasureError(f"not settled after {settle_ns} ns: halves differ by {moved}")
    return {"quad_error_deg": quadrature, "duty_min_pct": duty_min, "duty_max_pct": duty_max}


def settled_phases(header, netlist, folder, vdd, code, vb, figures=phase_figures):
    """figures of the phases run at code, and the settle time it took.

    A run that fails its lock or settling check runs again with the longer settle.
    """
    folder = Path(folder)
    for settle_ns in (SETTLE_NS, LONGER_SETTLE_NS):
        stop_ns = settle_ns + (CYCLES + 1) * trim.RATIO / RING_HZ * 1e9
        name = "phases" if settle_ns == SETTLE_NS else "phases_longer"
        spice.run(deck(header, netlist, vdd, code, stop_ns, vb, f"{name}.dat"), folder, name, [f"{name}.dat"])
        data = spice.read_wrdata(folder / f"{name}.dat", PHASES)
        try:
            return figures(data, vdd, settle_ns), settle_ns
        except measure.MeasureError as error:
            if settle_ns == LONGER_SETTLE_NS:
                raise
            (folder / "phases.note").write_text(f"{error}; run again with {LONGER_SETTLE_NS} ns to settle\n")


# DAC steps

def dac_deck(header, netlist, vdd, vb):
    """One reference and DAC at every code, each DAC's output held at vb, so each source's current shows in its holder."""
    lines = ["elvquad trim DAC at every code", header.rstrip(), netlist.rstrip(), "vsupply vdd 0 {vdd}"]
    for code in range(1 << trim.BITS):
        lines += [f"iiref{code} vdd iref{code} 10u",
                  f"xbias{code} iref{code} vdd vdd idac{code} vdd 0 bias",
                  f"xtrimdac{code} " + " ".join(f"t{code}_{bit}" for bit in range(trim.BITS))
                  + f" vb{code} idac{code} vdd 0 trimdac",
                  f"vhold{code} vb{code} 0 {vb:.6f}"]
        lines += [f"vt{code}_{bit} t{code}_{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(trim.BITS)]
    lines += [".control", "op"]
    lines += [f"print i(vhold{code})" for code in range(1 << trim.BITS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_currents(log):
    """Current into each DAC's holder by code, from the log of dac_deck; a missing or garbled code raises."""
    found = {int(code): float(value) for code, value in
             re.findall(r"(?im)^\s*i\(vhold(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    codes = range(1 << trim.BITS)
    if sorted(found) != list(codes) or not all(np.isfinite(value) for value in found.values()):
        raise measure.MeasureError(f"DAC currents for codes {sorted(found)}")
    return np.array([found[code] for code in codes])


# Two of three solvers must give every code's current within this
AGREE_A = 0.25e-6


def held_currents(header, netlist, vdd, vb, folder):
    """Every code's DAC current with the output held at vb, from two agreeing operating points."""
    return spice.solve(dac_deck(header, netlist, vdd, vb), folder, "dac_steps", dac_currents, np.asarray, AGREE_A)


def smallest_step(currents):
    """The smallest rise of the DAC current from one code to the next, and the lower code of that step."""
    steps = np.diff(np.asarray(currents, dtype=float))
    if len(steps) < 1:
        raise measure.MeasureError("no DAC step")
    code = int(np.argmin(steps))
    return float(steps[code]), code


# Runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def jobs():
    """Parallel runs: ELVQUAD_JOBS where set, else half the cores this process may use.

    The sign-off runs other benches beside the mismatch bench, and more processes than cores cost CPU time.
    """
    value = os.environ.get("ELVQUAD_JOBS")
    count = int(value) if value else max(1, len(os.sched_getaffinity(0)) // 2)
    if count < 1:
        raise ValueError(f"ELVQUAD_JOBS={value}")
    return count


def guessed_window(currents, nominal_currents, window):
    """The codes whose DAC current above code 0 comes nearest the nominal DAC's at each end of window.

    The offsets of the DAC's own sources move a seed's window most, so its scan starts here and
    takes fewer lock tests than from the nominal ends. Only the start of each scan depends on it.
    """
    rise = np.asarray(currents, dtype=float) - currents[0]
    nominal = np.asarray(nominal_currents, dtype=float) - nominal_currents[0]
    if rise.shape != nominal.shape or len(rise) != 1 << trim.BITS:
        raise measure.MeasureError(f"DAC currents for {len(rise)} and {len(nominal)} codes")
    low, high = (int(np.argmin(np.abs(rise - nominal[end]))) for end in window)
    return min(low, high), max(low, high)
