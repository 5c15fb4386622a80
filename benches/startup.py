"""startup bench: elvquad_ctrl through d_cosim from a cold start on the behavioural loop at 350, 387.5 and
400 MHz, with the reference spur of the locked loop, a divider 3 % off at ss, and the divider's move to
the other end of 0 to 105 C while locked.

ELVQUAD_STARTUP_DEBUG=1 runs the 400 MHz cold start alone and fits no move, ELVQUAD_STARTUP_CASE=name
runs that case alone at the corner, and ELVQUAD_STARTUP_REFERENCES lists the cold starts' references in
MHz (350,362.5,375 for example) in place of the sign-off's. ELVQUAD_STARTUP_COLD=1 runs the cold starts
alone, with no divider case and no move fitted. ELVQUAD_PARAMETERS names a parameter file in the form of
model/first_cut.toml, or a fitted.toml of an earlier run, taken as it is in place of the fits, and
ELVQUAD_STARTUP_PROCESSES sets how many ngspice runs go side by side (2 unless set).
"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from elvquad import band as band_rule
from elvquad import divider as lock_edges
from elvquad import fits, measure, ring, spice
from model import cosim
from model import plant as model
from model import run_loop

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = int(os.environ.get("ELVQUAD_STARTUP_PROCESSES") or 2)

# 387.5 MHz took longest to lock of the five references that make startup-sweep runs (8.944 us at ss at 0 C)
REFERENCES = (350e6, 387.5e6, 400e6)

# The spur is taken over the last microsecond, and the flag must have held for half a microsecond before
# it, so a run lasts long enough for a spur after a lock at the lock-time limit
SPUR_WINDOW = 1e-6
SPUR_SETTLE = 0.5e-6
SPUR_POINTS = 64
SPUR_PERIODS = 100
LOCK_LIMIT = cosim.LOCK_TIME_LIMIT
STOP = 11.6e-6

# Divider trimmed 3 % high, the ss case of the design review
DIVIDER_OFF = 0.03

# Warming raises the divider's lower lock edge most (4.36 to 5.02 GHz from 0 to 105 C at ff with the code
# held, ilfd bench), so a move to 105 C runs at 350 MHz, where the ring sits nearest that edge, and a move
# to 0 C at 400 MHz, nearest the upper edge. It starts once the cold start has locked and leaves room for
# a second calibration.
MOVE_REFERENCES = {0.0: 400e6, 105.0: 350e6}
MOVE_START = 10e-6
MOVE_RAMP = 2e-6
MOVE_STOP = 24e-6

# The logic counts the prescaler over COUNT_WINDOW reference cycles when it picks a band
BAND_WINDOW = band_rule.reset_window()


class BenchError(RuntimeError):
    pass


def reference_list(text):
    """References in Hz from a comma-separated list in MHz, which must hold 350 and 400 MHz and lie between."""
    try:
        values = sorted({float(item) * 1e6 for item in text.split(",")})
    except ValueError:
        raise BenchError(f"references {text!r} are not a list of MHz") from None
    if not values or values[0] != 350e6 or values[-1] != 400e6 or not all(math.isfinite(value) for value in values):
        raise BenchError(f"references {text!r} do not run from 350 to 400 MHz")
    return tuple(values)


def reference_name(fref):
    """A reference as a name: 350 for 350 MHz, 362p5 for 362.5 MHz."""
    return f"{fref / 1e6:g}".replace(".", "p")


if os.environ.get("ELVQUAD_STARTUP_REFERENCES"):
    REFERENCES = reference_list(os.environ["ELVQUAD_STARTUP_REFERENCES"])
COLD_ONLY = bool(os.environ.get("ELVQUAD_STARTUP_COLD"))


@dataclass
class StartCase:
    name: str
    about: str
    plant: model.Plant
    stop: float = STOP
    checks: tuple = ("lock", "window", "no_slip", "edge", "flag_late")
    spur: bool = False
    move: bool = False
    max_step: float = 50e-12
    # bands whose frequency was measured, or None where the file gives every band
    measured: tuple = None
    # parked codes measured before and after the move, or None where the file gives every code
    parked: tuple = None
    far_parked: tuple = None
    lock_time: float = None
    spur_dbc: float = None
    lost: int = None
    locked: int = None
    simulate: bool = True
    # bands the logic tried whose frequency was not measured
    tried: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)


# Parameters

def fill_bands(freq, kvco, gain, centre, centres):
    """Every band of the model from the fitted ones, for a logic that may try any band.

    freq and kvco hold the bands with a measured line (nan elsewhere), and centres the ring's frequency
    at vctrl = centre for every band measured there. A band without a line takes the gain of the nearest
    band with one. A band not measured at all takes the frequency of a period that is linear in the code
    through the measured ones, since each code adds a fixed capacitance.
    """
    lined = [band for band in range(8) if math.isfinite(freq[band]) and math.isfinite(kvco[band])]
    if not lined or len(centres) < 2:
        raise BenchError(f"{len(lined)} bands with a line and {len(centres)} at the centre, too few to fill the rest")
    codes = sorted(centres)
    slope, offset = np.polyfit(codes, [1 / centres[band] for band in codes], 1)
    freq, kvco = list(freq), list(kvco)
    for band in range(8):
        if band in lined:
            continue
        kvco[band] = kvco[min(lined, key=lambda other: (abs(other - band), other))]
        at_centre = centres[band] if band in centres else 1 / (offset + slope * band)
        freq[band] = at_centre - kvco[band] * (gain - 1) * centre
    return freq, kvco


class RingFit:
    """The ring's band table and regulator gain as the logic sees them, from runs at this corner.

    The band search at each reference is the fits' own, and every band it tries is kept. A band that a
    cold start tries later, while vctrl is still short of VDD/2, is measured at VDD/2 on request.
    """

    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.centre = vdd / 2
        self.points = {}

    def point(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.points:
            self.points[key] = (vctrl,) + ring.ring_point(self.header, self.netlist, self.folder, band, vctrl,
                                                          f"ring_b{band}_{len(self.points)}")
        return self.points[key]

    def fit(self):
        chosen = {fref: fits.search_band(model.RATIO * model.FEEDBACK * fref,
                                         lambda band: self.point(band, self.centre)[1]) for fref in REFERENCES}
        self.lines = {band: fits.band_line([self.point(band, self.centre + sign * fits.RING_STEP_V)
                                            for sign in (-1, 0, 1)]) for band in sorted(set(chosen.values()))}
        self.freq, self.kvco, self.gain = fits.model_ring(self.lines, self.centre)
        return self

    def measure(self, bands):
        for band in bands:
            self.point(band, self.centre)

    def table(self):
        """Band frequencies and gains for the model, and the bands measured at VDD/2."""
        centres = {band: value[1] for (band, vctrl), value in self.points.items() if vctrl == round(self.centre, 6)}
        freq, kvco = fill_bands(self.freq, self.kvco, self.gain, self.centre, centres)
        return freq, kvco, sorted(centres)


def move_reference(temperature):
    """The reference of the move case for a move to temperature (0 or 105 C)."""
    if temperature not in MOVE_REFERENCES:
        raise BenchError(f"a move to {temperature} C, not to an end of 0 to 105 C")
    return MOVE_REFERENCES[temperature]


def divider_groups(found):
    """The [trim] and [temperature] groups and the fit's record from fits.startup_divider's result."""
    parked = fits.fill_parked(found["parked_hz"])
    trim_group = dict(found["edges"]) | {"parked_hz": parked, "parked_codes": sorted(found["parked_hz"])}
    record = {"coarse": {f"ref_{reference_name(fref)}": code for fref, code in found["coarse"].items()},
              "windows": {f"ref_{reference_name(f_in / model.RATIO / model.FEEDBACK)}": list(window)
                          for f_in, window in found["windows"].items()}}
    if "move" not in found:
        return trim_group, None, record
    moved = found["move"]
    temperature_group = {"temperature_c": moved["temperature"], "fref_hz": moved["fref"], "placed": moved["placed"],
                         "holds": int(moved["holds"])}
    record["move"] = dict(temperature_group)
    if "error" in moved:
        temperature_group["error"] = record["move"]["error"] = moved["error"]
    elif not moved["holds"]:
        temperature_group |= dict(moved["edges"]) | {"parked_hz": fits.fill_parked(moved["parked_hz"]),
                                                     "parked_codes": sorted(moved["parked_hz"])}
        record["move"] |= {"window": list(moved["window"]), "coarse": moved["coarse"]}
    return trim_group, temperature_group, record


def fitted_parameters(header, netlist, folder, corner, debug=False):
    """Ring, regulator, pump, detector, filter and divider fitted at this corner and condition, with the
    divider at the other end of 0 to 105 C as far as the move case needs it. The ring's and the divider's
    runs go side by side where ELVQUAD_STARTUP_PROCESSES allows two."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_parameter(header, "vdd")
    parameters = run_loop.load_parameters()
    parameters["supply"]["vdd"] = vdd
    far = lock_edges.far_temperature(header)
    searches = [(400e6, 1 / (1 + DIVIDER_OFF))] if corner == "ss" and not (debug or COLD_ONLY) else []
    move = None if debug or COLD_ONLY else (move_reference(far), far)

    rings = RingFit(header, netlist, folder, vdd)

    def blocks():
        rings.fit()
        pole = min(fits.regulator(header, netlist, folder, vdd, line, f"regulator_b{band}")[1]
                   for band, line in rings.lines.items())
        held = fits.pump(header, netlist, folder, vdd)
        return pole, held, fits.detector(header, netlist, folder, vdd)

    with ThreadPoolExecutor(min(2, PROCESSES)) as pool:
        ring_fit = pool.submit(blocks)
        divider_fit = pool.submit(fits.startup_divider, header, netlist, folder / "divider", REFERENCES, searches,
                                  move)
        pole, held, reset_delay = ring_fit.result()
        found = divider_fit.result()

    set_ring(parameters, rings)
    parameters["regulator"]["gain"] = rings.gain
    parameters["regulator"]["pole_hz"] = pole
    parameters["pump"].update({key: held[key] for key in ("current_a", "mismatch", "leakage_a")})
    parameters["detector"]["reset_delay_s"] = reset_delay
    parameters["filter"] = fits.loop_filter(netlist, header)
    parameters["trim"], moved, record = divider_groups(found)
    if moved is None:
        del parameters["temperature"]
    else:
        parameters["temperature"] = moved
    parameters["fit"] |= {"first_cut": ["regulator.dropout_v", "pump.knee_v"], "bands_lined": sorted(rings.lines),
                          "divider": record}
    return parameters, rings


