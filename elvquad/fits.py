"""Block fits at the bench's corner, written in the form of model/first_cut.toml.

Each bench asks only for the groups its figures use. The ring is fitted on the bands the loop locks
on at each reference, the pump by held DC currents over the control window, the regulator by .ac
with the ring's measured load, the detector by one pair of coincident edges, and the filter is read
from the netlist.
"""

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from elvquad import band as band_rule
from elvquad import divider as lock_edges
from elvquad import kit, measure, spice, trim
from elvquad import pump as pump_decks
from elvquad import ring as ring_runs

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "model" / "first_cut.toml"
REFERENCES = (350e6, 400e6)
DIVIDE = 16

# ring points either side of VDD/2, as the vco bench takes them, and how far beyond them a lock may lie
RING_STEP_V = ring_runs.HALF_WINDOW_V
LOCK_REACH = 0.5

# pump window and held currents
WINDOW_MARGIN_V = 0.15
WINDOW_POINTS = 9

# detector: one pair of coincident edges after the inputs have been armed
EDGE_AT = pump_decks.RISE
EDGE_STOP = EDGE_AT + 0.3e-9

# divider edges, as the ilfd bench's debug run takes them
DIVIDER_RESOLUTION = 50e6

# regulator sweep
AC_START_HZ = 1e5
AC_STOP_HZ = 1e10

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# what each group needs from the model file, and its checks
REQUIRED = {
    "supply": ["vdd"],
    "ring": ["freq_hz", "kvco_hz_per_v"],
    "regulator": ["gain", "pole_hz", "dropout_v"],
    "divider": ["ratio", "free_hz", "half_range_hz"],
    "feedback": ["ratio"],
    "prescaler": ["ratio"],
    "pump": ["current_a", "mismatch", "leakage_a", "knee_v"],
    "detector": ["reset_delay_s"],
    "filter": ["r_ohm", "cz_f", "cp_f"],
}
POSITIVE = {"supply.vdd", "regulator.gain", "regulator.pole_hz", "divider.ratio", "feedback.ratio",
            "prescaler.ratio", "pump.current_a", "pump.knee_v", "detector.reset_delay_s", "filter.r_ohm",
            "filter.cz_f", "filter.cp_f"}


class FitError(RuntimeError):
    pass


# Netlist values

def number(text):
    """A SPICE number with its scale suffix (200p, 1k, 2.5meg)."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:ohm|hz|[fhvas])?\s*",
                         text.lower())
    if not found:
        raise FitError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def header_parameters(header):
    """The .param values of a header, by name."""
    values = {}
    for name, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", header):
        values[name.lower()] = number(value)
    return values


def element_value(text, parameters):
    """An element's value: a number, or a product of numbers and header parameters in braces."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        factors = [factor.strip() for factor in text[1:-1].split("*")]
        value = 1.0
        for factor in factors:
            if factor.lower() in parameters:
                value *= parameters[factor.lower()]
            else:
                value *= number(factor)
        return value
    return number(text)


def subcircuit(netlist, name):
    """The lines of one subcircuit, without continuation lines."""
    found = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends\b", netlist)
    if not found:
        raise FitError(f"the netlist has no subcircuit {name}")
    return [line for line in found.group(1).splitlines() if line.strip() and not line.lstrip().startswith("*")]


def loop_filter(netlist, header):
    """R, Cz and Cp of the lpf cell as the netlist gives them, scaled by the corner."""
    parameters = header_parameters(header)
    elements = {}
    for line in subcircuit(netlist, "lpf"):
        fields = line.split()
        if len(fields) >= 4:
            elements[fields[0].lower()] = fields[3]
    values = {}
    for key, name in (("r_ohm", "r1"), ("cz_f", "cz"), ("cp_f", "cp")):
        if name not in elements:
            raise FitError(f"lpf has no element {name}")
        values[key] = element_value(elements[name], parameters)
        if not values[key] > 0:
            raise FitError(f"lpf {name} is {values[key]}")
    values["preset_r_ohm"] = preset_resistance(elements, parameters)
    return values


def preset_resistance(elements, parameters):
    """The preset divider's resistance seen from vctrl, with its middle leg closed as for VDD/2.

    The switch stacks in series with each end are transistors and are left out; their sizing puts
    about 0.12 kOhm in each, so the model's preset is about 6 % stiffer than the circuit's.
    """
    resistors = {}
    for name in ("rtop", "rmid", "rbot"):
        if name not in elements:
            raise FitError(f"lpf has no element {name}")
        resistors[name] = element_value(elements[name], parameters)
        if not resistors[name] > 0:
            raise FitError(f"lpf {name} is {resistors[name]}")
    return 1 / sum(1 / value for value in resistors.values())


