"""The control logic through d_cosim around the behavioural loop: building its images, reading its event
log and judging one loop case."""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from elvquad import band as band_rule
from elvquad import spice, trim
from model import plant as model

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("elvquad_ctrl.sv", "elvquad_gray_counter.sv", "elvquad_slip_test.sv")]
BENCH = ROOT / "rtl" / "bench"
VERILOG_A = ROOT / "model" / "elvquad.va"
IVERILOG = "iverilog"
VVP = "vvp"

# Sequencer states, in the order of elvquad_ctrl's state_t
STATES = ["coarse", "coarse_zero", "band", "band_zero", "anchor", "acquire", "settle", "fine_low", "fine_high",
          "place", "lock", "locked", "hold", "fail", "edge"]
CAUSE_BAND = band_rule.CAUSE_BAND
CAUSE_ACQUIRE = 2

LOCK_TIME_LIMIT = 10e-6
# The slip is judged on its median over this span before the pump's last re-enable and before the end
HELD_SPAN = 20e-9
HELD_SAMPLES = 9
# In HOLD the preset pulls Cz through Rz and its own 1 kOhm, a time constant of 0.4 us, so vctrl is
# judged from six time constants after the entry on
HOLD_SETTLE = 2.5e-6
HOLD_VCTRL = 2e-3
HOLD_OUTPUTS = {"preset": 1, "preset_high": 0, "preset_low": 0, "preset_half": 0, "cp_en": 0, "pre_en": 0, "lock": 0,
                "lost": 1}
HOLD_KEPT = ("band", "trim", "inj_en")
RESET_OUTPUTS = {"band": 4, "trim": 16, "preset": 1, "preset_high": 0, "preset_low": 0, "preset_half": 0, "cp_en": 0,
                 "inj_en": 0, "lock": 0, "cal_fail": 0}
# With the reference stopped in lock, the flag, pump and LOST must move within this many reference periods
# of its last rising edge. The watchdog acts on fb's ninth rising edge after it (half a cycle to the
# falling edge that its count follows, two synchroniser flops and six idle cycles), and fb slows by up
# to a tenth meanwhile because dn holds the pump on.
REFERENCE_FALL_PERIODS = (7.0, 11.0)
AWAY_OUTPUTS = {"cp_en": 0, "lock": 0, "lost": 1}
# vctrl may move this much while the reference is away, which the detector's dn pulse gives before the
# pump turns off; a pump left on moves it about 0.11 V/us
AWAY_VCTRL = 10e-3


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    about: str
    plant: model.Plant = None
    stop: float = 10e-6
    checks: tuple = ()
    # slip-test cases: pre over fb frequency, pre's phase ahead of fb in cycles, expected outcome
    pre_ratio: float = 1.0
    pre_phase: float = 0.0
    expect_locked: bool = None
    expect_behind: bool = None
    expect_flicker: bool = False
    # slip-test cases: times of each ring tap's changes after reset, and whether it must read as wandering
    ring_toggles: tuple = ()
    ring90_toggles: tuple = ()
    expect_wander: bool = False
    registers: bool = False
    failures: list = field(default_factory=list)
    # measured figures printed under the verdict
    notes: list = field(default_factory=list)