def set_ring(parameters, rings):
    """The ring's table and the bands measured at VDD/2, into the parameters."""
    freq, kvco, measured = rings.table()
    parameters["ring"] = {"freq_hz": freq, "kvco_hz_per_v": kvco}
    parameters.setdefault("fit", {})["bands_measured"] = measured


def corner_parameters(header, netlist, folder, corner, debug=False):
    """The parameters for this corner, the ring's fit (None where a file was given), and a line for the log
    that says where they came from."""
    chosen = os.environ.get("ELVQUAD_PARAMETERS")
    if chosen:
        return run_loop.load_parameters(ROOT / chosen), None, f"parameters: {chosen}, as given"
    parameters, rings = fitted_parameters(header, netlist, folder / "fits", corner, debug)
    parameters = fits.write(parameters, folder / "fitted.toml", f"Startup bench's fit, corner {corner}")
    return parameters, rings, ("parameters: fitted.toml, ring bands " + ", ".join(map(str, parameters["fit"]["bands_measured"]))
                        + " measured at VDD/2, the regulator, pump, detector, filter and divider fitted at the "
                        "condition" + ("" if "temperature" not in parameters else ", and the divider again at "
                                       f"{parameters['temperature']['temperature_c']:g} C for the move"))


def plant_from(parameters, fref, **changes):
    """The logic bench's plant from a parameter file of the first cut's form, with the host's register writes
    at fref; a missing value raises.

    The divider parks by its table of parked frequencies where [trim] gives one, else by its parked ratio.
    """
    try:
        ring, regulator, pump = parameters["ring"], parameters["regulator"], parameters["pump"]
        trim, loop_filter = parameters["trim"], parameters["filter"]
        ratios = (parameters["divider"]["ratio"], parameters["feedback"]["ratio"], parameters["prescaler"]["ratio"])
        if ratios != (model.RATIO, model.FEEDBACK, model.PRESCALE):
            raise BenchError(f"divider, feedback and prescaler ratios {ratios}, the plant's are "
                             f"{(model.RATIO, model.FEEDBACK, model.PRESCALE)}")
        bands, gains = tuple(ring["freq_hz"]), tuple(ring["kvco_hz_per_v"])
        if len(bands) != 8 or len(gains) != 8:
            raise BenchError(f"{len(bands)} band frequencies and {len(gains)} gains, not 8")
        parking = {"parked": tuple(trim["parked_hz"])} if "parked_hz" in trim else {"parked_ratio": trim["parked_ratio"]}
        if len(parking.get("parked", (0,) * model.CODES)) != model.CODES:
            raise BenchError(f"a parked table of {len(parking['parked'])} codes, not {model.CODES}")
        values = dict(
            fref=fref, vdd=parameters["supply"]["vdd"], bands=bands, kvco=float(np.mean(gains)), gains=gains,
            regulator_gain=regulator["gain"], regulator_pole=regulator["pole_hz"], dropout=regulator["dropout_v"],
            reset_delay=parameters["detector"]["reset_delay_s"],
            low0=trim["low0_hz"], low_step=trim["low_step_hz"], high0=trim["high0_hz"],
            high_step=trim["high_step_hz"],
            current=pump["current_a"], mismatch=pump["mismatch"], leakage=pump["leakage_a"], knee=pump["knee_v"],
            r=loop_filter["r_ohm"], cz=loop_filter["cz_f"], cp=loop_filter["cp_f"],
            preset_r=loop_filter["preset_r_ohm"], registers=model.host_registers(fref)) | parking
    except KeyError as error:
        raise BenchError(f"the parameters lack {error}") from None
    return model.Plant(**(values | changes))


