"""startup bench: elvquad_ctrl through d_cosim from a cold start on the behavioural loop at 350 and 400 MHz,
with the reference spur of the locked loop, a divider 3 % off at ss, and the divider's 0 to 105 C move
while locked.

ELVQUAD_STARTUP_DEBUG=1 runs the 400 MHz cold start alone, and ELVQUAD_STARTUP_CASE=name that case alone at the
corner. ELVQUAD_STARTUP_DIVIDER=1 fits the divider's trim as well, which costs about 8 CPU-minutes a corner
(make startup-divider). ELVQUAD_PARAMETERS names a parameter file in the form of model/first_cut.toml, taken as it is in place of
the fits, and ELVQUAD_STARTUP_PROCESSES sets how many ngspice runs go side by side (2 unless set).
"""

import math
import os
import re
import sys
import tomllib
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

REFERENCES = (350e6, 400e6)
STOP = 10.5e-6

# The spur is taken over the last microsecond, and the flag must have held for half a microsecond before it
SPUR_WINDOW = 1e-6
SPUR_SETTLE = 0.5e-6
SPUR_POINTS = 64
SPUR_PERIODS = 100

# The logic counts the prescaler over COUNT_WINDOW reference cycles when it picks a band
BAND_WINDOW = band_rule.reset_window()

# Divider trimmed 3 % high, the ss case of the design review
DIVIDER_OFF = 0.03

# The temperature move raises the lower lock edge most, so it runs at 350 MHz, where the ring sits nearest
# that edge. It starts once the cold start has locked and leaves room for a second calibration.
MOVE_REFERENCE = 350e6
MOVE_START = 10e-6
MOVE_RAMP = 2e-6
MOVE_STOP = 24e-6


LOG_ERROR = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small")


class BenchError(RuntimeError):
    pass


@dataclass
class StartCase:
    name: str
    about: str
    plant: model.Plant
    stop: float = STOP
    checks: tuple = ("lock", "window", "no_slip", "edge")
    spur: bool = False
    move: bool = False
    max_step: float = 50e-12
    # bands whose frequency was measured, or None where the file gives every band
    measured: tuple = None
    lock_time: float = None
    spur_dbc: float = None
    lost: int = None
    locked: int = None
    failures: list = field(default_factory=list)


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


def divider_trim(found, f_in):
    """The [trim] group from the divider's fit at f_in: its window of codes, placed code and lock edges there.

    Each lock edge is taken as linear in the code. The upper edge crosses f_in half a code below the window's
    low end, and the lower edge half a code above its high end.
    """
    low, high = found["window"]
    code, lock_min, lock_max = found["trim_code"], found["lock_min_hz"], found["lock_max_hz"]
    if not low <= code <= high or not lock_min < f_in < lock_max:
        raise BenchError(f"divider fit: code {code} in window {low} to {high}, edges {lock_min} and {lock_max}")
    high_step = (lock_max - f_in) / (code - low + 0.5)
    low_step = (f_in - lock_min) / (high + 0.5 - code)
    return {"low0_hz": lock_min - low_step * code, "low_step_hz": low_step,
            "high0_hz": lock_max - high_step * code, "high_step_hz": high_step,
            "parked_ratio": found["parked_hz"] / (0.5 * (lock_min + lock_max) / model.RATIO)}