def run(command, folder, name, check=True):
    """Run a command in folder with its output in NAME.log and NAME.err; a non-zero exit raises."""
    environment = spice.environment(folder)
    done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    Path(folder, f"{name}.log").write_text(done.stdout)
    Path(folder, f"{name}.err").write_text(done.stderr)
    if check and done.returncode:
        raise BenchError(f"{name}: {command[0]} exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def build(folder):
    """The OSDI model and the three Icarus images; any error raises."""
    # d_cosim runs the images in its own libvvp, which comes with Icarus 12 or later
    version = re.search(r"version (\d+)", run([IVERILOG, "-V"], folder, "iverilog_version", check=False))
    if not version or int(version[1]) < 12:
        raise BenchError(f"{IVERILOG} on the path is not Icarus 12 or later")
    run(["openvaf", str(VERILOG_A), "-o", "elvquad.osdi"], folder, "openvaf")
    sources = [str(path) for path in RTL]
    for image, top in (("ctrl", "elvquad_ctrl_cosim"), ("slip", "elvquad_slip_cosim"), ("reset", "elvquad_ctrl_reset_test"),
                       ("registers", "elvquad_ctrl_register_test")):
        run([IVERILOG, "-g2012", "-s", top, "-o", f"{image}.vvp", *sources, str(BENCH / f"{top}.sv")], folder,
            f"iverilog_{image}")


# Logs and waves

EVENT = re.compile(r"^event (\d+) (.*)$")
LOG_ERROR = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small")


def parse_events(text):
    """Event lines of the cosim log as dicts of integers (None for x), times in seconds."""
    events = []
    for line in text.splitlines():
        found = EVENT.match(line.strip())
        if found:
            events.append(event_of(found))
    if not events:
        raise BenchError("no events in the cosim log")
    return events


def read_waves(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 6 or table.shape[0] < 100:
        raise BenchError(f"{path}: {table.shape} is not three sampled vectors")
    return {"time": table[:, 0], "vctrl": table[:, 1], "slip": table[:, 3], "lock": table[:, 5]}


def held_value(waves, name, start, stop):
    """Median of name's samples from start to stop.

    ngspice writes a breakpoint's time twice, and where a source steps often (the taps' jitter) the
    linearized slip then carries a spike of up to a ring cycle at some samples, so one sample is never
    taken alone. Fewer than HELD_SAMPLES samples raise.
    """
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(inside) < HELD_SAMPLES:
        raise BenchError(f"{np.count_nonzero(inside)} samples of {name} from {start * 1e6:.3f} to "
                         f"{stop * 1e6:.3f} us, fewer than {HELD_SAMPLES}")
    return float(np.median(waves[name][inside]))


def simulate(deck, name, folder, stop, outputs=()):
    """Run one loop deck in folder and return its events and sampled waves; an error in the log, missing
    waves or a run that stopped early raise. outputs are further files the deck writes, removed first."""
    Path(folder, f"{name}.sp").write_text(deck)
    for output in (f"{name}.txt", *outputs):
        Path(folder, output).unlink(missing_ok=True)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, name)
    errors = [line for line in log.splitlines() if LOG_ERROR.search(line)]
    if errors or not Path(folder, f"{name}.txt").is_file():
        raise BenchError(f"{name}: {errors[:2] or 'no waves'}")
    events = parse_events(log)
    waves = read_waves(Path(folder, f"{name}.txt"))
    if waves["time"][-1] < 0.99 * stop:
        raise BenchError(f"{name}: the run stopped at {waves['time'][-1] * 1e6:.3f} us")
    return events, waves


WRITE = re.compile(r"^write \d+ address=")


def simulate_until(deck, name, folder, stop, decide):
    """simulate's run of one loop deck, ended as soon as decide(events, writes) returns a failure.

    ngspice's output is read as it comes, and decide sees the events so far and the count of register
    writes logged. Returns the events, the waves and None after a whole run, or the events, None and
    the failure after one that was ended. An error in the log or a non-zero exit of a run that was not
    ended raises, as in simulate.
    """
    Path(folder, f"{name}.sp").write_text(deck)
    Path(folder, f"{name}.txt").unlink(missing_ok=True)
    events, writes, failure = [], 0, None
    with open(Path(folder, f"{name}.log"), "w") as log, open(Path(folder, f"{name}.err"), "w") as errors:
        # stdbuf line-buffers the output, which Icarus's events share, so each event arrives as it is logged
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, env=spice.environment(folder),
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=errors, text=True)
        try:
            for line in process.stdout:
                log.write(line)
                text = line.strip()
                if WRITE.match(text):
                    writes += 1
                found = EVENT.match(text)
                if not found:
                    continue
                events.append(event_of(found))
                failure = decide(events, writes)
                if failure:
                    process.kill()
                    break
        except BaseException:
            process.kill()
            raise
        finally:
            process.stdout.close()
            process.wait()
    text = Path(folder, f"{name}.log").read_text()
    problems = [line for line in text.splitlines() if LOG_ERROR.search(line)]
    if problems or (not failure and process.returncode):
        raise BenchError(f"{name}: {problems[:2] or f'ngspice exited {process.returncode}'}")
    if failure:
        return events, None, failure
    if not Path(folder, f"{name}.txt").is_file():
        raise BenchError(f"{name}: no waves")
    events = parse_events(text)
    waves = read_waves(Path(folder, f"{name}.txt"))
    if waves["time"][-1] < 0.99 * stop:
        raise BenchError(f"{name}: the run stopped at {waves['time'][-1] * 1e6:.3f} us")
    return events, waves, None