def temperature_move(parameters):
    """The move case's reference, its changes to the plant and its parked codes after the move (None where
    the table stays), from [temperature]: the divider fitted at the far end of 0 to 105 C, or the first
    cut's fractional moves of the lock edges from 0 to 105 C at 350 MHz."""
    try:
        move = parameters["temperature"]
        if "low_shift" in move:
            return 350e6, {"drift_low": move["low_shift"], "drift_high": move["high_shift"]}, None
        changes = {"far_edges": tuple(move[name] for name in ("low0_hz", "low_step_hz", "high0_hz", "high_step_hz"))}
        parked = None
        if "parked_hz" in move:
            changes["far_parked"] = tuple(move["parked_hz"])
            parked = tuple(move["parked_codes"])
        return move["fref_hz"], changes, parked
    except KeyError as error:
        raise BenchError(f"the parameters lack {error}") from None


def has_spur(plant):
    """Whether the model's pump can leave a ripple in lock: without mismatch or leakage it has none."""
    return plant.mismatch != 0 or plant.leakage != 0


def cases(parameters, corner, debug=False):
    measured = parameters.get("fit", {}).get("bands_measured")
    parked = parameters["trim"].get("parked_codes") if "trim" in parameters else None
    chosen = []
    for fref in REFERENCES:
        plant = plant_from(parameters, fref)
        chosen.append(StartCase(f"cold_{reference_name(fref)}", f"cold start at {fref / 1e6:g} MHz", plant,
                                spur=has_spur(plant)))
    if debug:
        chosen = [case for case in chosen if case.plant.fref == max(REFERENCES)]
    elif not COLD_ONLY:
        # A trim that lands 3 % high puts the switched divider 3 % high as well
        if corner == "ss":
            base = plant_from(parameters, 400e6)
            slower = ({"parked": tuple(value / (1 + DIVIDER_OFF) for value in base.parked)} if base.parked
                      else {"parked_ratio": base.parked_ratio / (1 + DIVIDER_OFF)})
            chosen.append(StartCase("divider_3", "divider 3 % high after coarse trim, cold start at 400 MHz",
                                    replace(base, **slower), checks=("lock", "window", "flag_late", "edge")))
        move = parameters.get("temperature")
        if not isinstance(move, dict):
            raise BenchError("the parameters lack [temperature]")
        far, unfitted, holds = move.get("temperature_c"), move.get("error"), move.get("holds")
        fref, changes, far_parked = (move["fref_hz"], {}, None) if unfitted or holds else temperature_move(parameters)
        about = (f"divider moved to {far:g} C while locked" if far is not None
                 else "divider's lock edges moved as from 0 to 105 C while locked") + f", {fref / 1e6:.0f} MHz"
        case = StartCase("move", about,
                         plant_from(parameters, fref, drift_start=MOVE_START, drift_ramp=MOVE_RAMP, **changes),
                         stop=MOVE_STOP, checks=("lock", "edge", "flag_late"), move=True, far_parked=far_parked)
        if unfitted:
            case.failures.append(f"not run: the divider has no window at {far:g} C ({unfitted})")
        elif holds:
            # The loop then keeps its lock, and the plant's run would be the cold start's with nothing moving
            case.simulate = False
            case.notes.append(f"not run: the placed code {move['placed']} still locks at "
                              f"{model.RATIO * model.FEEDBACK * fref / 1e9:.1f} GHz at {far:g} C (lock test on the divider)")
        chosen.append(case)

    for case in chosen:
        case.measured = None if measured is None else tuple(measured)
        case.parked = None if parked is None else tuple(parked)

    named = os.environ.get("ELVQUAD_STARTUP_CASE")
    if named:
        chosen = [case for case in chosen if case.name == named]
        if not chosen:
            raise BenchError(f"no case named {named} at {corner or 'this corner'}")
    return chosen