def fitted_ring(header, netlist, folder, vdd):
    """The ring's band table and regulator gain as the logic sees them, and the bands measured at the centre.

    The band search at each reference is the fits' own, and every band it tries is kept.
    """
    centre = vdd / 2
    points = {}

    def point(band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in points:
            points[key] = (vctrl,) + ring.ring_point(header, netlist, folder, band, vctrl, f"ring_b{band}_{len(points)}")
        return points[key]

    chosen = {fref: fits.search_band(model.RATIO * model.FEEDBACK * fref, lambda band: point(band, centre)[1])
              for fref in REFERENCES}
    lines = {band: fits.band_line([point(band, centre + sign * fits.RING_STEP_V) for sign in (-1, 0, 1)])
             for band in sorted(set(chosen.values()))}
    freq, kvco, gain = fits.model_ring(lines, centre)
    centres = {band: value[1] for (band, vctrl), value in points.items() if vctrl == round(centre, 6)}
    freq, kvco = fill_bands(freq, kvco, gain, centre, centres)
    return freq, kvco, gain, lines, sorted(centres)


def fitted_parameters(header, netlist, folder):
    """Ring, regulator, pump, detector and filter fitted at this corner. The divider's trim and its
    temperature move stay at their first cut."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.header_parameter(header, "vdd")
    parameters = run_loop.load_parameters()
    parameters["supply"]["vdd"] = vdd

    freq, kvco, gain, lines, measured = fitted_ring(header, netlist, folder, vdd)
    parameters["ring"] = {"freq_hz": freq, "kvco_hz_per_v": kvco}
    parameters["regulator"]["gain"] = gain
    parameters["regulator"]["pole_hz"] = min(fits.regulator(header, netlist, folder, vdd, line, f"regulator_b{band}")[1]
                                            for band, line in lines.items())
    held = fits.pump(header, netlist, folder, vdd)
    parameters["pump"].update({key: held[key] for key in ("current_a", "mismatch", "leakage_a")})
    parameters["detector"]["reset_delay_s"] = fits.detector(header, netlist, folder, vdd)
    parameters["filter"] = fits.loop_filter(netlist, header)
    parameters["fit"] = {"first_cut": ["regulator.dropout_v", "divider", "pump.knee_v", "trim", "temperature"],
                         "bands_measured": measured, "bands_lined": sorted(lines)}

    if os.environ.get("ELVQUAD_STARTUP_DIVIDER"):
        found = fits.divider(header, netlist, folder / "divider")
        parameters["trim"] = divider_trim(found, lock_edges.F_IN)
        parameters["fit"]["first_cut"].remove("trim")
        parameters["fit"]["divider"] = found
    return parameters


def corner_parameters(header, netlist, folder):
    """The parameters for this corner and a line for the log that says where they came from."""
    chosen = os.environ.get("ELVQUAD_PARAMETERS")
    if chosen:
        return run_loop.load_parameters(ROOT / chosen), f"parameters: {chosen}, as given"
    parameters = fits.write(fitted_parameters(header, netlist, folder / "fits"), folder / "fitted.toml",
                            f"Startup bench's fit, corner {os.environ.get('SIGNOFF_CORNER', '')}")
    unfitted = [group for group in ("trim", "temperature") if group in parameters["fit"]["first_cut"]]
    return parameters, ("parameters: fitted.toml, ring bands " + ", ".join(map(str, parameters["fit"]["bands_measured"]))
                        + " measured at VDD/2, the regulator, pump, detector" + ("" if "trim" in unfitted else ", divider's trim")
                        + " and filter fitted at the corner; "
                        + " and ".join(f"[{group}]" for group in unfitted) + " from model/first_cut.toml, not fitted")


def plant_from(parameters, fref, **changes):
    """The logic bench's plant from a parameter file of the first cut's form; a missing value raises."""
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
        values = dict(
            fref=fref, vdd=parameters["supply"]["vdd"], bands=bands, kvco=float(np.mean(gains)), gains=gains,
            regulator_gain=regulator["gain"], regulator_pole=regulator["pole_hz"], dropout=regulator["dropout_v"],
            reset_delay=parameters["detector"]["reset_delay_s"],
            low0=trim["low0_hz"], low_step=trim["low_step_hz"], high0=trim["high0_hz"],
            high_step=trim["high_step_hz"], parked_ratio=trim["parked_ratio"],
            current=pump["current_a"], mismatch=pump["mismatch"], leakage=pump["leakage_a"], knee=pump["knee_v"],
            r=loop_filter["r_ohm"], cz=loop_filter["cz_f"], cp=loop_filter["cp_f"])
    except KeyError as error:
        raise BenchError(f"the parameters lack {error}") from None
    return model.Plant(**(values | changes))


def temperature_move(parameters):
    try:
        move = parameters["temperature"]
        return move["low_shift"], move["high_shift"]
    except KeyError as error:
        raise BenchError(f"the parameters lack {error}") from None


def has_spur(plant):
    """Whether the model's pump can leave a ripple in lock: without mismatch or leakage it has none."""
    return plant.mismatch != 0 or plant.leakage != 0


def cases(parameters, corner):
    moved_low, moved_high = temperature_move(parameters)
    measured = parameters.get("fit", {}).get("bands_measured")
    chosen = []
    for fref in REFERENCES:
        plant = plant_from(parameters, fref)
        chosen.append(StartCase(f"cold_{fref / 1e6:.0f}", f"cold start at {fref / 1e6:.0f} MHz", plant,
                                spur=has_spur(plant)))
    if os.environ.get("ELVQUAD_STARTUP_DEBUG"):
        return chosen[1:]

    # A trim that lands 3 % high puts the switched divider 3 % high as well
    if corner == "ss":
        base = plant_from(parameters, 400e6)
        chosen.append(StartCase("divider_3", "divider 3 % high after coarse trim, cold start at 400 MHz",
                                replace(base, parked_ratio=base.parked_ratio / (1 + DIVIDER_OFF)),
                                checks=("lock", "window", "flag_late", "edge")))
    chosen.append(StartCase("move_0_105", "divider's lock edges moved as from 0 to 105 C while locked, 350 MHz",
                            plant_from(parameters, MOVE_REFERENCE, drift_low=moved_low, drift_high=moved_high,
                                       drift_start=MOVE_START, drift_ramp=MOVE_RAMP),
                            stop=MOVE_STOP, checks=("lock", "edge"), move=True))

    for case in chosen:
        case.measured = None if measured is None else tuple(measured)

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


# Runs

def run_case(case, folder, osdi, vvp):
    name = case.name
    raw = f"{name}_raw.txt"
    deck = model.deck(case.plant, osdi, vvp, case.stop, case.max_step, output=f"{name}.txt",
                      raw=("vreg",) if case.spur else (), raw_output=raw)
    Path(folder, f"{name}.sp").write_text(deck)
    for output in (f"{name}.txt", raw):
        Path(folder, output).unlink(missing_ok=True)
    log = cosim.run(["ngspice", "-b", f"{name}.sp"], folder, name)
    errors = [line for line in log.splitlines() if LOG_ERROR.search(line)]
    if errors or not Path(folder, f"{name}.txt").is_file():
        raise BenchError(f"{name}: {errors[:2] or 'no waves'}")
    events = cosim.parse_events(log)
    waves = cosim.read_waves(Path(folder, f"{name}.txt"))
    if waves["time"][-1] < 0.99 * case.stop:
        raise BenchError(f"{name}: the run stopped at {waves['time'][-1] * 1e6:.3f} us")

    case.failures = cosim.check_loop(cosim.Case(name, case.about, case.plant, case.stop, case.checks), events, waves,
                                     case.stop)
    band, allowed = events[-1].get("band"), accepted_bands(case.plant)
    if allowed and band not in allowed:
        case.failures.append(f"band {band}, expected {' or '.join(map(str, allowed))}")
    guessed = unmeasured_bands(events, case.measured)
    if guessed:
        case.failures.append(f"the logic tried bands {guessed}, whose frequencies were not measured")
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
            case.failures.append(f"locked at {case.lock_time * 1e6:.2f} us, too late for the spur window")
            return case
        time, vreg = read_raw(Path(folder, raw))
        band = events[-1].get("band")
        if band is None:
            raise BenchError(f"{name}: the band is unknown at the end")
        case.spur_dbc = reference_spur(time, vreg, case.plant.fref, case.plant.gain(band), case.stop)
    return case


def main():
    header, netlist, folder = spice.bench_context()
    folder = folder.resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    parameters, source = corner_parameters(header, netlist, folder)
    fit_cpu = spice.cpu_minutes()
    print(source)
    chosen = cases(parameters, corner)
    if not any(case.spur for case in chosen):
        print("the pump has neither mismatch nor leakage in these parameters, so the model leaves no reference "
              "spur and spur_dbc is not given")

    cosim.build(folder)
    osdi, vvp = folder / "elvquad.osdi", folder / "ctrl.vvp"
    chosen.sort(key=lambda case: -case.stop)
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = list(pool.map(lambda case: run_case(case, folder, osdi, vvp), chosen))

    for case in sorted(done, key=lambda case: case.name):
        verdict = "miss" if case.failures else "pass"
        print(f"{verdict} {case.name}: {case.about}" + "".join(f"\n    {text}" for text in case.failures))

    # Every case is a cold start, so each one's flag counts for the lock time
    times = {case.name: case.lock_time for case in done if case.lock_time is not None}
    spurs = {case.name: case.spur_dbc for case in done if case.spur_dbc is not None}
    for name, value in sorted(times.items()):
        print(f"lock_time_{name}_us = {value * 1e6:.3f}")
    for name, value in sorted(spurs.items()):
        print(f"spur_{name}_dbc = {value:.2f}")
    for case in done:
        if case.move and case.lost is not None:
            print(f"move_lost = {case.lost}")
            print(f"move_locked = {case.locked}")
    print(f"case_misses = {sum(1 for case in done if case.failures)}")
    print(f"fit_cpu_min = {fit_cpu:.2f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")

    unlocked = [case.name for case in done if case.lock_time is None]
    unmeasured = [case.name for case in done if case.spur and case.spur_dbc is None]
    if unlocked or unmeasured:
        raise BenchError(f"no lock time from {unlocked or 'none'}, no spur from {unmeasured or 'none'}")
    print(f"lock_time_us = {worst(times)[1] * 1e6:.3f}")
    if spurs:
        print(f"spur_dbc = {worst(spurs)[1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cosim.BenchError, fits.FitError, spice.SimulationError, measure.MeasureError,
            band_rule.CalibrationFailure, band_rule.BandError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