# Ring

def search_band(target, frequency_of):
    """The band that the logic's rule takes for target, frequency_of(band) giving the ring at VDD/2.

    An end band taken beyond the bracket is returned as any other, and no band within reach raises
    band_rule.CalibrationFailure, where the logic would set its calibration failure.
    """
    if ring_runs.FASTER_WITH_CODE:
        raise FitError("the logic's band search takes a higher band code as slower")
    return band_rule.search_ring(target, frequency_of).band


def band_line(points):
    """One band's measured line from (vctrl, frequency, vreg, current) at centre - step, centre and centre + step.

    Returns the frequency at the centre, the ring's gain per vreg, the regulator's DC gain, and the
    ring's mean current and incremental conductance at the centre.
    """
    points = np.asarray(sorted(points), dtype=float)
    if points.shape != (3, 4) or not np.all(np.isfinite(points)):
        raise FitError("a band needs three finite points")
    vctrl, frequency, vreg, current = points.T
    if not np.all(np.diff(vctrl) > 0) or not np.all(np.diff(vreg) > 0):
        raise FitError(f"vreg does not rise with vctrl: {vreg}")
    if not np.all(np.diff(frequency) > 0):
        raise FitError(f"the ring does not speed up with vreg: {frequency}")
    return {"vctrl_v": vctrl[1], "frequency_hz": frequency[1], "vreg_v": vreg[1],
            "kvco_hz_per_v": (frequency[2] - frequency[0]) / (vreg[2] - vreg[0]),
            "gain": (vreg[2] - vreg[0]) / (vctrl[2] - vctrl[0]),
            "current_a": current[1], "conductance_s": (current[2] - current[0]) / (vreg[2] - vreg[0]),
            "points_vctrl_v": [float(value) for value in vctrl], "points_hz": [float(value) for value in frequency]}


def lock_point(line, target, reach=LOCK_REACH):
    """vctrl at which a band makes target, and the band's slope on vctrl there, from its three points.

    A parabola through the points gives both. The lock may lie beyond the outer points by reach times
    their spacing, and no further, because the parabola is not trusted there.
    """
    vctrl = np.asarray(line.get("points_vctrl_v", []), dtype=float)
    frequency = np.asarray(line.get("points_hz", []), dtype=float)
    if vctrl.shape != (3,) or frequency.shape != (3,) or not np.all(np.isfinite(np.concatenate([vctrl, frequency]))):
        raise FitError("lock point: the band needs three finite points")
    if not (np.all(np.diff(vctrl) > 0) and np.all(np.diff(frequency) > 0)) or not (math.isfinite(target) and target > 0):
        raise FitError(f"lock point: the band does not rise over {vctrl} or the target {target} is bad")
    centre, step = vctrl[1], 0.5 * (vctrl[2] - vctrl[0])
    curve, slope, level = np.polyfit(vctrl - centre, frequency, 2)

    # the root of the parabola nearest the middle point on a rising part
    if abs(curve) * step < 1e-6 * abs(slope):
        offsets = [(target - level) / slope]
    else:
        discriminant = slope ** 2 - 4 * curve * (level - target)
        if discriminant < 0:
            raise FitError(f"lock point: the band never reaches {target / 1e9:.4f} GHz")
        offsets = [(-slope + sign * math.sqrt(discriminant)) / (2 * curve) for sign in (-1, 1)]
    offsets = [offset for offset in offsets if slope + 2 * curve * offset > 0]
    if not offsets:
        raise FitError(f"lock point: the band falls where it makes {target / 1e9:.4f} GHz")
    offset = min(offsets, key=abs)
    if abs(offset) > (1 + reach) * step:
        raise FitError(f"lock point: {target / 1e9:.4f} GHz lies {offset * 1e3:+.1f} mV from the middle point, "
                       f"beyond the measured {step * 1e3:.0f} mV and {reach:g} of a step more")
    return {"vctrl_v": float(centre + offset), "kvco_vctrl_hz_per_v": float(slope + 2 * curve * offset)}


def model_ring(lines, centre):
    """Ring tables and regulator gain for the model, from each band's measured line.

    The model's vreg is gain times vctrl and its ring runs at freq + kvco (vreg - centre). With one
    gain for every band, freq is set so that the model meets each band's frequency at vctrl = centre,
    and the product of gain and kvco is each band's measured tuning slope on vctrl.
    """
    if not lines:
        raise FitError("no band was fitted")
    gain = float(np.mean([line["gain"] for line in lines.values()]))
    freq, kvco = [math.nan] * 8, [math.nan] * 8
    for band, line in lines.items():
        if abs(line["vctrl_v"] - centre) > 1e-9:
            raise FitError(f"band {band}: the middle point is at {line['vctrl_v']} V, not {centre} V")
        kvco[band] = line["kvco_hz_per_v"] * line["gain"] / gain
        freq[band] = line["frequency_hz"] - kvco[band] * (gain - 1) * centre
    return freq, kvco, gain