# Measurements

def flag_rise(events, release):
    """Time from release to the last rise of the lock flag, which must still be high at the last event."""
    if not events:
        raise measure.MeasureError("no events")
    if events[-1].get("lock") != 1:
        raise measure.MeasureError("the lock flag is low at the end")
    rise, previous = None, 0
    for event in events:
        if event.get("lock") == 1 and previous != 1:
            rise = event["time"]
        previous = event.get("lock")
    if rise < release:
        raise measure.MeasureError(f"the lock flag rose at {rise * 1e6:.3f} us, before reset was released")
    return rise - release


def reference_spur(time, vreg, fref, kvco, stop, window=SPUR_WINDOW):
    """Reference spur at the ring in dBc, from vreg's component at fref over whole periods ending at stop.

    A linear fit is taken off first, so that a loop still creeping does not leak into the fref bin. The ring
    is frequency-modulated by kvco times that component, and each first sideband is half the index.
    """
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    periods = int(math.floor(window * fref + 1e-9))
    if periods < SPUR_PERIODS:
        raise measure.MeasureError(f"{periods} reference periods, fewer than {SPUR_PERIODS}")
    begin = stop - periods / fref
    if time.size < 2 or not np.all(np.isfinite(vreg)) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("vreg is not a finite trace in time order")

    # ngspice writes some breakpoints twice; keep the later value
    last = np.append(np.diff(time) > 0, True)
    time, vreg = time[last], vreg[last]
    if time[0] > begin or time[-1] < stop - 1e-15:
        raise measure.MeasureError(f"vreg covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, not "
                                   f"{begin * 1e6:.3f} to {stop * 1e6:.3f} us")
    grid = begin + (np.arange(periods * SPUR_POINTS) + 0.5) / (SPUR_POINTS * fref)
    values = np.interp(grid, time, vreg)
    values = values - np.polyval(np.polyfit(grid - begin, values, 1), grid - begin)
    amplitude = 2 * abs(np.mean(values * np.exp(-2j * np.pi * fref * (grid - begin))))
    if amplitude <= 0:
        raise measure.MeasureError("vreg has no component at fref")
    return 20 * math.log10(kvco * amplitude / fref / 2)