def event_of(found):
    """One event line's match as a dict of integers (None for x), its time in seconds."""
    entry = {"time": int(found[1]) * 1e-12}
    for key, value in re.findall(r"(\w+)=(\S+)", found[2]):
        entry[key] = int(value) if value.isdigit() else None
    return entry


def register_writes(plant):
    """Writes the cosim wrapper makes after reset: one a register of addresses 1 to 8, then CTRL."""
    addresses = {address for address, _ in plant.registers}
    return len(addresses - {0}) + (1 if addresses else 0)


def decided_failure(case, events, writes):
    """A failure of a loop case that no later event can undo, or None.

    A case that must end locked has failed once the sequencer is in FAIL out of reset, after the
    register writes and after the plant's last reset, because only a reset or RECAL leaves FAIL.
    """
    last = events[-1]
    if "lock" not in case.checks or state_of(last) != "fail" or last.get("rst_n") != 1:
        return None
    if writes < register_writes(case.plant) or any(end >= last["time"] for _, end in case.plant.resets):
        return None
    return (f"calibration failed with cause {last.get('cause')} at {last['time'] * 1e6:.3f} us, and only a reset "
            f"or RECAL leaves FAIL")


# Checks on one loop case

def state_of(event):
    return STATES[event["state"]] if event.get("state") is not None else None


def transitions(events, before, after):
    """Events at which the sequencer's state moves from one of before to one of after."""
    return [event for previous, event in zip(events, events[1:])
            if state_of(previous) in before and state_of(event) in after]


def expected_window(plant, events, stop, held=None):
    """The plant's window for the last anchor search that followed a band search, at the held frequency where
    held gives it, or None."""
    starts = transitions(events, ("band", "band_zero", "edge"), ("anchor",))
    if not starts:
        return None
    start = starts[-1]
    return plant.window(start["trim"], start["band"], stop, start["time"], edge_of(start), held)


def held_frequency(plant, events, waves):
    """The ring's frequency over the last fine trim, where the pump is off and vctrl holds, from vctrl's median
    there, or None where no fine trim ran.

    A window end whose lock edge lies within the loop's residual error of 16 f_ref is decided by the ring's
    actual frequency, so the window is judged there.
    """
    starts = transitions(events, ("settle",), ("fine_low",))
    if not starts:
        return None
    start = starts[-1]
    later = [event["time"] for event in events
             if event["time"] > start["time"] and state_of(event) not in ("fine_low", "fine_high")]
    end = later[0] if later else waves["time"][-1]
    return plant.held_frequency(start["band"], held_value(waves, "vctrl", start["time"], end))


def edge_of(event):
    """The edge preset that an event's outputs select, as a share of the whole edge: 1 or 0.5 above VDD/2,
    -1 or -0.5 below it, 0 at VDD/2."""
    side = (event.get("preset_high") or 0) - (event.get("preset_low") or 0)
    return side * (band_rule.HALF if event.get("preset_half") == 1 else 1)


def expected_edges(plant):
    """The edge presets that the rule gives on the plant with every band's count moved by up to one, as
    edge_of() gives them, and 0 where the rule keeps VDD/2 or fails.

    From 0 V the preset is still about 1 mV short of VDD/2 when the logic counts the bands, which moves an
    end band's count by up to one, so a count on a boundary of the rule may take either side of it.
    """
    target = model.RATIO * model.FEEDBACK * plant.fref
    window = band_rule.reset_window()
    edges = set()
    for shift in (-1, 0, 1):
        try:
            edges.add(band_rule.search(lambda band: band_rule.count(plant.preset_frequency(band), target, window)
                                       + shift, window).edge)
        except band_rule.CalibrationFailure:
            edges.add(0)
    return edges


def edges_used(events):
    """Edge presets seen before the pump's first enable, as a set of edge_of()'s shares, and any event with both
    edges or with preset_half alone. Only the last event at each time counts, since the outputs that move
    together print one line for each change."""
    used, both = set(), []
    settled = [event for event, following in zip(events, events[1:] + [None])
               if following is None or following["time"] != event["time"]]
    for event in settled:
        if event.get("cp_en") == 1:
            break
        high, low = event.get("preset_high"), event.get("preset_low")
        if (high == 1 and low == 1) or (event.get("preset_half") == 1 and high != 1 and low != 1):
            both.append(event)
        elif high == 1 or low == 1:
            used.add(edge_of(event))
    return used, both