def ring(header, netlist, folder, vdd, references=REFERENCES, bands=()):
    """Band search at each reference, then each chosen band, and any listed in bands, at both ends of the
    calibration window. Each band costs three runs of the vco bench's deck, about 10 CPU-seconds each,
    less the ones the search shares."""
    centre = vdd / 2
    points = {}

    def point(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in points:
            name = f"ring_b{band}_{len(points)}"
            points[key] = (vctrl,) + ring_runs.ring_point(header, netlist, folder, band, vctrl, name)
        return points[key]

    chosen = {}
    for fref in references:
        chosen[fref] = search_band(DIVIDE * fref, lambda band: point(band, centre)[1])
    lines = {}
    for band in sorted(set(chosen.values()) | set(bands)):
        lines[band] = band_line([point(band, centre + sign * RING_STEP_V) for sign in (-1, 0, 1)])
    return chosen, lines, len(points)


# Regulator

def regulator_deck(header, netlist, vdd, vctrl, current, conductance, vreg, output):
    """The regulator with the ring as a linear load: its current at vreg and its conductance about it."""
    offset = current - conductance * vreg
    lines = ["elvquad regulator response", header, netlist,
             f"vsupply vdd 0 {vdd}", "iiref vdd iref 10u", f"vvctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    lines += kit.driven_levels({"reg_en": 1}, vdd)
    lines += ["xbias iref vdd ireg vdd vdd 0 bias",
              "xreg vctrl vreg reg_en ireg vdd 0 reg",
              f"gload vreg 0 vreg 0 {conductance:.6g}",
              f"iload vreg 0 {offset:.6g}",
              ".control",
              f"ac dec 40 {AC_START_HZ:.3g} {AC_STOP_HZ:.3g}",
              "let gain = mag(v(vreg))",
              f"wrdata {output} gain",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def single_pole(frequencies, gains):
    """Low-frequency gain and -3 dB frequency of a regulator's response."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.shape != gains.shape or len(gains) < 3 or not np.all(np.isfinite(gains)):
        raise FitError("regulator response: frequencies and gains must be finite and of one length")
    if not np.all(np.diff(frequencies) > 0) or not gains[0] > 0:
        raise FitError("regulator response: frequencies must rise and the gain must start positive")
    level = gains[0] / math.sqrt(2)
    below = np.flatnonzero(gains < level)
    if len(below) == 0:
        raise FitError("regulator response: no -3 dB point in the sweep")
    index = below[0]
    share = (gains[index - 1] - level) / (gains[index - 1] - gains[index])
    logs = np.log(frequencies[index - 1:index + 1])
    return float(gains[0]), float(np.exp(logs[0] + share * (logs[1] - logs[0])))


def regulator(header, netlist, folder, vdd, line, name="regulator", vctrl=None):
    """Gain and pole of the regulator at vctrl (VDD/2 unless given), loaded as the ring loads it in one band."""
    output = f"{name}.dat"
    vctrl = vdd / 2 if vctrl is None else vctrl
    deck = regulator_deck(header, netlist, vdd, vctrl, line["current_a"], line["conductance_s"], line["vreg_v"],
                          output)
    spice.run(deck, folder, name, [output])
    table = np.loadtxt(Path(folder) / output, ndmin=2)
    if table.shape[1] < 2:
        raise FitError(f"{name}: {table.shape[1]} columns")
    return single_pole(table[:, 0], table[:, 1])


# Pump

PUMP_STATES = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0)}


def pump_deck(header, netlist, vdd, levels, output):
    """Three enabled pumps with the detector's switches held, vctrl swept over the window."""
    lines = ["elvquad pump held currents", header, netlist, f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}",
             f"vsweep sweep 0 {vdd / 2:.4f}"]
    for tag, (up, down) in PUMP_STATES.items():
        lines += [f"i{tag} vdd iref_{tag} 10u",
                  f"xbias_{tag} iref_{tag} icp_{tag} vdd vdd vdd 0 bias",
                  f"vup_{tag} up_{tag} 0 {up * vdd}", f"vupb_{tag} upb_{tag} 0 {(1 - up) * vdd}",
                  f"vdn_{tag} dn_{tag} 0 {down * vdd}", f"vdnb_{tag} dnb_{tag} 0 {(1 - down) * vdd}",
                  f"xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} vctrl_{tag} en icp_{tag} vdd 0 cp",
                  f"vm_{tag} sweep vctrl_{tag} 0"]
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    lines += [f".dc vsweep {levels[0]:.4f} {levels[-1] + step / 10:.4f} {step:.5f}",
              ".control", "run", f"wrdata {output} " + " ".join(f"i(vm_{tag})" for tag in PUMP_STATES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_values(levels, meters, vdd):
    """Pump current, mismatch and leakage at VDD/2, and the window's worst mismatch, from the meters' currents.

    Each meter carries current from the sweep into its pump's vctrl, so an up current reads negative.
    """
    levels = np.asarray(levels, dtype=float)
    up, down, idle = (np.asarray(meters[tag], dtype=float) for tag in PUMP_STATES)
    if not all(values.shape == levels.shape for values in (up, down, idle)):
        raise FitError("pump: the currents do not match the sweep")
    if not np.all(np.isfinite(np.concatenate([up, down, idle]))):
        raise FitError("pump: a current is not finite")
    source, sink, leakage = -up, down, -idle
    if np.any(source <= 0) or np.any(sink <= 0):
        raise FitError(f"pump: current of the wrong sign, up {source}, down {sink}")
    centre = int(np.argmin(np.abs(levels - vdd / 2)))
    if abs(levels[centre] - vdd / 2) > 1e-3:
        raise FitError(f"pump: no point at VDD/2 in {levels}")
    mismatch = np.abs(source - sink) / (0.5 * (source + sink))
    return {"current_a": float(0.5 * (source[centre] + sink[centre])),
            "mismatch": float(source[centre] / sink[centre] - 1),
            "leakage_a": float(leakage[centre]),
            "window_mismatch": float(mismatch.max()),
            "window_leakage_a": float(leakage[np.argmax(np.abs(leakage))]),
            "window_vctrl_v": [float(value) for value in levels],
            "window_up_a": [float(value) for value in source],
            "window_down_a": [float(value) for value in sink]}


def pump(header, netlist, folder, vdd, name="pump"):
    levels = np.linspace(WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V, WINDOW_POINTS)
    output = f"{name}.dat"
    spice.run(pump_deck(header, netlist, vdd, levels, output), folder, name, [output])
    data = spice.read_wrdata(Path(folder) / output, list(PUMP_STATES))
    if len(data["time"]) != len(levels) or not np.allclose(data["time"], levels, atol=1e-4):
        raise FitError(f"{name}: the sweep gave {len(data['time'])} points, not the window's {len(levels)}")
    return pump_values(levels, data, vdd)


# Detector

def pulse_width(time, signal, level, start):
    """Width of the first pulse of signal above level after start."""
    rises = measure.crossings(time, signal, level, rising=True, start=start)
    if len(rises) == 0:
        raise FitError("detector: no pulse")
    falls = measure.crossings(time, signal, level, rising=False, start=rises[0])
    if len(falls) == 0:
        raise FitError("detector: the pulse never ends")
    return float(falls[0] - rises[0])


def detector(header, netlist, folder, vdd, name="detector"):
    """Reset delay: the width of up and dn when ref and fb rise together, their mean."""
    arm = f"pwl(0 0 {pump_decks.ARM:.4e} 0 {pump_decks.ARM + pump_decks.EDGE:.4e} {{vdd}} {EDGE_AT:.4e} {{vdd}} " \
          f"{EDGE_AT + pump_decks.EDGE:.4e} 0)"
    body = pump_decks.driver("en", "0") + pump_decks.driver("edge", arm)
    body += pump_decks.pump("pair", "edge", "edge", f"{vdd / 2:.4f}")
    vectors = ["v(up_pair)", "v(dn_pair)"]
    spice.run(pump_decks.deck(name, header, netlist, body, EDGE_STOP, pump_decks.STEP, vectors), folder, name, [f"{name}.dat"])
    data = spice.read_wrdata(Path(folder) / f"{name}.dat", ["up", "dn"])
    widths = [pulse_width(data["time"], data[signal], vdd / 2, EDGE_AT) for signal in ("up", "dn")]
    if abs(widths[0] - widths[1]) > 0.5 * max(widths):
        raise FitError(f"detector: up and dn widths {widths} differ by more than half")
    return 0.5 * (widths[0] + widths[1])


# Divider

def divider(header, netlist, folder, resolution=DIVIDER_RESOLUTION):
    """The divider at the logic's trim for 6.05 GHz, for the startup bench: switched centre and half range,
    parked frequency, code and window.

    It is the ilfd bench's trim with its edges taken at the trim's 4 ps step to resolution, with no
    2 ps finish. The two edges run side by side, one ngspice process each.
    """
    runs = trim.Divider(header, netlist, folder, lock_edges.F_IN)
    low, high = runs.window()
    code = trim.place(low, high, trim.sixteenths(lock_edges.F_IN))
    if not runs.locked(code):
        raise FitError(f"placed code {code} does not lock at {lock_edges.F_IN / 1e9:.3f} GHz")
    edges = lock_edges.Edges(header, netlist, folder, code, resolution=resolution, finish_step=None)
    edges.start = runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        lock_max, lock_min = pool.map(edges.edge, (True, False))
    if not lock_min < lock_edges.F_IN < lock_max:
        raise FitError(f"divider edges {lock_min} and {lock_max} do not hold {lock_edges.F_IN}")
    return {"free_hz": 0.5 * (lock_min + lock_max) / trim.RATIO, "half_range_hz": 0.5 * (lock_max - lock_min),
            "parked_hz": runs.free_running(code), "trim_code": code, "window": [low, high],
            "lock_min_hz": lock_min, "lock_max_hz": lock_max}



# Divider at the startup bench's references

# The logic's coarse trim takes the parked fb count to its reset TRIM_TARGET, 211 over a 128-cycle window
COARSE_TARGET = 211 / 128

# The window at the lower reference is searched from the upper one's ends moved by these many codes.
# In the sign-off runs of commits 3e21ef6 and 7835e7a (the same windows in both), 0.8 GHz less moved the
# low end down one code at four conditions and two at ss, and the high end down two to four codes (three
# at three conditions). Each guess lies just outside where its end mostly lands, because a test that
# fails ends early and costs about a quarter to a half of one that locks.
LOWER_GUESS = (-2, -2)


# The window at the higher reference is searched outward from its anchor two codes at a time, and then
# the code between the last that locked and the first that failed is tested. A test that locks costs
# about four that fail, and this saves one in two of them.
WINDOW_STRIDE = 2


def window_around(locked, anchor, stride=WINDOW_STRIDE, bits=trim.BITS):
    """The window that holds anchor, taking the codes between two that lock as locked.

    Each end is searched outward stride codes at a time until a code fails or the range ends, and then
    by bisection between the last code that locked and the first that failed. A window that reaches code
    0 or the top code is a TrimError, as in trim.window_from.
    """
    top = (1 << bits) - 1
    if not 0 <= anchor <= top or not locked(anchor):
        raise trim.TrimError(f"anchor {anchor} does not lock")
    ends = []
    for sign in (-1, 1):
        inside = anchor
        while 0 <= inside + sign * stride <= top and locked(inside + sign * stride):
            inside += sign * stride
        outside = min(max(inside + sign * stride, -1), top + 1)
        while abs(outside - inside) > 1:
            middle = (inside + outside) // 2 if sign > 0 else -((-inside - outside) // 2)
            if locked(middle):
                inside = middle
            else:
                outside = middle
        ends.append(inside)
    low, high = ends
    if low == 0 or high == top:
        raise trim.TrimError(f"lock window {low} to {high} reaches the end of the code range")
    return low, high


def coarse_trim(parked, fref, scale=1.0):
    """The logic's coarse code at fref, parked(code) giving the parked output frequency, times scale."""
    return trim.nearest_code(lambda code: scale * parked(code), COARSE_TARGET * trim.RATIO * fref)


def fill_parked(measured, codes=1 << trim.BITS):
    """Parked frequency at every code from the measured ones ({code: Hz}), linear in the code between them
    and beyond the outer two; fewer than two codes, or a frequency that is not positive, raises."""
    known = sorted(measured)
    if len(known) < 2 or not all(math.isfinite(measured[code]) and measured[code] > 0 for code in known):
        raise FitError(f"parked table from {measured}: too few codes or a bad frequency")
    table = []
    for code in range(codes):
        below = max([other for other in known if other <= code], default=known[0])
        above = min([other for other in known if other > below], default=known[-1])
        if above == below:
            below, above = known[-2], known[-1]
        value = measured[below] + (measured[above] - measured[below]) * (code - below) / (above - below)
        table.append(float(max(value, min(measured.values()) * 0.1)))
    return table


def crossings(upper, lower):
    """Where an edge that rises with the code crosses two frequencies, from the window end that each sets.

    upper and lower are the window ends at the higher and the lower frequency. The edge crosses each
    somewhere within the code beside its end, taken as the middle. Where both ends are the same code,
    the crossings are a quarter code either side of that middle, the middle of what the two windows allow.
    """
    if upper < lower:
        raise FitError(f"a window end moves up from {lower} to {upper} with the frequency")
    middle = 0.5 * (upper + lower)
    spread = max(upper - lower, 0.5)
    return middle + 0.5 * spread, middle - 0.5 * spread


def window_edges(windows):
    """Lock edges linear in the code through the windows at two frequencies ({f_in: (low, high)}).

    The upper edge meets each frequency half a code below that window's low end, and the lower edge
    half a code above its high end (crossings() where the ends do not move).
    """
    if len(windows) != 2:
        raise FitError(f"edges need windows at two frequencies, not {len(windows)}")
    (f_low, (low_a, high_a)), (f_high, (low_b, high_b)) = sorted(windows.items())
    if not (f_low < f_high and 0 <= low_a <= high_a and 0 <= low_b <= high_b):
        raise FitError(f"windows {windows} are not two windows at two frequencies")
    edges = {}
    for name, (upper, lower) in (("high", crossings(low_b - 0.5, low_a - 0.5)),
                                 ("low", crossings(high_b + 0.5, high_a + 0.5))):
        step = (f_high - f_low) / (upper - lower)
        edges[f"{name}0_hz"], edges[f"{name}_step_hz"] = f_low - step * lower, step
    return edges


def shifted_edges(edges, window, f_in):
    """The edges with their slopes kept and moved to meet a window at f_in, as window_edges places them."""
    low, high = window
    if not 0 <= low <= high:
        raise FitError(f"window {window} is not a window")
    moved = dict(edges)
    moved["high0_hz"] = f_in - edges["high_step_hz"] * (low - 0.5)
    moved["low0_hz"] = f_in - edges["low_step_hz"] * (high + 0.5)
    return moved


def startup_divider(header, netlist, folder, references=REFERENCES, searches=(), move=None):
    """The divider as the logic meets it in a cold start at each reference, and after a move of temperature.

    The parked frequency is measured at every code that the logic's coarse trim visits at each reference
    (and at each (fref, scale) of searches, the parked divider off by scale). The switched window at
    16 f_ref comes from watched lock tests: at the higher reference around the first code that locks
    near the coarse code, and at the lower one from guessed ends. With move (fref, temperature), the
    placed code at 16 fref is tested at that temperature. Where it no longer locks, the window there is
    found from the near one's ends, and the parked codes of the coarse trim there too. A window that
    cannot be found there leaves its reason in place of the move's edges.
    """
    folder = Path(folder)
    made = {}

    def runs(f_in, temperature=None):
        if (f_in, temperature) not in made:
            made[f_in, temperature] = trim.Divider(header, netlist, folder, f_in, temperature)
        return made[f_in, temperature]

    high_in, low_in = DIVIDE * max(references), DIVIDE * min(references)
    parked = runs(high_in).free_running
    coarse = {fref: coarse_trim(parked, fref) for fref in references}
    for fref, scale in searches:
        coarse_trim(parked, fref, scale)

    upper = runs(high_in)
    window_high = window_around(upper.locked, trim.anchor(upper.locked, coarse[max(references)]))
    guess = [min(max(end + shift, 0), (1 << trim.BITS) - 1) for end, shift in zip(window_high, LOWER_GUESS)]
    window_low = trim.window_near(runs(low_in).locked, min(guess), max(guess))
    windows = {low_in: window_low, high_in: window_high}
    found = {"parked_hz": dict(runs(high_in).parked), "coarse": coarse, "windows": windows,
             "edges": window_edges(windows)}

    if move is not None:
        fref, temperature = move
        f_in = DIVIDE * fref
        placed = trim.place(*windows[f_in], trim.sixteenths(f_in))
        far = runs(f_in, temperature)
        moved = found["move"] = {"temperature": temperature, "fref": fref, "placed": placed,
                                 "holds": far.locked(placed)}
        if moved["holds"]:
            return found
        try:
            window = trim.window_near(far.locked, *windows[f_in])
        except trim.TrimError as error:
            # The logic would fail its calibration there too, which the move case must show
            moved["error"] = str(error)
            return found
        moved |= {"window": window, "edges": shifted_edges(found["edges"], window, f_in),
                  "coarse": coarse_trim(far.free_running, fref), "parked_hz": dict(far.parked)}
    return found


# Parameter file

def load(path):
    """A parameter file, checked for every value that the model reads."""
    try:
        parameters = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"{path}: {error}") from None
    check(parameters)
    return parameters


def check(parameters):
    """Every group and value of the model is present, numeric and finite, and the ring has 8 bands."""
    for group, names in REQUIRED.items():
        if not isinstance(parameters.get(group), dict):
            raise FitError(f"parameters: no [{group}]")
        for name in names:
            value = parameters[group].get(name)
            values = value if isinstance(value, list) else [value]
            if not values or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                     for item in values):
                raise FitError(f"parameters: {group}.{name} is {value!r}")
            if group != "ring" and not math.isfinite(value):
                raise FitError(f"parameters: {group}.{name} is {value}")
            if f"{group}.{name}" in POSITIVE and not value > 0:
                raise FitError(f"parameters: {group}.{name} is {value}, not positive")
    for name in REQUIRED["ring"]:
        if len(parameters["ring"][name]) != 8:
            raise FitError(f"parameters: ring.{name} has {len(parameters['ring'][name])} bands, not 8")
    return parameters


def fitted_band(parameters, band):
    """freq and kvco of a band that the fit measured; an unmeasured band (nan) raises."""
    ring_values = parameters["ring"]
    freq, kvco = ring_values["freq_hz"][band], ring_values["kvco_hz_per_v"][band]
    if not (math.isfinite(freq) and math.isfinite(kvco) and freq > 0 and kvco > 0):
        raise FitError(f"parameters: band {band} is not fitted ({freq}, {kvco})")
    return freq, kvco


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, int):
        return str(value)
    value = float(value)
    if math.isnan(value):
        return "nan"
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return repr(value)


def dumps(parameters, title):
    """TOML text of nested tables of numbers, strings and lists."""
    lines = [f"# {title}"]

    def table(prefix, values):
        plain = {key: value for key, value in values.items() if not isinstance(value, dict)}
        nested = {key: value for key, value in values.items() if isinstance(value, dict)}
        if plain:
            lines.append("")
            lines.append(f"[{prefix}]")
            lines.extend(f"{key} = {toml_value(value)}" for key, value in plain.items())
        for key, value in nested.items():
            table(f"{prefix}.{key}", value)

    for group, values in parameters.items():
        table(group, values)
    return "\n".join(lines) + "\n"


def write(parameters, path, title):
    check(parameters)
    Path(path).write_text(dumps(parameters, title))
    return load(path)


def model(header, netlist, folder, references=REFERENCES):
    """What the model bench needs: the lock bands at each reference, regulator, pump, detector and filter.

    Groups it does not fit keep their first-cut values and are listed in fit.first_cut. Bands it does
    not measure are nan, so a run that picks one fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_parameter(header, "vdd")
    parameters = tomllib.loads(FIRST_CUT.read_text())
    parameters["supply"]["vdd"] = vdd

    bands, lines, ring_runs = ring(header, netlist, folder, vdd, references)
    freq, kvco, gain = model_ring(lines, vdd / 2)
    parameters["ring"] = {"freq_hz": freq, "kvco_hz_per_v": kvco}
    parameters["regulator"]["gain"] = gain

    # the regulator at each lock band's load; the model takes the lower pole
    poles, gains = {}, {}
    for band, line in lines.items():
        gains[band], poles[band] = regulator(header, netlist, folder, vdd, line, f"regulator_b{band}")
    slowest = min(poles, key=poles.get)
    parameters["regulator"]["pole_hz"] = poles[slowest]

    held = pump(header, netlist, folder, vdd)
    parameters["pump"].update({key: held[key] for key in ("current_a", "mismatch", "leakage_a")})
    parameters["detector"]["reset_delay_s"] = detector(header, netlist, folder, vdd)
    parameters["filter"] = loop_filter(netlist, header)

    parameters["fit"] = {
        "first_cut": ["regulator.dropout_v", "divider", "pump.knee_v"],
        "ring_runs": ring_runs,
        "lock": {f"ref_{round(fref / 1e6)}": lock_entry(fref, bands[fref], lines[bands[fref]], poles[bands[fref]],
                                                        gains[bands[fref]])
                 for fref in references},
        "pump": {key: value for key, value in held.items() if key.startswith("window")},
    }
    return parameters


def lock_entry(fref, band, line, pole, ac_gain):
    """What the model and noise benches take from the band that locks at fref.

    kvco_vctrl_hz_per_v is the band's slope on vctrl at its lock voltage; the chord over the window is
    kept beside it.
    """
    found = lock_point(line, DIVIDE * fref)
    return {"fref_hz": fref, "band": band, "frequency_hz": line["frequency_hz"], "vreg_v": line["vreg_v"],
            "gain": line["gain"], "lock_vctrl_v": found["vctrl_v"],
            "kvco_vctrl_hz_per_v": found["kvco_vctrl_hz_per_v"],
            "kvco_chord_vctrl_hz_per_v": line["gain"] * line["kvco_hz_per_v"],
            "ring_current_a": line["current_a"], "ring_conductance_s": line["conductance_s"],
            "regulator_pole_hz": pole, "regulator_ac_gain": ac_gain}


# Phase step of the loop bench

# The ring is measured this far either side of the lock voltage, as the lock search's first two points lie
# about VDD/2, for the regulator's gain and the ring's load on it
STEP_RING_V = 0.01


def lock_line(low, high):
    """The ring's load and the regulator's gain about the lock voltage, from two points (vctrl, frequency,
    vreg, current) either side of it, in the form that regulator() takes."""
    try:
        points = np.asarray([low, high], dtype=float)
    except ValueError:
        points = np.empty(0)
    if points.shape != (2, 4) or not np.all(np.isfinite(points)):
        raise FitError("lock line: two finite points of four values are needed")
    (vctrl_low, frequency_low, vreg_low, current_low), (vctrl_high, frequency_high, vreg_high, current_high) = points
    if not (vctrl_high > vctrl_low and vreg_high > vreg_low and frequency_high > frequency_low):
        raise FitError(f"lock line: vreg or the ring does not rise with vctrl over {points.tolist()}")
    return {"vctrl_v": 0.5 * (vctrl_low + vctrl_high), "vreg_v": 0.5 * (vreg_low + vreg_high),
            "gain": (vreg_high - vreg_low) / (vctrl_high - vctrl_low),
            "current_a": 0.5 * (current_low + current_high),
            "conductance_s": (current_high - current_low) / (vreg_high - vreg_low)}


def pump_at(held, vctrl):
    """The held pump's current and mismatch at vctrl, linear between the window's points."""
    levels = np.asarray(held["window_vctrl_v"], dtype=float)
    if not levels[0] <= vctrl <= levels[-1]:
        raise FitError(f"pump: {vctrl:.4f} V lies outside the window {levels[0]:.3f} to {levels[-1]:.3f} V")
    up = float(np.interp(vctrl, levels, held["window_up_a"]))
    down = float(np.interp(vctrl, levels, held["window_down_a"]))
    return {"current_a": 0.5 * (up + down), "mismatch": up / down - 1}


def phase_step(header, netlist, folder, vdd, band, vlock, kvco, fref):
    """What the loop bench's model run needs, fitted at its corner about the lock that it found.

    band, vlock and kvco are the lock band, the lock voltage and the ring's slope on vctrl there, from
    the bench's own lock search. The ring is measured once more either side of vlock for the regulator's
    gain and its load, then the regulator's pole at vlock, the pump at vlock, the detector's reset pulse,
    and the filter from the netlist. Only the lock band is fitted, and the divider, the dropout and the
    pump's knee keep their first cut (fit.first_cut).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = tomllib.loads(FIRST_CUT.read_text())
    parameters["supply"]["vdd"] = vdd
    target = DIVIDE * fref
    if not (math.isfinite(kvco) and kvco > 0 and math.isfinite(vlock) and 0 < vlock < vdd):
        raise FitError(f"phase step: bad lock voltage {vlock} or gain {kvco}")

    # ring and regulator about the lock
    reach = kvco * STEP_RING_V
    estimate = (1.05 * (target + reach), 0.95 * (target - reach))
    points = [(vctrl,) + ring_runs.ring_point(header, netlist, folder, band, vctrl, f"ring_b{band}_{index}", estimate)
              for index, vctrl in enumerate((vlock - STEP_RING_V, vlock + STEP_RING_V))]
    line = lock_line(*points)
    ac_gain, pole = regulator(header, netlist, folder, vdd, line, f"regulator_b{band}", vlock)
    gain = line["gain"]

    # The model's vreg is gain times vctrl, so its ring meets 16 fref at vlock with kvco on vctrl
    freq, slope = [math.nan] * 8, [math.nan] * 8
    slope[band] = kvco / gain
    freq[band] = target - slope[band] * (gain * vlock - vdd / 2)
    parameters["ring"] = {"freq_hz": freq, "kvco_hz_per_v": slope}
    parameters["regulator"].update(gain=gain, pole_hz=pole)

    held = pump(header, netlist, folder, vdd)
    parameters["pump"].update(pump_at(held, vlock), leakage_a=held["leakage_a"])
    parameters["detector"]["reset_delay_s"] = detector(header, netlist, folder, vdd)
    parameters["filter"] = loop_filter(netlist, header)

    parameters["fit"] = {
        "first_cut": ["regulator.dropout_v", "divider", "pump.knee_v"],
        "lock": {f"ref_{round(fref / 1e6)}": {"fref_hz": fref, "band": band, "lock_vctrl_v": vlock,
                                                "kvco_vctrl_hz_per_v": kvco, "vreg_v": line["vreg_v"],
                                                "ring_current_a": line["current_a"],
                                                "ring_conductance_s": line["conductance_s"],
                                                "regulator_pole_hz": pole, "regulator_ac_gain": ac_gain}},
        "pump": {key: value for key, value in held.items() if key.startswith("window")},
    }
    return parameters