def accepted_bands(plant):
    """Bands the logic may end on: the rule's band, and where that is the nearer of the two that bracket 16 f_ref
    at the preset, the other one as well if their distances differ by less than one prescaler count over the
    band window. An end band beyond the bracket is the only one, and none within reach gives ()."""
    try:
        choice = plant.band_choice()
    except band_rule.CalibrationFailure:
        return ()
    if choice.edge or choice.band == band_rule.SLOWEST:
        return (choice.band,)
    target = model.RATIO * model.FEEDBACK * plant.fref
    preset = [plant.preset_frequency(band) for band in range(8)]
    fast = max([band for band in range(7) if preset[band] >= target], default=0)
    distances = {band: abs(preset[band] - target) for band in (fast, fast + 1)}
    count = model.PRESCALE * plant.fref / BAND_WINDOW
    near = tuple(band for band in distances if distances[band] - min(distances.values()) < count)
    return near if choice.band in near else (choice.band,)


def unmeasured_bands(events, measured):
    """Bands that the logic set at some event but whose frequency the fit did not measure."""
    if measured is None:
        return []
    return sorted({event["band"] for event in events if event.get("band") is not None} - set(measured))


def unmeasured_codes(events, case):
    """Codes that the logic parked the divider at in its coarse trim but whose parked frequency was not measured.

    Before the move the plant parks by the near table, after the ramp by the far one where there is one,
    and while it ramps by both.
    """
    if case.parked is None:
        return []
    near, far = set(case.parked), set(case.far_parked if case.far_parked is not None else case.parked)
    start, end = case.plant.drift_start, case.plant.drift_start + case.plant.drift_ramp
    missing = set()
    for event in events:
        if cosim.state_of(event) not in ("coarse", "coarse_zero") or event.get("inj_en") != 0:
            continue
        code, time = event.get("trim"), event["time"]
        if code is None:
            continue
        known = near if time < start else (near & far if time < end else far)
        if code not in known:
            missing.add(code)
    return sorted(missing)


