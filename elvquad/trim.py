"""Tail-bias trim of the divide-by-4, by the control logic's rules on short transistor runs."""

import os
import re
from pathlib import Path

import numpy as np

from . import kit, measure, spice

BITS = 5
RATIO = 4
SETTLE_CYCLES = 20
COUNT_CYCLES = 64
PARKED_SETTLE_CYCLES = 3
PARKED_CYCLES = 20
RING_RESISTANCE = 300

# Divider design constants, set by the divider's designer
TRIM_TARGET = 1.65
PLACE_SIXTEENTHS = 4

# The window is found at 16 f_ref and moves two to three codes over 350 to 400 MHz, while the codes
# that lock from 5.3 to 6.8 GHz stay where they are, so no one fraction of the window finds them at
# both ends at ss. The logic cannot tell its reference, so the host writes PLACE_SIXTEENTHS:
# the reset value from 375 MHz up, and the window's middle below it, where the ring runs below 6 GHz.
LOW_REFERENCE_RING = 16 * 375e6
LOW_REFERENCE_SIXTEENTHS = 8

# Spare output cycles: the first output edge comes about six input cycles late, and a slightly
# slow divider must still end its window
SPARE_CYCLES = 6

# Output cycles a chirp holds f_in beyond the settle cycles, for the late first output edge
HOLD_SPARE_CYCLES = 4

# Time steps of a deck with bare converter outputs (the real-ring deck), which now and then stops
# with a time step too small at 2 ps, so such a run is made again at 1.5 ps and then with gear
MAX_STEP = 2e-12
RETRY_STEP = 1.5e-12
RETRIES = [(MAX_STEP, "trap"), (RETRY_STEP, "trap"), (RETRY_STEP, "gear")]

# Largest time step of the trim's lock tests, whose deck loads the converter outputs. At the trim
# frequency it gave the same decisions as 2 ps on both sides of each window end at tt and ss. A run
# that still stops on its step goes on down the ladder above.
LOCK_STEP = 4e-12

# Clock-spine capacitance on each converter output
SPINE_LOAD = 20e-15

# The lock tests load the divider with each converter's input stages alone: the devices within
# LOAD_DEPTH gates of its inputs (the input pair with its load resistors, and the first inverters),
# with each later gate on their outputs replaced by a capacitor of GATE_FF_PER_FIN a fin. That is
# about twice cgg at mid-rail (0.041 fF a fin, gm / (2 pi ft) in sizing/tables/gmid_lvt_l20.csv row
# vgs 0.350), for the Miller charge of a gate whose drain swings the other way. The stages behind
# took about a third of a lock test's CPU time. With them or without them, and with 3.6 fF or the
# duty keeper on the first inverters' outputs, a tt mismatch seed's codes on both sides of both window
# ends gave the same counts and a mean output edge phase within 0.0007 input periods. The ilfd bench
# with ELVQUAD_WHOLE_CONVERTERS set (make ilfd-whole-converters) runs the whole converters instead.
LOAD_DEPTH = 2
GATE_FF_PER_FIN = 0.09
LOAD_CELL = "qbuf_load"

# A lock test can run on the conducting cells: the bias cell's reference and DAC branches and the DAC's
# branches that conduct at the code under test. Every code needs the replica, the floor, the kick and
# the bypass, and up to eight sources and switches of the nine others. They save a quarter of a lock
# test, but at ff they turned the top code of both windows, so the benches keep the whole cells and
# only the lock_cells bench runs them.
BIAS_CELL = "bias_dac"
DAC_CELL = "trimdac_lock"


# A lock test that ends too early to judge goes on this much longer, at most twice
LONGER_RUN = 1.25
LONGER_RUNS = 2

# A locked code's counted output edges stay within this many input periods of their mean phase
WANDER_LIMIT = 0.25

# A lock test is watched as it runs (spice.run_watched), and its deck's stop time is WATCHED_LENGTH
# planned runs. That only bounds how far a short run may go on, because a later stop time moves
# no time step before the planned end.
WATCHED_LENGTH = 8

# A code beyond the window whose count is no further from zero than this slips in a pattern that
# a counter alone takes for lock
PATTERN_COUNT = 1


class TrimError(RuntimeError):
    pass


class ShortRun(measure.MeasureError):
    """A lock test whose window did not end, from a divider that may still be locked."""

    def __init__(self, missing):
        super().__init__(f"count: the run ended {missing} output edges early and is too short to judge")
        self.missing = missing


# Decision rules

def nearest_code(value, target, bits=BITS):
    """Code whose value is nearest target, by binary search on a value that rises with code."""
    code = 0
    for bit in reversed(range(bits)):
        if value(code | 1 << bit) <= target:
            code |= 1 << bit
    if value(code) > target:
        return code
    if code + 1 < 1 << bits and abs(value(code + 1) - target) < abs(value(code) - target):
        return code + 1
    return code