def check_loop(case, events, waves, stop):
    failures = []
    final = events[-1]
    locks = [event["time"] for event in events if event.get("lock") == 1]
    held = held_frequency(case.plant, events, waves)
    target_window = expected_window(case.plant, events, stop, held)
    anchors = [event["trim"] for event in transitions(events, ("anchor",), ("acquire",))]
    placed = [event["trim"] for event in transitions(events, ("place",), ("lock",))]
    slips = transitions(events, ("acquire", "settle"), ("anchor",))

    def fail(text):
        failures.append(text)

    if "lock" in case.checks:
        if final.get("lock") != 1 or final.get("cal_fail") != 0:
            fail(f"no lock at the end (state {state_of(final)}, lock {final.get('lock')}, "
                 f"cal_fail {final.get('cal_fail')}, cause {final.get('cause')})")
    if "lock_time" in case.checks and (not locks or locks[0] > LOCK_TIME_LIMIT):
        fail(f"lock flag at {locks[0] * 1e6:.2f} us" if locks else "no lock flag")
    if "band" in case.checks and final.get("band") != case.plant.nearest_band():
        fail(f"band {final.get('band')}, expected {case.plant.nearest_band()}")
    if "edge" in case.checks:
        expected = expected_edges(case.plant)
        used, both = edges_used(events)
        if both:
            fail(f"both edge presets, or preset_half alone, at {both[0]['time'] * 1e6:.3f} us")
        elif len(used) > 1 or (used or {0}) - expected:
            fail(f"edge presets {sorted(used) or 'none'}, expected "
                 f"{' or '.join(str(edge) if edge else 'none' for edge in sorted(expected))}")
        edged = [event for event in events
                 if 1 in (event.get("preset_high"), event.get("preset_low"), event.get("preset_half"))]
        if any(event.get("preset") != 1 for event in edged):
            fail("an edge preset without the preset")
    if "window" in case.checks or "window_late" in case.checks:
        found = (final.get("low"), final.get("high"))
        if target_window is None or found != target_window:
            at = f" at the held {held / 1e9:.4f} GHz" if held is not None else ""
            fail(f"window {found}, the model's {target_window}{at}")
        elif final.get("trim") != (placed_code := trim.place(*target_window, place_sixteenths(case.plant))):
            fail(f"placed code {final.get('trim')}, the rule's {placed_code}")
    if "clean" in case.checks:
        if "failed" not in case.checks and not anchors:
            fail("no anchor found")
        for kind, codes in (("anchor", anchors), ("placed code", placed)):
            unclean = [code for code in codes if code is None or not case.plant.clean(code)]
            if unclean:
                fail(f"{kind} {unclean[0]} locks in another ratio or runs a pattern")
    if "reanchored" in case.checks and len(slips) != 1:
        fail(f"{len(slips)} slips in acquire, expected one and a second anchor search")
    if "acquire_failed" in case.checks and (final.get("cause") != CAUSE_ACQUIRE or len(slips) != 1):
        fail(f"cause {final.get('cause')} after {len(slips)} anchor searches from acquire, expected cause "
             f"{CAUSE_ACQUIRE} on the second slip")
    if "flag_late" in case.checks:
        early = [event for event in events if event.get("lock") == 1 and state_of(event) not in ("lock", "locked")]
        if early:
            fail(f"lock flag in state {state_of(early[0])}")
    if "no_slip" in case.checks or "relocked" in case.checks:
        enables = [event["time"] for previous, event in zip(events, events[1:])
                   if previous.get("cp_en") == 0 and event.get("cp_en") == 1 and state_of(event) == "lock"]
        if not enables:
            fail("the pump was never enabled again after the fine trim")
        elif "no_slip" in case.checks:
            moved = (held_value(waves, "slip", stop - HELD_SPAN, stop)
                     - held_value(waves, "slip", enables[-1] - HELD_SPAN, enables[-1]))
            if abs(moved) > 0.5:
                fail(f"the divider slipped {moved:+.1f} ring cycles after the fine trim")
    if "not_lost" in case.checks:
        rises = [event for event in settled_events(events) if event.get("lock") == 1]
        if not rises:
            fail("no lock flag at which to read LOST")
        elif rises[0].get("lost") != 0:
            fail(f"LOST {rises[0].get('lost')} as the lock flag rose at {rises[0]['time'] * 1e6:.3f} us")
    if "failed" in case.checks:
        if final.get("cal_fail") != 1 or locks:
            fail(f"cal_fail {final.get('cal_fail')}, lock flag {'seen' if locks else 'never'}")
    if "band_failed" in case.checks and final.get("cause") != CAUSE_BAND:
        fail(f"cause {final.get('cause')}, expected {CAUSE_BAND} (no band within reach)")
    if "relocked" in case.checks:
        restarts = [event for previous, event in zip(events, events[1:])
                    if state_of(previous) == "locked" and state_of(event) == "coarse"]
        if final.get("lost") != 1 or not restarts:
            fail(f"no loss of lock and recalibration (lost {final.get('lost')}, {len(restarts)} restarts)")
    if "coarse" in case.checks:
        ends = transitions(events, ("coarse", "coarse_zero"), ("band",))
        expected = coarse_code(case.plant)
        if not ends or ends[-1].get("trim") is None or abs(ends[-1]["trim"] - expected) > 1:
            fail(f"coarse code {ends[-1].get('trim') if ends else 'never chosen'}, the rule's {expected} "
                 f"on the model")
    if "hold" in case.checks:
        failures += check_hold(case.plant, events, waves, stop)
    if "reference" in case.checks:
        found, notes = check_reference(case.plant, events, waves, stop)
        failures += found
        case.notes += notes
    if "reset_values" in case.checks:
        for start, end in case.plant.resets:
            inside = [event for event in events if start < event["time"] <= end + 1e-12 and event.get("rst_n") == 0]
            if not inside:
                fail(f"no event inside the reset at {start * 1e6:.2f} us")
                continue
            wrong = {key: inside[-1].get(key) for key, value in RESET_OUTPUTS.items() if inside[-1].get(key) != value}
            if wrong:
                fail(f"outputs in reset {wrong}")
    return failures