def worst(values):
    """Name and value of the largest figure in a dict; an empty dict raises."""
    if not values:
        raise measure.MeasureError("no figures to choose from")
    name = max(values, key=values.get)
    return name, values[name]


def read_raw(path):
    """Time and vreg from the raw wrdata file."""
    data = spice.read_wrdata(path, ["vreg"])
    return data["time"], data["vreg"]


def judge(case, events, waves, vreg=None):
    """The case's misses, lock time and spur from its event log and sampled waves; vreg() gives (time, vreg)
    for a case with a spur. A lock too late for the spur's window before the run's end drops the spur alone."""
    case.failures = cosim.check_loop(cosim.Case(case.name, case.about, case.plant, case.stop, case.checks), events,
                                     waves, case.stop)
    band, allowed = events[-1].get("band"), accepted_bands(case.plant)
    if allowed and band not in allowed:
        case.failures.append(f"band {band}, expected {' or '.join(map(str, allowed))}")
    case.tried = unmeasured_bands(events, case.measured)
    if case.tried:
        case.failures.append(f"the logic tried bands {case.tried}, whose frequencies were not measured")
    parked = unmeasured_codes(events, case)
    if parked:
        case.failures.append(f"the logic parked the divider at codes {parked}, whose frequencies were not measured")

    # The move case's cold start ends where the divider starts to move
    started = [event for event in events if event["time"] <= MOVE_START] if case.move else events
    try:
        case.lock_time = flag_rise(started, case.plant.reset_end)
    except measure.MeasureError as error:
        case.failures.append(f"no lock time{' before the move' if case.move else ''}: {error}")
        return case
    if case.move:
        case.lost = events[-1].get("lost")
        case.locked = int(events[-1].get("lock") == 1 and events[-1].get("cal_fail") == 0)
    if case.spur:
        settled = case.plant.reset_end + case.lock_time + SPUR_SETTLE
        if settled > case.stop - SPUR_WINDOW:
            case.notes.append(f"locked at {case.lock_time * 1e6:.2f} us, too late for the spur window")
            return case
        if band is None:
            raise BenchError(f"{case.name}: the band is unknown at the end")
        case.spur_dbc = reference_spur(*vreg(), case.plant.fref, case.plant.gain(band), case.stop)
    return case


def summary(done):
    """The bench's closing lines. lock_time_us stands only where no case missed, and spur_dbc only where
    every case with a spur gave one and missed nothing."""
    lines = []
    for case in sorted(done, key=lambda case: case.name):
        verdict = "miss" if case.failures else "pass"
        lines.append(f"{verdict} {case.name}: {case.about}"
                     + "".join(f"\n    {text}" for text in case.failures + case.notes))

    times = {case.name: case.lock_time for case in done if case.lock_time is not None}
    spurs = {case.name: case.spur_dbc for case in done if case.spur_dbc is not None}
    lines += [f"lock_time_{name}_us = {value * 1e6:.3f}" for name, value in sorted(times.items())]
    lines += [f"spur_{name}_dbc = {value:.2f}" for name, value in sorted(spurs.items())]
    for case in done:
        if case.move and case.lost is not None:
            lines += [f"move_lost = {case.lost}", f"move_locked = {case.locked}"]
    missed = sorted(case.name for case in done if case.failures)
    lines.append(f"case_misses = {len(missed)}")

    # Every case is a cold start, so each one's flag counts for the lock time
    if missed:
        lines.append(f"no lock time: {', '.join(missed)} missed")
    else:
        lines.append(f"lock_time_us = {worst(times)[1] * 1e6:.3f}")
    spurred = [case for case in done if case.spur]
    short = sorted(case.name for case in spurred if case.spur_dbc is None or case.failures)
    if short:
        lines.append(f"no spur: {', '.join(short)} gave none or missed")
    elif spurred:
        lines.append(f"spur_dbc = {worst({case.name: case.spur_dbc for case in spurred})[1]:.2f}")
    return lines


