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

# Edge presets: vctrl at VDD/2 + 25 mV above band 0, VDD/2 - 25 mV below band 7, or half as far with
# preset_half. A choice's edge is the preset's share of the whole edge, signed.
RAISED = 1
LOWERED = -1
HALF = 0.5

# Band 0 can lie below the target only at the top of the reference range, and band 7 above it only at the
# bottom, in any condition where the ring covers the range at all. So each end's reach is counted at its
# own end of the range, and taken over the conditions at which that band lies beyond that end.
FAST_TARGET_HZ = PRESCALE * 400e6
SLOW_TARGET_HZ = PRESCALE * 350e6

# What 25 mV of vctrl moves each end band, from VDD/2 to the window's edge on the side where that band
# can lie beyond the target: (frequency at VDD/2, frequency at VDD/2 +- 25 mV) by condition. vco bench on
# the schematic, commit e447f28.
PULLS = {
    "fast": {"tt": (9.1673e9, 10.4195e9), "ss": (6.3311e9, 7.1139e9), "ff": (13.5501e9, 15.2157e9),
             "ss at 0 C": (5.9588e9, 6.9852e9), "ff at 105 C": (13.3530e9, 14.6039e9)},
    "slow": {"tt": (3.6217e9, 3.0881e9), "ss": (2.3459e9, 2.0365e9), "ff": (5.9058e9, 5.0846e9),
             "ss at 0 C": (2.1689e9, 1.7822e9), "ff at 105 C": (5.9347e9, 5.3015e9)},
}
PULL_STEP_V = 0.025

# Where the filter's edge presets land from VDD/2, in volts: preset_high for band 0, preset_low for
# band 7. make preset-levels on commit 4852b3a, schematic.
EDGE_LEVELS = {
    "fast": {"tt": 25.114e-3, "ss": 21.759e-3, "ff": 27.463e-3, "ss at 0 C": 23.156e-3, "ff at 105 C": 26.868e-3},
    "slow": {"tt": -24.840e-3, "ss": -24.367e-3, "ff": -25.598e-3, "ss at 0 C": -23.901e-3,
             "ff at 105 C": -25.529e-3},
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
    """The localparams of the RTL that the rule needs, by name; a missing one raises. The reaches are the REACH
    register's reset values, so the rule here and the logic's cannot disagree."""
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


def reach_field(pull_hz, shift, target_hz, bits=8):
    """The REACH field for a pull of pull_hz at the ring: its share of the target in 1/2**shift."""
    if not (isinstance(pull_hz, numbers.Real) and math.isfinite(pull_hz) and pull_hz > 0):
        raise BandError(f"a pull of {pull_hz!r} Hz")
    value = math.floor(pull_hz / target_hz * 2 ** shift)
    if not 0 < value < 2 ** bits:
        raise BandError(f"a pull of {pull_hz / 1e9:.3f} GHz gives the field {value}, outside {bits} bits")
    return value


def edge_pulls(pulls=PULLS, levels=EDGE_LEVELS):
    """Each condition's (frequency at VDD/2, frequency at the measured edge preset), the pull scaled from
    PULL_STEP_V to the edge level; a condition without a level raises."""
    scaled = {}
    for name, (centre, edge) in pulls.items():
        level = levels.get(name)
        if not (isinstance(level, numbers.Real) and math.isfinite(level) and level != 0):
            raise BandError(f"{name}: an edge level of {level!r}")
        scaled[name] = (centre, centre + (edge - centre) * abs(level) / PULL_STEP_V)
    return scaled


def least_pull(pulls, beyond=None):
    """The smallest move between VDD/2 and the edge, in Hz, over the conditions whose frequency at VDD/2
    satisfies beyond, or over all of them where none does."""
    if not pulls:
        raise BandError("no pull figures")
    moves = {name: abs(edge - centre) for name, (centre, edge) in pulls.items()}
    if not all(math.isfinite(move) and move > 0 for move in moves.values()):
        raise BandError(f"pull figures {pulls}")
    used = [name for name, (centre, _) in pulls.items() if beyond is None or beyond(centre)]
    return min(moves[name] for name in used or moves)


def reach_from_pulls(pulls=PULLS, shift=None, levels=EDGE_LEVELS):
    """The REACH fields: band 0's least pull to its measured edge preset where it runs below 6.4 GHz, as a
    share of 6.4 GHz, and band 7's where it runs above 5.6 GHz, as a share of 5.6 GHz."""
    shift = rtl_values()["REACH_SHIFT"] if shift is None else shift
    fast = least_pull(edge_pulls(pulls["fast"], levels["fast"]), lambda centre: centre < FAST_TARGET_HZ)
    slow = least_pull(edge_pulls(pulls["slow"], levels["slow"]), lambda centre: centre > SLOW_TARGET_HZ)
    return Reach(reach_field(fast, shift, FAST_TARGET_HZ), reach_field(slow, shift, SLOW_TARGET_HZ), shift)


def count(frequency, target, window=None):
    """The prescaler's count over the window for a ring at frequency, with the target at 16 f_ref."""
    window = reset_window() if window is None else window
    for name, value in (("frequency", frequency), ("target", target)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise BandError(f"the ring's {name} is {value!r}")
    return round(window * frequency / target)


def edge_share(beyond, limit):
    """The share of the whole edge preset for an end band whose count lies beyond counts past the window,
    where limit is the first count beyond the reach: none within a quarter of the limit, half the edge up to
    three quarters of it, and the whole edge beyond, in the logic's integer steps."""
    quarter = limit >> 2
    if beyond < quarter:
        return 0
    return HALF if beyond < limit - quarter else 1


def checked(value, band):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise BandError(f"band {band}: the count {value!r} is not a whole number")
    if not 0 <= value < 2 ** COUNT_BITS:
        raise BandError(f"band {band}: the count {value} is outside the logic's {COUNT_BITS} bits")
    return int(value)


def search(counts, window=None, reach=None):
    """The band that the logic settles on, from the counts of the bands it tries.

    counts is a sequence of eight counts or a function of the band that gives one, called once for each
    band that the search tries. Returns a Choice, whose edge is RAISED or LOWERED, whole or times HALF, for an
    end band taken beyond the bracket with its edge preset (edge_share()). No band within reach raises
    CalibrationFailure.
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
            return Choice(SLOWEST, LOWERED * edge_share(beyond, slow_reach), tried)
        raise CalibrationFailure(f"calibration failure (cause {CAUSE_BAND}): the slowest band counts "
                                 f"{tried[SLOWEST]} of {window}, {beyond} above, and its reach is {slow_reach - 1}")
    if code == FASTEST and count_of(FASTEST) < window:
        short = window - tried[FASTEST]
        if short < fast_reach:
            return Choice(FASTEST, RAISED * edge_share(short, fast_reach), tried)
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
    for name, beyond in (("fast", lambda centre: centre < FAST_TARGET_HZ), ("slow", lambda centre: centre > SLOW_TARGET_HZ)):
        pull = least_pull(edge_pulls(PULLS[name], EDGE_LEVELS[name]), beyond)
        print(f"{name}: least pull {pull / 1e9:.3f} GHz, field {getattr(found, name)}, "
              f"RTL {getattr(held, name)}, {found.counts(window)[name == 'slow'] - 1} counts at a window of {window}")
    return 0 if found == held else 1


if __name__ == "__main__":
    sys.exit(main())
