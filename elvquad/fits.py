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
    return values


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


def regulator(header, netlist, folder, vdd, line, name="regulator"):
    """Gain and pole of the regulator at VDD/2, loaded as the ring loads it in one band."""
    output = f"{name}.dat"
    deck = regulator_deck(header, netlist, vdd, vdd / 2, line["current_a"], line["conductance_s"], line["vreg_v"],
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
    code = trim.place(low, high)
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