def input_count(input_edges, output_edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES, ratio=RATIO):
    """Input edges from output edge settle up to output edge settle + count, less ratio * count.

    Zero means locked, negative that the divider runs ahead, positive that it falls behind. The window
    ends are moved back together to halfway between input edges, so edges that nearly coincide
    cannot flip the count.
    A divider whose last window edge never comes before the input ends is judged from the output
    cycles it did make, counted from output edge settle or the last one before it. More than ratio
    input edges beyond ratio per cycle made is behind; a locked divider leaves at most ratio, and
    then the run was too short to judge.
    """
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    if len(inputs) < ratio * count // 2:
        raise measure.MeasureError(f"count: {len(inputs)} input edges")
    if len(outputs) < 1:
        raise measure.MeasureError("count: no output edge")
    first = min(settle, len(outputs) - 1)
    if inputs[0] >= outputs[first]:
        raise measure.MeasureError("count: the input starts after the window")

    # Both window ends move back to halfway between input edges, so that an input edge which
    # coincides with an output edge cannot land on either side of the window end
    after = int(np.searchsorted(inputs, outputs[first]))
    if after >= len(inputs):
        raise measure.MeasureError("count: the input stops before the window")
    shift = 0.5 * (inputs[after - 1] + inputs[after]) - outputs[first]
    start = outputs[first] + shift
    if first == settle and len(outputs) > settle + count and outputs[settle + count] + shift <= inputs[-1]:
        stop = outputs[settle + count] + shift
        counted = np.count_nonzero((inputs >= start) & (inputs < stop))
        return int(counted) - ratio * count

    # Too few output cycles: compare with the cycles made up to the last input edge
    made = int(np.count_nonzero(outputs[first + 1:] + shift <= inputs[-1]))
    deficit = int(np.count_nonzero(inputs >= start)) - ratio * made
    if deficit > ratio:
        return deficit
    # Every window edge may have come with the last one just past the input's end, which is one edge short
    raise ShortRun(max(1, settle + count + 1 - len(outputs)))


