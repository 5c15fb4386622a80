"""The control logic's band rule, for every bench that picks a band as the logic would."""

import math
import numbers
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "elvquad_ctrl.sv"

BANDS = 8
FASTEST = 0
SLOWEST = BANDS - 1
PRESCALE = 16
COUNT_BITS = 10

# CAUSE_BAND in the logic's STATUS register
CAUSE_BAND = 1

# Edge presets: vctrl at VDD/2 + 25 mV above band 0, VDD/2 - 25 mV below band 7
RAISED = 1
LOWERED = -1

# Each reach is counted at the top of the reference range, where a given pull is the fewest counts, so a
# band taken at 350 MHz can always reach its target as well
TOP_TARGET_HZ = PRESCALE * 400e6

# What 25 mV of vctrl moves each end band, from VDD/2 to the window's edge on the side where that band
# can lie beyond the target: (frequency at VDD/2, frequency at the edge) by condition. vco bench on the
# schematic, commit 833dabb.
PULLS = {
    "fast": {"ss at 0 C": (5.779e9, 7.018e9)},
    "slow": {"ff at 105 C": (6.837e9, 6.028e9)},
}


class BandError(ValueError):
    pass


class CalibrationFailure(RuntimeError):
    """No band within reach of the target, where the logic sets CAL_FAIL with CAUSE_BAND."""

    cause = CAUSE_BAND


@dataclass(frozen=True)
class Reach:
    """Reach fields of the REACH register, in 1/2**shift of the count window."""
    fast: int
    slow: int
    shift: int

    def counts(self, window):
        """Counts below (band 0) and above (band 7) the window that are still within reach: fewer than these."""
        return (window * self.fast) >> self.shift, (window * self.slow) >> self.shift


@dataclass
class Choice:
    band: int
    edge: int = 0
    tried: dict = field(default_factory=dict)


def rtl_values(path=RTL):
    """The localparams of the RTL that the rule needs, by name; a missing one raises."""
    text = Path(path).read_text()
    values = {name: int(value) for name, value in
              re.findall(r"(?m)^\s*localparam\s+logic\s*\[\d+:0\]\s+(RESET_\w+)\s*=\s*\d+'d(\d+)\s*;", text)}
    values |= {name: int(value) for name, value in
               re.findall(r"(?m)^\s*localparam\s+int\s+(REACH_SHIFT)\s*=\s*(\d+)\s*;", text)}
    missing = [name for name in ("RESET_FAST_REACH", "RESET_SLOW_REACH", "RESET_COUNT_WINDOW", "REACH_SHIFT")
               if name not in values]
    if missing:
        raise BandError(f"{path}: no {', '.join(missing)}")
    return values


def reset_reach(path=RTL):
    values = rtl_values(path)
    return Reach(values["RESET_FAST_REACH"], values["RESET_SLOW_REACH"], values["REACH_SHIFT"])


def reset_window(path=RTL):
    return rtl_values(path)["RESET_COUNT_WINDOW"]


def reach_field(pull_hz, shift, target_hz=TOP_TARGET_HZ, bits=8):
    """The REACH field for a pull of pull_hz at the ring: its share of the target in 1/2**shift."""
    if not (isinstance(pull_hz, numbers.Real) and math.isfinite(pull_hz) and pull_hz > 0):
        raise BandError(f"a pull of {pull_hz!r} Hz")
    value = math.floor(pull_hz / target_hz * 2 ** shift)
    if not 0 < value < 2 ** bits:
        raise BandError(f"a pull of {pull_hz / 1e9:.3f} GHz gives the field {value}, outside {bits} bits")
    return value


def least_pull(pulls):
    """The smallest move between VDD/2 and the edge over the conditions given, in Hz."""
    if not pulls:
        raise BandError("no pull figures")
    moves = [abs(edge - centre) for centre, edge in pulls.values()]
    if not all(math.isfinite(move) and move > 0 for move in moves):
        raise BandError(f"pull figures {pulls}")
    return min(moves)