def divider_lines(parameters):
    """The fitted divider as figures for the log: parked codes, coarse codes, windows and edges."""
    record = parameters.get("fit", {}).get("divider")
    if not record:
        return []
    trim = parameters["trim"]
    lines = [f"divider_{name} = {trim[key] / 1e9:.4f}" for name, key in
             (("low0_ghz", "low0_hz"), ("low_step_ghz", "low_step_hz"), ("high0_ghz", "high0_hz"),
              ("high_step_ghz", "high_step_hz"))]
    lines.append("divider parked codes " + ", ".join(
        f"{code} {trim['parked_hz'][code] / 1e9:.4f}" for code in trim["parked_codes"]) + " GHz")
    for reference, code in record["coarse"].items():
        lines.append(f"divider_coarse_{reference} = {code}")
    for reference, (low, high) in record["windows"].items():
        lines += [f"divider_window_low_{reference} = {low}", f"divider_window_high_{reference} = {high}"]
    move = record.get("move")
    if move:
        lines += [f"move_temperature_c = {move['temperature_c']:g}", f"move_placed = {move['placed']}",
                  f"move_holds = {move['holds']}"]
    if move and "error" in move:
        lines.append(f"move: no window at {move['temperature_c']:g} C, {move['error']}")
    elif move and "window" in move:
        lines += [f"move_window_low = {move['window'][0]}", f"move_window_high = {move['window'][1]}",
                  f"move_coarse = {move['coarse']}"]
    return lines


# Runs

def run_case(case, folder, osdi, vvp):
    if case.failures or not case.simulate:
        return case
    name = case.name
    raw = f"{name}_raw.txt"
    deck = model.deck(case.plant, osdi, vvp, case.stop, case.max_step, output=f"{name}.txt",
                      raw=("vreg",) if case.spur else (), raw_output=raw)
    events, waves = cosim.simulate(deck, name, folder, case.stop, (raw,))
    return judge(case, events, waves, lambda: read_raw(Path(folder, raw)))


def main():
    header, netlist, folder = spice.bench_context()
    folder = folder.resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    debug = bool(os.environ.get("ELVQUAD_STARTUP_DEBUG"))
    parameters, rings, source = corner_parameters(header, netlist, folder, corner, debug)
    fit_cpu = spice.cpu_minutes()
    print(source)
    print("\n".join(divider_lines(parameters)))
    chosen = cases(parameters, corner, debug)
    if not any(case.spur for case in chosen):
        print("the pump has neither mismatch nor leakage in these parameters, so the model leaves no reference "
              "spur and spur_dbc is not given")

    cosim.build(folder)
    osdi, vvp = folder / "elvquad.osdi", folder / "ctrl.vvp"
    chosen.sort(key=lambda case: -case.stop)
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = list(pool.map(lambda case: run_case(case, folder, osdi, vvp), chosen))

    # A cold start may try a band that the search at VDD/2 did not, while vctrl is still low. Such a band
    # is measured and its case run once more on the new table.
    tried = sorted({band for case in done for band in case.tried})
    if tried and rings is not None:
        fit_start = spice.cpu_minutes()
        rings.measure(tried)
        set_ring(parameters, rings)
        fits.write(parameters, folder / "fitted.toml", f"Startup bench's fit, corner {corner}, with bands {tried}")
        fit_cpu += spice.cpu_minutes() - fit_start
        print(f"bands {', '.join(map(str, tried))} measured after the cold starts tried them, and their cases run again")
        again = [case for case in done if case.tried]
        for case in again:
            case.plant = replace(case.plant, bands=tuple(parameters["ring"]["freq_hz"]),
                                 gains=tuple(parameters["ring"]["kvco_hz_per_v"]))
            case.measured = tuple(parameters["fit"]["bands_measured"])
            case.failures, case.notes, case.tried = [], [], []
            case.lock_time = case.spur_dbc = case.lost = case.locked = None
        with ThreadPoolExecutor(PROCESSES) as pool:
            list(pool.map(lambda case: run_case(case, folder, osdi, vvp), again))

    print("\n".join(summary(done)))
    print(f"fit_cpu_min = {fit_cpu:.2f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    if debug:
        print("debug run: the 400 MHz cold start alone, no move fitted", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cosim.BenchError, fits.FitError, spice.SimulationError, measure.MeasureError,
            band_rule.CalibrationFailure, band_rule.BandError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