def window_complete(input_edges, output_edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Whether the input covers input_count's whole window, so that the count no longer depends on the run's end."""
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    if len(outputs) <= settle + count or len(inputs) < 2 or inputs[0] >= outputs[settle]:
        return False
    after = int(np.searchsorted(inputs, outputs[settle]))
    if after >= len(inputs):
        return False
    shift = 0.5 * (inputs[after - 1] + inputs[after]) - outputs[settle]
    return bool(outputs[settle + count] + shift <= inputs[-1])


def edge_wander(input_edges, output_edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES, ratio=RATIO):
    """Largest move, in input periods, of a counted output edge's phase against the input from the mean phase.

    The phase of output edge k is its position on the input edges, less ratio * k, over output edges
    settle to settle + count. A clean divide-by-ratio holds it still. A pattern of unequal output
    periods that averages ratio input periods counts zero and still moves it by a large part of a
    period.
    """
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    if len(outputs) < settle + count + 1:
        raise measure.MeasureError(f"wander: {len(outputs)} output edges, the window ends at edge {settle + count}")
    counted = outputs[settle:settle + count + 1]
    if len(inputs) < 2 or inputs[0] > counted[0] or inputs[-1] < counted[-1]:
        raise measure.MeasureError("wander: the input does not cover the counted output edges")
    if np.any(np.diff(inputs) <= 0):
        raise measure.MeasureError("wander: repeated input edges")
    phase = np.interp(counted, inputs, np.arange(len(inputs))) - ratio * np.arange(len(counted))
    return float(np.max(np.abs(phase - phase.mean())))


def longer_run(missing, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Factor on a lock test's length after a run that ended missing output edges short of its window.

    The run is taken to have made its edges at an even rate, so it grows by the share of the window
    it missed and by LONGER_RUN on top. Near an upper lock edge the first output edge can come
    40 % of the run late.
    """
    needed = settle + count + 1
    if not 0 < missing < needed:
        raise measure.MeasureError(f"longer run for {missing} missing output edges")
    return LONGER_RUN * needed / (needed - missing)


def counted_spread(input_edges, output_edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES, ratio=RATIO):
    """Spread, in input periods, of the phases of the counted output edges made so far.

    The phases are edge_wander's, taken over the counted edges that the input covers. The wander over
    the whole window is at least half of this spread, whatever edges follow. Fewer than two such
    edges give 0.
    """
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    counted = outputs[settle:settle + count + 1]
    if len(inputs) < 2 or len(counted) < 2 or counted[0] < inputs[0]:
        return 0.0
    if np.any(np.diff(inputs) <= 0):
        raise measure.MeasureError("spread: repeated input edges")
    counted = counted[counted <= inputs[-1]]
    if len(counted) < 2:
        return 0.0
    phase = np.interp(counted, inputs, np.arange(len(inputs))) - ratio * np.arange(len(counted))
    return float(np.max(phase) - np.min(phase))


def bias_ripple(time, vb, output_edges, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Peak-to-peak of vb in volts from output edge settle to settle + count, the cycles a lock test counts."""
    time, vb = np.asarray(time, dtype=float), np.asarray(vb, dtype=float)
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    if time.ndim != 1 or vb.shape != time.shape or not np.all(np.isfinite(vb)) or not np.all(np.isfinite(time)):
        raise measure.MeasureError(f"ripple: vb of shape {vb.shape} against time of shape {time.shape}")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("ripple: time runs backwards")
    if len(outputs) < settle + count + 1:
        raise measure.MeasureError(f"ripple: {len(outputs)} output edges, the window ends at edge {settle + count}")
    start, stop = outputs[settle], outputs[settle + count]
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"ripple: window {start} to {stop} is not inside the run")
    inside = vb[(time >= start) & (time <= stop)]
    # Fewer than two samples an output cycle cannot show a kick
    if len(inside) < 2 * count:
        raise measure.MeasureError(f"ripple: {len(inside)} samples over {count} output cycles")
    return float(np.max(inside) - np.min(inside))


def cut(waves, stop):
    """waves up to stop, with a last sample at stop interpolated from the samples either side."""
    time = waves["time"]
    if not time[0] < stop <= time[-1]:
        raise measure.MeasureError(f"cut at {stop} outside the run's {time[0]} to {time[-1]}")
    keep = int(np.searchsorted(time, stop, side="right"))
    if time[keep - 1] == stop:
        return {name: values[:keep] for name, values in waves.items()}
    return {name: np.append(values[:keep], np.interp(stop, time, values)) for name, values in waves.items()}


class LockJudge:
    """Verdict of one watched lock test at f_in, planned to run until stop, from its waves as they come.

    The test is judged as soon as the input covers the whole counted window, whose count and edges
    are then those of a run to the planned end. Before that, with early set, a test whose counted
    edges already spread over more than twice WANDER_LIMIT cannot pass, so it ends there unlocked
    (spread is set and difference stays None). At the planned end the count is taken on the waves
    cut there, as a run of that length gives them, and a run too short to judge goes on to the
    length that longer_run gives, at most LONGER_RUNS times, as a run made again that much longer would.
    """

    def __init__(self, f_in, stop, early=True, note=None):
        self.f_in, self.stop, self.early = f_in, stop, early
        self.note = note or (lambda text: None)
        self.longer = 0
        self.difference = self.spread = self.waves = None

    def advance(self, waves, finished):
        """spice.run_watched's callback on the waves so far: True once the test is judged."""
        now = float(waves["time"][-1])
        # A deck writes its stop time to four digits, and a run of that length ends exactly there
        end = float(f"{self.stop:.4g}")
        inputs, outputs = input_edges(waves), output_edges(waves)
        if now < end:
            if window_complete(inputs, outputs):
                self.difference, self.waves = input_count(inputs, outputs), waves
                return True
            if finished:
                raise TrimError(f"lock test ended at {now:.4g} s, before its {self.stop:.4g} s")
            if self.early:
                spread = counted_spread(inputs, outputs)
                if spread > 2 * WANDER_LIMIT:
                    self.spread, self.waves = spread, waves
                    return True
            return False
        waves = cut(waves, end)
        try:
            self.difference = input_count(input_edges(waves), output_edges(waves))
        except ShortRun as error:
            if self.longer == LONGER_RUNS:
                raise
            scale = longer_run(error.missing)
            self.note(f"{error}, goes on to {scale:.3g} times its length")
            self.stop *= scale
            self.longer += 1
            return False
        self.waves = waves
        return True


def anchor(locked, start, bits=BITS):
    """First locked code of start, start + 1, start - 1, start + 2, ..., within the code range."""
    top = (1 << bits) - 1
    if not 0 <= start <= top:
        raise TrimError(f"anchor search from code {start}, outside 0 to {top}")
    for distance in range(top + 1):
        for code in (start + distance, start - distance) if distance else (start,):
            if 0 <= code <= top and locked(code):
                return code
    raise TrimError(f"no trim code locks (anchor search from code {start})")


def window_from(locked, anchor_code, bits=BITS):
    """The run of locked codes that holds anchor_code, found by stepping outward until a code fails.

    A window that reaches code 0 or the top code is a TrimError.
    """
    top = (1 << bits) - 1
    if not 0 <= anchor_code <= top or not locked(anchor_code):
        raise TrimError(f"anchor {anchor_code} does not lock")
    low = high = anchor_code
    while low > 0 and locked(low - 1):
        low -= 1
    while high < top and locked(high + 1):
        high += 1
    if low == 0 or high == top:
        raise TrimError(f"lock window {low} to {high} reaches the end of the code range")
    return low, high


def window_near(locked, low, high, bits=BITS, follow=False):
    """The window searched from a guess at its ends, each scan starting at its own guessed end.

    A guessed end that locks steps outward until a code fails, and one that does not steps inward
    until a code locks. This is window_from's window whenever the codes between the ends all lock.
    With follow set, the upper guess first moves by as many codes as the lower end moved from its own.
    """
    top = (1 << bits) - 1
    if not 0 <= low <= high <= top:
        raise TrimError(f"guessed window {low} to {high} is out of range")
    guessed_low = low

    # Lower end
    if locked(low):
        while low > 0 and locked(low - 1):
            low -= 1
    else:
        low += 1
        while low <= top and not locked(low):
            low += 1

    # Upper end
    if follow and low <= top:
        high = min(max(high + low - guessed_low, low), top)
    if locked(high):
        while high < top and locked(high + 1):
            high += 1
    else:
        high -= 1
        while high >= 0 and not locked(high):
            high -= 1

    if low > top or high < 0 or low > high:
        raise TrimError(f"no trim code locks near the guess (lowest {low}, highest {high})")
    if low == 0 or high == top:
        raise TrimError(f"lock window {low} to {high} reaches the end of the code range")
    return low, high


def sixteenths(f_in):
    """PLACE_SIXTEENTHS as the host sets it for a trim at f_in, which is sixteen times the reference."""
    if not f_in > 0:
        raise TrimError(f"no placement for a trim at {f_in} Hz")
    return LOW_REFERENCE_SIXTEENTHS if f_in < LOW_REFERENCE_RING else PLACE_SIXTEENTHS


def place(low, high, sixteenths=PLACE_SIXTEENTHS):
    """Trim code placed sixteenths of the way up the lock window, rounded as the logic does."""
    if not 0 <= low <= high < 1 << BITS or not 0 <= sixteenths < 16:
        raise TrimError(f"cannot place in window {low} to {high} at {sixteenths}/16")
    return low + (((high - low) * sixteenths + 8) >> 4)


def chirp_phase(time, f_start, rate, hold):
    """Input phase in cycles of a chirp that holds f_start until hold and then moves at rate."""
    time = np.asarray(time, dtype=float)
    ramp = np.maximum(time - hold, 0.0)
    return f_start * time + 0.5 * rate * ramp * ramp


def chirp_slip(input_edges, output_edges, f_start, rate, hold, settle=SETTLE_CYCLES, ratio=RATIO,
               threshold=0.5, still=0.05):
    """Input frequency at which a divider on a chirp left lock, or None when it never did.

    The output's phase in input cycles is taken against its value at output edge settle. The slip
    is the first output edge after the hold that is more than threshold input cycles away, traced
    back to the last edge that moved less than still from the one before. The chirp's lag puts the
    result beyond the true edge, by 0.5 to 1.5 % at 100 MHz/ns on an ideal Adler divider.
    """
    inputs = np.sort(np.asarray(input_edges, dtype=float))
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    if len(outputs) < settle + 2 or len(inputs) < ratio * (settle + 2):
        raise measure.MeasureError(f"chirp: {len(inputs)} input and {len(outputs)} output edges")
    outputs = outputs[(outputs >= inputs[0]) & (outputs <= inputs[-1])]
    if len(outputs) < settle + 2:
        raise measure.MeasureError("chirp: the output edges fall outside the input")
    lag = np.interp(outputs, inputs, np.arange(len(inputs))) - ratio * np.arange(len(outputs))
    lag -= lag[settle]
    begin = max(int(np.searchsorted(outputs, hold)), settle + 1)
    away = np.flatnonzero(np.abs(lag[begin:]) > threshold)
    if len(away) == 0:
        return None
    index = begin + int(away[0])
    while index > begin and abs(lag[index] - lag[index - 1]) > still:
        index -= 1
    return f_start + rate * max(outputs[index] - hold, 0.0)


def edge_between(locked, anchor, inside, outside, resolution, limit):
    """The lock edge beyond anchor, a held frequency known to lock, by bisection on held frequencies.

    inside and outside are guesses between anchor and limit, tested only when the bisection needs
    them. A wrong guess moves by a step that doubles each time, inward no further than anchor and
    outward no further than limit, where an unlocked test is still missing and TrimError is raised.
    Returns the outermost locked and the innermost unlocked frequency, no more than resolution apart.
    """
    upward = limit > anchor
    sign = 1 if upward else -1
    if resolution <= 0 or not sign * (outside - inside) > 0 or not sign * (inside - anchor) >= 0 \
            or not sign * (limit - outside) >= 0:
        raise TrimError(f"edge search from {anchor} by {inside} and {outside} to {limit}")
    known = {anchor: True}
    step = max(abs(outside - inside), resolution)

    def test(frequency):
        if frequency not in known:
            known[frequency] = bool(locked(frequency))
        return known[frequency]

    while True:
        while abs(outside - inside) > resolution:
            middle = 0.5 * (inside + outside)
            if test(middle):
                inside = middle
            else:
                outside = middle

        # Confirm the ends that the bisection never moved, and move a wrong guess out of the way
        if not test(inside):
            step *= 2
            inside, outside = (max(inside - step, anchor) if upward else min(inside + step, anchor)), inside
        elif test(outside):
            if outside == limit:
                raise TrimError(f"still locked at {limit / 1e9:.4f} GHz")
            step *= 2
            inside, outside = outside, (min(outside + step, limit) if upward else max(outside - step, limit))
        else:
            return inside, outside


# Testbench

def dac_deck(header, netlist, vdd, code):
    """Operating point of the reference and the DAC alone at code, for vb's start in decks that skip the operating point."""
    lines = ["elvquad trim DAC operating point", header.rstrip(), netlist.rstrip(),
             "vsupply vdd 0 {vdd}", "iiref vdd iref 10u", "xbias iref vdd vdd idac vdd 0 bias"]
    lines += kit.driven_levels({f"t{bit}": (code >> bit) & 1 for bit in range(BITS)}, vdd)
    lines += ["xtrimdac t0 t1 t2 t3 t4 vb idac vdd 0 trimdac",
              ".control", "op", "print v(vb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_voltage(log):
    """vb from the operating-point log of dac_deck."""
    match = re.search(r"(?im)^\s*v\(vb\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise measure.MeasureError("no v(vb) in the DAC's operating point")
    return float(match[1])


def dac_start(header, netlist, vdd, code, folder, name="dac"):
    """vb at code, for the .ic of a deck that skips the operating point: vb's bypass would take about
    12 ns to charge from 0 V on the DAC current."""
    return dac_voltage(spice.run(dac_deck(header, netlist, vdd, code), folder, name))


def code_bits(code):
    if not 0 <= code < 1 << BITS:
        raise TrimError(f"trim code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(BITS)]


def converter_load(netlist, name="qbuf", new_name=LOAD_CELL):
    """A subcircuit new_name (inp inn vdd vss) of name's devices within LOAD_DEPTH gates of its two inputs.

    name's ports are two inputs, two outputs and the supplies. Resistors and capacitors stay where
    every node they touch is kept. Each dropped transistor whose gate sits on a kept node leaves a
    capacitor of its fins at GATE_FF_PER_FIN there. A stand-in that reaches an output port raises.
    """
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line)), None)
    if start is None:
        raise TrimError(f"the netlist has no subcircuit {name}")
    stop = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if stop is None:
        raise TrimError(f"subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    if len(ports) != 6:
        raise TrimError(f"{name}: {len(ports)} ports, not inputs, outputs and supplies")
    inputs, outputs, supplies = ports[:2], ports[2:4], ports[4:]

    transistors, passives = [], []
    for line in lines[start + 1:stop]:
        text = re.sub(r"\s[$;].*$", "", line).strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        # A transistor is Mname, or Nname where the netlist gives it to an OSDI model
        if re.match(r"(?i)n?m", words[0]):
            fins = re.search(r"(?i)\bnfin\s*=\s*(\d+)", text)
            if len(words) < 6 or not fins:
                raise TrimError(f"{name}: no terminals or fin count in '{text}'")
            transistors.append({"line": text, "drain": words[1], "gate": words[2], "source": words[3],
                                "fins": int(fins[1])})
        elif words[0][0].lower() in "rc" and len(words) >= 4:
            passives.append((text, words[1:3]))
        else:
            raise TrimError(f"{name}: unknown line '{text}'")

    driven, kept = set(inputs), []
    for _ in range(LOAD_DEPTH):
        stage = [device for device in transistors if device not in kept and device["gate"] in driven]
        if not stage:
            raise TrimError(f"{name}: no transistor gated at depth {LOAD_DEPTH}")
        kept += stage
        driven = {device["drain"] for device in stage}
    nodes = set(inputs) | set(supplies) | {device[terminal] for device in kept for terminal in ("drain", "gate", "source")}
    reached = sorted(nodes & set(outputs))
    if reached:
        raise TrimError(f"{name}: the load stand-in reaches the outputs {reached}")

    gates = {}
    for device in transistors:
        if device not in kept and device["gate"] in nodes and device["gate"] not in supplies:
            gates[device["gate"]] = gates.get(device["gate"], 0) + device["fins"]
    block = [f".subckt {new_name} {' '.join(inputs)} {' '.join(supplies)}",
             f"* generated by elvquad/trim.py from {name}: the devices within {LOAD_DEPTH} gates of its inputs"]
    block += [device["line"] for device in kept]
    block += [text for text, ends in passives if set(ends) <= nodes]
    block += [f"Cgates_{node} {node} {supplies[1]} {fins * GATE_FF_PER_FIN:.4g}f $ {fins} fins of later gates"
              for node, fins in sorted(gates.items())]
    block.append(f".ends {new_name}")
    return "\n".join(block)


def conducting(netlist, name, new_name, used, levels=None):
    """A copy new_name of subcircuit name with only the transistors that can carry current between used nodes.

    used names the ports that the deck connects, the supplies among them. levels maps gate ports to
    a logic level held for the whole run: an NMOS gated low or a PMOS gated high is off and goes.
    A transistor stays where its channel joins two used ports, or joins a group of inner nodes (joined
    by the channels that stay) that reaches two used ports. Such a group that reaches one used port
    holds sources whose current has nowhere to go. A resistor or capacitor goes with the nodes that
    only the dropped transistors touched. The copy keeps every port, so it is placed as name is.
    """
    levels = levels or {}
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\s*\.subckt\s+{re.escape(name)}\s", line)), None)
    if start is None:
        raise TrimError(f"the netlist has no subcircuit {name}")
    stop = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[index])), None)
    if stop is None:
        raise TrimError(f"subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    unknown = sorted((set(used) | set(levels)) - set(ports))
    if unknown or not used or any(level not in (0, 1) for level in levels.values()):
        raise TrimError(f"{name}: used {sorted(used)} and levels {levels} against the ports {ports}")

    transistors, passives = [], []
    for line in lines[start + 1:stop]:
        text = re.sub(r"\s[$;].*$", "", line).strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if re.match(r"(?i)n?m", words[0]):
            if len(words) < 6 or not re.match(r"(?i)[np]mos", words[5]):
                raise TrimError(f"{name}: no terminals or device kind in '{text}'")
            transistors.append({"line": line, "drain": words[1], "gate": words[2], "source": words[3],
                                "pmos": words[5].lower().startswith("p")})
        elif words[0][0].lower() in "rc" and len(words) >= 4:
            passives.append((line, words[1:3]))
        else:
            raise TrimError(f"{name}: unknown line '{text}'")

    def off(device):
        level = levels.get(device["gate"])
        return level is not None and level == int(device["pmos"])

    # Groups of inner nodes joined by the channels of the transistors that are not off
    ends = set(used)
    group = {}

    def root(node):
        while group.get(node, node) != node:
            node = group[node]
        return node

    candidates = [device for device in transistors if not off(device)]
    for device in candidates:
        for node in (device["drain"], device["source"]):
            group.setdefault(node, node)
        if device["drain"] not in ends and device["source"] not in ends:
            group[root(device["drain"])] = root(device["source"])
    reached = {}
    for device in candidates:
        for inner, other in ((device["drain"], device["source"]), (device["source"], device["drain"])):
            if inner not in ends and other in ends:
                reached.setdefault(root(inner), set()).add(other)

    def conducts(device):
        inner = [node for node in (device["drain"], device["source"]) if node not in ends]
        if not inner:
            return device["drain"] != device["source"]
        return len(reached.get(root(inner[0]), ())) >= 2

    kept = [device for device in candidates if conducts(device)]
    if not kept:
        raise TrimError(f"{name}: no transistor conducts between {sorted(used)}")
    touched = {device[terminal] for device in kept for terminal in ("drain", "gate", "source")} | ends
    dropped = {device[terminal] for device in transistors if device not in kept
               for terminal in ("drain", "gate", "source")} - touched - set(ports)
    block = [f".subckt {new_name} {' '.join(ports)}",
             f"* generated by elvquad/trim.py from {name}: the transistors that conduct between {', '.join(sorted(used))}"]
    block += [device["line"] for device in kept]
    block += [line for line, nodes in passives if not set(nodes) & dropped]
    block.append(f".ends {new_name}")
    return "\n".join(block)


def with_bypass(netlist, farads, cell="trimdac"):
    """The netlist with the DAC's bypass on vb (Cbypass in cell) set to farads, still scaled by cscale."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell)}\s", line)), None)
    if start is None:
        raise TrimError(f"the netlist has no subcircuit {cell}")
    found = []
    for index in range(start + 1, len(lines)):
        if re.match(r"(?i)\s*\.ends\b", lines[index]):
            break
        if re.match(r"(?i)\s*cbypass\s+vb\s+vss\s", lines[index]):
            found.append(index)
    if len(found) != 1 or not farads > 0:
        raise TrimError(f"{cell}: {len(found)} bypass lines on vb, {farads} F asked")
    lines[found[0]] = f"Cbypass vb vss {{{farads:.6g}*cscale}}"
    return "\n".join(lines) + "\n"


def load_kind(converters):
    """The converters of a lock test: inputs (the stand-in), whole, or none; unset follows ELVQUAD_WHOLE_CONVERTERS."""
    if converters is None:
        converters = "whole" if os.environ.get("ELVQUAD_WHOLE_CONVERTERS") else "inputs"
    if converters not in ("inputs", "whole", "none"):
        raise TrimError(f"converters '{converters}'")
    return converters


def cell_kind(cells):
    """The bias and DAC of a lock test: whole unless cells is "conducting" (conducting_cells)."""
    cells = cells or "whole"
    if cells not in ("conducting", "whole"):
        raise TrimError(f"cells '{cells}'")
    return cells


def conducting_cells(netlist, code):
    """The bias cell's reference and DAC branches, and the DAC's branches that conduct at code."""
    levels = {f"t{index}": bit for index, bit in enumerate(code_bits(code))}
    return [conducting(netlist, "bias", BIAS_CELL, {"iref", "idac", "vdd", "vss"}),
            conducting(netlist, "trimdac", DAC_CELL, {"vb", "ibias", "vdd", "vss"}, levels)]


def deck(header, netlist, f_in, code, switched, stop, output, rate=0.0, hold=0.0, temperature=None, converters="inputs",
         spine=False, step=LOCK_STEP, control=True, cells=None):
    """Ring source through injbuf into ilfd with its DAC, loaded by the converters.

    converters is "inputs" for the converters' input stages (converter_load), "whole" for the
    whole qbufs with their outputs loaded, or "none". With the whole qbufs the clock-spine inverters
    are left out unless spine is set; they sit three inverters past the qbuf input pair, and cost
    44 % of a lock test. Their capacitors stay on the qbuf outputs either way. cells is "conducting"
    for the bias and DAC branches that carry current at code, or "whole" for the whole cells. The
    trim bits are ideal levels in both.
    Writes ip, in, inj, vdiv, the divider's supply current and vb, or with control unset saves them for
    a watched batch run instead of the .control block.
    """
    converters, cells = load_kind(converters), cell_kind(cells)
    bits = code_bits(code)
    title = f"* ilfd testbench, code {code}, {'switched' if switched else 'parked'}"
    lines = [title, header.rstrip()]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [netlist.rstrip(), ""]
    if converters == "inputs":
        lines += [converter_load(netlist), ""]
    if cells == "conducting":
        lines += conducting_cells(netlist, code) + [""]
    lines += ["* supplies and reference current",
              "Vdd vdd 0 {vdd}",
              "Vdivider vdiv 0 {vdd}",
              "Iref vdd iref 10u"]
    if cells == "conducting":
        lines.append(f"Xbias iref vdd vdd idac vdd 0 {BIAS_CELL}")
    else:
        lines += ["Xbias iref icp ireg idac vdd 0 bias", "Vicp vdd icp 0", "Vireg vdd ireg 0"]
    lines += ["",
              "* ring stand-in, about 0 to vdd/2 through the ring's source resistance",
              f"Bring ring_source 0 V = {{vdd/4}} + {{vdd/4}}*sin(2*pi*({f_in}*time + {rate / 2}*max(time-{hold},0)*max(time-{hold},0)))",
              f"Rring ring_source ring {RING_RESISTANCE}",
              "Xinjbuf ring inj inj_en vdd 0 injbuf", ""]
    lines += ["* injection enable through a kit inverter",
              f"Venable enable_b 0 {'0' if switched else '{vdd}'}",
              "Xenable 0 vdd enable_b inj_en INVx2_ASAP7_75t_R", ""]
    if cells == "conducting":
        # The clear bits' switches are left out, so their ports are grounded
        lines += ["* set trim bits as one ideal level", "Vset set 0 {vdd}"]
        ports = ["set" if bit else "0" for bit in bits]
        lines += ["", "* divider and DAC on their own supply", f"Xtrimdac {' '.join(ports)} vb idac vdiv 0 {DAC_CELL}"]
    else:
        # The trim bits are static for a whole run, and their five kit inverters took a third of its CPU time
        lines.append("* trim bits as ideal levels")
        lines += [f"Vt{index} t{index} 0 {'{vdd}' if bit else '0'}" for index, bit in enumerate(bits)]
        lines += ["", "* divider and DAC on their own supply", "Xtrimdac t0 t1 t2 t3 t4 vb idac vdiv 0 trimdac"]
    lines.append("Xilfd inj vb ip in qp qn vdiv 0 ilfd")
    if converters == "inputs":
        lines += ["", "* the quadrature buffers' input stages",
                  f"Xqbufi ip in vdd 0 {LOAD_CELL}",
                  f"Xqbufq qp qn vdd 0 {LOAD_CELL}"]
    elif converters == "whole":
        lines += ["", "* quadrature buffers",
                  "Xqbufi ip in clk0 clk180 vdd 0 qbuf",
                  "Xqbufq qp qn clk90 clk270 vdd 0 qbuf"]
        # A bare qbuf output holds only its drains and 0.15 fF of wire. Above a 2 ps step, and now and
        # then at 2 ps, ngspice then lost Newton convergence and stopped with a time step too small,
        # naming iref only because it is the deck's first node that no source holds.
        for index, phase in enumerate(("clk0", "clk90", "clk180", "clk270")):
            if spine:
                lines.append(f"Xload{index} 0 vdd {phase} spine{index} INVx8_ASAP7_75t_R")
            lines.append(f"Cload{index} {phase} 0 {SPINE_LOAD * 1e15:g}f")
    # Start the ring from one side, so that runs do not wait on the balanced operating point
    lines += ["", ".ic v(ip)={vdd} v(in)=0.2 v(qp)={vdd} v(qn)=0.2",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    if control:
        lines += [".control", "run", f"wrdata {output} {' '.join(VECTORS.values())}", ".endc"]
    else:
        lines.insert(-1, f".save {' '.join(VECTORS.values())}")
    lines += [".end", ""]
    return "\n".join(lines)


WAVES = ["ip", "in", "inj", "vdiv", "idiv", "vb"]
VECTORS = dict(zip(WAVES, ["v(ip)", "v(in)", "v(inj)", "v(vdiv)", "i(Vdivider)", "v(vb)"]))


# ngspice's message when gmin and source stepping both fail on a deck's first operating point
OPERATING_POINT_FAILED = "operating point could not be simulated"


def run_solving(deck_text, folder, name, output, execute=None):
    """Run deck_text, and again with the next solver of spice.SOLVER_OPTIONS while its operating point fails.

    execute(text) runs a deck in place of a batch run. Seed 22 of the mismatch bench (commit e0aee84)
    failed its first operating point at code 13 at every step, and solved with either option.
    """
    for index, option in enumerate(spice.SOLVER_OPTIONS):
        text = deck_text.replace("\n.tran ", f"\n{option}\n.tran ", 1) if option else deck_text
        try:
            if execute is None:
                spice.run(text, folder, name, [output])
            else:
                execute(text)
            return
        except spice.SimulationError as error:
            if OPERATING_POINT_FAILED not in str(error).lower() or index + 1 == len(spice.SOLVER_OPTIONS):
                raise
            _note(folder, f"{name}: operating point failed ({option or 'plain'}), "
                          f"run again with {spice.SOLVER_OPTIONS[index + 1]}")


def run_stepped(make_deck, folder, name, output, retries=RETRIES, execute=None):
    """Run make_deck(step) at the first step of retries, and down the list while ngspice stops with a time step too small.

    execute(text, step) runs a deck in place of a batch run, and then nothing is read back.
    """
    for attempt, (step, method) in enumerate(retries):
        deck_text = make_deck(step)
        if method != "trap":
            deck_text = deck_text.replace("\n.tran ", f"\n.option method={method}\n.tran ", 1)
        try:
            run_solving(deck_text, folder, name, output,
                        None if execute is None else lambda text, size=step: execute(text, size))
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt + 1 == len(retries):
                raise
            following = retries[attempt + 1]
            _note(folder, f"{name}: time step too small at {step * 1e12:g} ps ({method}), "
                          f"run again at {following[0] * 1e12:g} ps ({following[1]})")
    if execute is None:
        return spice.read_wrdata(Path(folder) / output, WAVES)
    return None


def ladder(step):
    """Steps and methods of a run that starts at step: step itself, then the smaller RETRIES."""
    return [(step, "trap")] + [(smaller, method) for smaller, method in RETRIES
                               if smaller < step or (smaller == step and method != "trap")]


def simulate(header, netlist, folder, name, f_in, code, switched, stop, step=LOCK_STEP, **options):
    output = f"{name}.txt"
    return run_stepped(lambda size: deck(header, netlist, f_in, code, switched, stop, output, step=size, **options),
                       folder, name, output, ladder(step))


def simulate_lock(header, netlist, folder, name, f_in, code, stop, step=LOCK_STEP, early=True, note=None, **options):
    """The judged lock test at code, watched as it runs: a LockJudge holding its verdict and the waves it judged.

    Each deck of the step ladder and solver options runs with a fresh judge, and note(text) logs
    where a short run goes on. A test judged before its end never meets an error that ngspice would
    have met later in the run, such as a time step too small, and so keeps its step. None of the 261
    lock tests in the ilfd, phases and mismatch benches' runs on commit 833dabb met one.
    """
    judges = []

    def execute(text, size):
        judges.append(LockJudge(f_in, stop, early, note))
        spice.run_watched(text, folder, name, VECTORS, judges[-1].advance)

    run_stepped(lambda size: deck(header, netlist, f_in, code, True, WATCHED_LENGTH * stop, f"{name}.txt", step=size,
                                  control=False, **options), folder, name, f"{name}.txt", ladder(step), execute)
    return judges[-1]


def output_edges(waves, start=None, stop=None):
    return measure.differential_crossings(waves["time"], waves["ip"], waves["in"], True, start, stop)


def input_edges(waves, start=None, stop=None):
    level = 0.5 * float(np.median(waves["vdiv"]))
    return measure.crossings(waves["time"], waves["inj"], level, True, start, stop)


def _note(folder, text):
    with open(Path(folder) / "trim.log", "a") as log:
        log.write(text + "\n")


class Divider:
    """Runs of one divider at one corner and input frequency, each code simulated once.

    The lock tests run on the cells that cells names (cell_kind), and the parked runs and chirps,
    which only seed the coarse code and the edge searches, on the whole cells.
    """

    def __init__(self, header, netlist, folder, f_in, temperature=None, converters=None, step=LOCK_STEP,
                 exact_counts=False, cells=None):
        self.header, self.netlist, self.folder, self.f_in = header, netlist, Path(folder), f_in
        self.temperature, self.converters, self.step = temperature, load_kind(converters), step
        self.cells = cell_kind(cells)
        self.exact_counts = exact_counts
        self.parked, self.switched, self.power, self.ripple = {}, {}, {}, {}
        self.counts, self.wander = {}, {}
        self.coarse_code = self.anchor_code = None
        self.tag = f"{f_in / 1e6:.0f}" + ("" if temperature is None else f"_t{temperature:g}")
        if step != LOCK_STEP:
            self.tag += f"_{step * 1e12:g}ps"

    def _simulate(self, name, code, switched, stop):
        return simulate(self.header, self.netlist, self.folder, f"{name}_{self.tag}_{code}", self.f_in, code, switched,
                        stop, step=self.step, temperature=self.temperature, converters=self.converters,
                        cells="whole")

    def free_running(self, code):
        """Parked output frequency at code."""
        if code not in self.parked:
            expected = TRIM_TARGET * self.f_in / RATIO
            for name in ("parked", "parked_longer"):
                settle = PARKED_SETTLE_CYCLES / expected
                stop = settle + 1.2 * PARKED_CYCLES / expected
                waves = self._simulate(name, code, False, stop)
                edges = output_edges(waves, settle)
                if len(edges) >= PARKED_CYCLES // 2 or len(edges) < 2:
                    break
                # A code far below the target parks too slowly for the run, so run again at its own rate
                expected = measure.frequency(edges)
            if len(edges) < PARKED_CYCLES // 2:
                raise measure.MeasureError(f"parked code {code}: {len(edges)} output edges")
            self.parked[code] = measure.frequency(edges[:PARKED_CYCLES + 1])
            _note(self.folder, f"parked {self.tag} code {code}: {self.parked[code] / 1e9:.4f} GHz")
        return self.parked[code]

    def locked(self, code):
        """The lock test with the injection switched at f_in: an exact count and edges that hold their phase.

        Unless the divider keeps exact counts, a test whose counted edges already spread too far ends
        early, unlocked and without a count.
        """
        if code not in self.switched:
            stop = (SETTLE_CYCLES + COUNT_CYCLES + SPARE_CYCLES) * RATIO / self.f_in
            judge = simulate_lock(self.header, self.netlist, self.folder, f"switched_{self.tag}_{code}", self.f_in,
                                  code, stop, step=self.step, early=not self.exact_counts,
                                  note=lambda text: _note(self.folder, f"switched {self.tag} code {code}: {text}"),
                                  temperature=self.temperature, converters=self.converters, cells=self.cells)
            waves = judge.waves
            if judge.difference is None:
                self.switched[code] = False
                _note(self.folder, f"switched {self.tag} code {code}: stopped at {waves['time'][-1] * 1e9:.2f} ns, "
                                   f"counted edges spread over {judge.spread:.3f} input periods, not locked")
                return False
            inputs, outputs = input_edges(waves), output_edges(waves)
            difference = self.counts[code] = judge.difference
            note = f"switched {self.tag} code {code}: {difference:+d} input edges"
            if difference == 0:
                self.wander[code] = edge_wander(inputs, outputs)
                note += f", edges within {self.wander[code]:.3f} input periods"
            self.switched[code] = difference == 0 and self.wander[code] <= WANDER_LIMIT
            if self.switched[code]:
                self.power[code] = measure.mean_power(waves["time"], waves["vdiv"], waves["idiv"],
                                                      outputs[SETTLE_CYCLES], outputs[SETTLE_CYCLES + COUNT_CYCLES])
                self.ripple[code] = bias_ripple(waves["time"], waves["vb"], outputs)
            _note(self.folder, note + ("" if self.switched[code] else ", not locked"))
        return self.switched[code]

    def pattern(self, code):
        """Whether a code that failed its lock test did so by a count that a counter takes for lock."""
        if self.locked(code):
            raise TrimError(f"code {code} locks")
        if code not in self.counts:
            raise TrimError(f"code {code}: its lock test ended early, with no count")
        return abs(self.counts[code]) <= PATTERN_COUNT

    def chirp(self, code, rate, reach):
        """Input frequency at which code leaves lock on a chirp from f_in at rate (Hz/s), or None within reach.

        A divider that starts late can make fewer than its settle cycles before the chirp begins, so
        such a chirp runs once more with twice the hold.
        """
        hold = (SETTLE_CYCLES + HOLD_SPARE_CYCLES) * RATIO / self.f_in
        for attempt in range(2):
            name = f"chirp_{'up' if rate > 0 else 'down'}{'_longer' if attempt else ''}_{self.tag}_{code}"
            stop = hold + reach / abs(rate) + 2 * RATIO / self.f_in
            waves = simulate(self.header, self.netlist, self.folder, name, self.f_in, code, True, stop,
                             step=self.step, rate=rate, hold=hold, temperature=self.temperature,
                             converters=self.converters, cells="whole")
            held = np.count_nonzero(output_edges(waves) <= hold)
            if held > SETTLE_CYCLES or attempt:
                break
            _note(self.folder, f"chirp {self.tag} code {code} at {rate / 1e18:+g} GHz/ns: {held} output edges "
                               f"before the chirp, run again with a hold of {2 * hold * 1e9:.2f} ns")
            hold *= 2
        slip = chirp_slip(input_edges(waves), output_edges(waves), self.f_in, rate, hold)
        _note(self.folder, f"chirp {self.tag} code {code} at {rate / 1e18:+g} GHz/ns: "
                           + ("no slip" if slip is None else f"slip at {slip / 1e9:.4f} GHz"))
        return slip

    def coarse(self):
        if self.coarse_code is None:
            self.coarse_code = nearest_code(self.free_running, TRIM_TARGET * self.f_in / RATIO)
        return self.coarse_code

    def window(self):
        """Coarse code, the anchor nearest it, and the run of locked codes around the anchor."""
        self.anchor_code = anchor(self.locked, self.coarse())
        return window_from(self.locked, self.anchor_code)

    def window_near(self, low, high, follow=False):
        return window_near(self.locked, low, high, follow=follow)


def trim(header, netlist, folder, f_in, **options):
    """The logic's trim code at f_in: coarse trim, anchor, window and placement, each logged."""
    divider = Divider(header, netlist, folder, f_in, **options)
    low, high = divider.window()
    code = place(low, high, sixteenths(f_in))
    _note(folder, f"coarse {divider.coarse_code}, anchor {divider.anchor_code}, lock window {low} to {high}, "
                  f"placed {code}")
    return code