def reach_from_pulls(pulls=PULLS, shift=None):
    shift = rtl_values()["REACH_SHIFT"] if shift is None else shift
    return Reach(reach_field(least_pull(pulls["fast"]), shift), reach_field(least_pull(pulls["slow"]), shift), shift)


def count(frequency, target, window=None):
    """The prescaler's count over the window for a ring at frequency, with the target at 16 f_ref."""
    window = reset_window() if window is None else window
    for name, value in (("frequency", frequency), ("target", target)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise BandError(f"the ring's {name} is {value!r}")
    return round(window * frequency / target)


def checked(value, band):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise BandError(f"band {band}: the count {value!r} is not a whole number")
    if not 0 <= value < 2 ** COUNT_BITS:
        raise BandError(f"band {band}: the count {value} is outside the logic's {COUNT_BITS} bits")
    return int(value)


def search(counts, window=None, reach=None):
    """The band that the logic settles on, from the counts of the bands it tries.

    counts is a sequence of eight counts or a function of the band that gives one, called once for each
    band that the search tries. Returns a Choice, whose edge is RAISED or LOWERED for an end band taken
    beyond the bracket. No band within reach raises CalibrationFailure.
    """
    window = reset_window() if window is None else window
    reach = reset_reach() if reach is None else reach
    read = counts if callable(counts) else counts.__getitem__
    tried = {}

    def count_of(band):
        if band not in tried:
            try:
                value = read(band)
            except (IndexError, KeyError, TypeError) as error:
                raise BandError(f"band {band}: no count ({error})") from None
            tried[band] = checked(value, band)
        return tried[band]

    # Three bits, slowest band whose count still reaches the window
    code = 0
    for bit in (4, 2, 1):
        if count_of(code | bit) >= window:
            code |= bit
    fast_reach, slow_reach = reach.counts(window)

    if code == SLOWEST:
        beyond = tried[SLOWEST] - window
        if beyond == 0:
            return Choice(SLOWEST, 0, tried)
        if beyond < slow_reach:
            return Choice(SLOWEST, LOWERED, tried)
        raise CalibrationFailure(f"calibration failure (cause {CAUSE_BAND}): the slowest band counts "
                                 f"{tried[SLOWEST]} of {window}, {beyond} above, and its reach is {slow_reach - 1}")
    if code == FASTEST and count_of(FASTEST) < window:
        short = window - tried[FASTEST]
        if short < fast_reach:
            return Choice(FASTEST, RAISED, tried)
        raise CalibrationFailure(f"calibration failure (cause {CAUSE_BAND}): the fastest band counts "
                                 f"{tried[FASTEST]} of {window}, {short} below, and its reach is {fast_reach - 1}")

    # The next slower band is always the last one that failed; a tie keeps the faster
    slower = code + 1
    if window - tried[slower] < tried[code] - window:
        return Choice(slower, 0, tried)
    return Choice(code, 0, tried)


def search_ring(target, frequency_of, window=None, reach=None):
    """search() on a ring whose band gives frequency_of(band) at the preset, for a target of 16 f_ref."""
    window = reset_window() if window is None else window
    try:
        return search(lambda band: count(frequency_of(band), target, window), window, reach)
    except CalibrationFailure as error:
        raise CalibrationFailure(f"{error}, for {target / 1e9:.3f} GHz") from None


def main():
    """The REACH fields from the pull figures above, as the RTL's reset values should hold them."""
    found = reach_from_pulls()
    held = reset_reach()
    window = reset_window()
    for name in ("fast", "slow"):
        pull = least_pull(PULLS[name])
        print(f"{name}: least pull {pull / 1e9:.3f} GHz, field {getattr(found, name)}, "
              f"RTL {getattr(held, name)}, {found.counts(window)[name == 'slow'] - 1} counts at a window of {window}")
    return 0 if found == held else 1


if __name__ == "__main__":
    sys.exit(main())