def place_sixteenths(plant):
    """PLACE_SIXTEENTHS after the plant's register writes (TRIM's top four bits), its reset value without them."""
    written = dict(plant.registers)
    return written[model.ADDRESS_TRIM] >> 12 & 0xf if model.ADDRESS_TRIM in written else trim.PLACE_SIXTEENTHS


def trim_ratio(plant):
    """TRIM_TARGET over COUNT_WINDOW after the plant's register writes, 211/128 without them."""
    written = dict(plant.registers)
    window = written.get(5, 128) & 0x3ff
    target = written.get(model.ADDRESS_TRIM, model.TRIM_TARGET_RESET) & 0xfff
    if window == 0:
        raise BenchError("COUNT_WINDOW 0 gives no coarse trim to judge")
    return target / window


def coarse_code(plant):
    """The coarse trim's code on the plant before any drift: the highest code whose parked fb runs at or below
    TRIM_TARGET/COUNT_WINDOW of f_ref, or the next code up where that is nearer the target."""
    target = trim_ratio(plant)

    def ratio(code):
        low, high = plant.lock_edges(code, 0.0)
        return plant.parked_ratio * (low + high) / (2 * model.RATIO * model.FEEDBACK * plant.fref)

    passing = [code for code in range(model.CODES) if ratio(code) <= target]
    code = max(passing, default=0)
    if passing and code < model.CODES - 1 and abs(ratio(code + 1) - target) < abs(ratio(code) - target):
        code += 1
    return code


def settled_events(events):
    """The last line of each time. Outputs that move on one edge can log one line each at that time, and
    the gated outputs (lock, lost, cp_en) move a delta after the registers they gate."""
    return [event for event, following in zip(events, events[1:] + [None])
            if following is None or following["time"] != event["time"]]


def check_hold(plant, events, waves, stop):
    """A loss of lock without AUTO_RECAL: one entry to hold from locked, the loop parked from then on with
    band, trim and inj_en as they were in lock, and vctrl at the preset once it has settled."""
    events = settled_events(events)
    entries = [index for index in range(1, len(events))
               if state_of(events[index - 1]) == "locked" and state_of(events[index]) == "hold"]
    if len(entries) != 1:
        return [f"{len(entries)} entries to hold from locked, expected one"]
    index = entries[0]
    locked, entry = events[index - 1], events[index]
    for event in events[index:]:
        wrong = {key: event.get(key) for key, value in HOLD_OUTPUTS.items() if event.get(key) != value}
        wrong |= {key: event.get(key) for key in HOLD_KEPT if event.get(key) != locked.get(key)}
        if state_of(event) != "hold":
            wrong["state"] = state_of(event)
        if wrong:
            return [f"in hold at {event['time'] * 1e6:.3f} us: {wrong}"]
    start = entry["time"] + HOLD_SETTLE
    judged = waves["time"] >= start
    if start > stop or np.count_nonzero(judged) < 100:
        return [f"hold entered at {entry['time'] * 1e6:.3f} us, too late to judge vctrl before {stop * 1e6:.2f} us"]
    offsets = waves["vctrl"][judged] - plant.vdd / 2
    worst = offsets[np.argmax(np.abs(offsets))]
    if abs(worst) > HOLD_VCTRL:
        return [f"vctrl {worst * 1e3:+.1f} mV from the preset in hold"]
    return []


def auto_recal(plant):
    """AUTO_RECAL after the plant's register writes: CTRL bit 0, set at reset."""
    return bool(dict(plant.registers).get(0, 1) & 1)


def check_reference(plant, events, waves, stop):
    """The reference stopped while locked: the flag and the pump fall and LOST rises within
    REFERENCE_FALL_PERIODS of its last rising edge and stay so until it returns, with vctrl held, and then
    the sequencer calibrates again and locks (AUTO_RECAL set) or parks in HOLD (clear). Returns the
    failures and notes of the measured times."""
    if len(plant.ref_stops) != 1:
        return [f"{len(plant.ref_stops)} reference stops, expected one"], []
    period = 1 / plant.fref
    away, back = (model.reference_quiet(time, period) for time in plant.ref_stops[0])
    # the pulse's rising edges cross half the supply at half a period plus half an edge after each period
    last_rise = (math.floor((away - period / 2) / period) + 0.5) * period + model.REF_EDGE / 2
    before = [event for event in events if event["time"] <= away]
    if not before or before[-1].get("lock") != 1:
        return [f"not locked when the reference stopped at {away * 1e6:.3f} us"], []
    settled = settled_events(events)
    falls = [event for event in settled if away < event["time"] and event.get("lock") == 0]
    if not falls or falls[0]["time"] >= back:
        return [f"the flag did not fall while the reference was away ({away * 1e6:.3f} to {back * 1e6:.3f} us)"], []
    fall = falls[0]
    delay = fall["time"] - last_rise
    notes = [f"flag, pump and LOST moved {delay * 1e9:.2f} ns ({delay / period:.2f} reference periods) after the "
             "reference's last rising edge"]
    failures = []
    low, high = REFERENCE_FALL_PERIODS
    if not low <= delay / period <= high:
        failures.append(f"the flag fell {delay / period:.2f} reference periods after the reference's last edge, "
                        f"not {low:g} to {high:g}")
    for event in [event for event in settled if fall["time"] <= event["time"] < back]:
        wrong = {key: event.get(key) for key, value in AWAY_OUTPUTS.items() if event.get(key) != value}
        if wrong:
            failures.append(f"with the reference away at {event['time'] * 1e6:.3f} us: {wrong}")
            break
    moved = held_value(waves, "vctrl", back - HELD_SPAN, back) - held_value(waves, "vctrl", away - HELD_SPAN, away)
    notes.append(f"vctrl moved {moved * 1e3:+.2f} mV while the reference was away")
    if abs(moved) > AWAY_VCTRL:
        failures.append(f"vctrl moved {moved * 1e3:+.1f} mV while the reference was away")

    after = [event for event in settled if event["time"] >= back]
    if auto_recal(plant):
        restarts = [event for event in after if state_of(event) == "coarse"]
        relocks = [event for event in after if event.get("lock") == 1]
        if not restarts:
            failures.append("no calibration after the reference returned")
        elif not relocks:
            failures.append("no lock after the reference returned")
        else:
            notes.append(f"calibration again {(restarts[0]['time'] - back) * 1e9:.1f} ns and the flag "
                         f"{(relocks[0]['time'] - back) * 1e6:.2f} us after the reference returned")
    else:
        holds = [event for event in after if state_of(event) == "hold"]
        if not holds:
            failures.append("no hold after the reference returned")
        else:
            notes.append(f"hold {(holds[0]['time'] - back) * 1e9:.1f} ns after the reference returned")
    return failures, notes
