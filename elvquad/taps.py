"""Spacing of the ring's two taps in ring cycles, from their sampled outputs."""

import numpy as np

from elvquad import measure

# Whole ring cycles that a spacing needs, four transitions each
MIN_CYCLES = 8


def transitions(time, first, second, level, start=None):
    """Both taps' transitions of either sense from start on, in time order: their times, which tap made
    each (0 or 1) and whether it rose."""
    times, taps, rising = [], [], []
    for tap, signal in enumerate((first, second)):
        for sense in (True, False):
            found = measure.crossings(time, signal, level, sense, start=start)
            times.append(found)
            taps.append(np.full(found.size, tap))
            rising.append(np.full(found.size, sense))
    times, taps, rising = (np.concatenate(values) for values in (times, taps, rising))
    order = np.argsort(times, kind="stable")
    return times[order], taps[order], rising[order]


def spacing(time, first, second, level, start=None, cycles=MIN_CYCLES):
    """Gaps between the two taps in ring cycles.

    Each transition is measured against its own cycle, the time to the same tap's like transition four
    transitions later, so the regulator's slow tail does not enter. Returns least and greatest, the gaps
    from a transition to the next one of the other tap; widest, the longest stretch between two
    transitions of one tap, which is the smallest wander of fb's sampling phase that crosses both taps
    wherever it starts; and gaps, the four mean gaps of a cycle from the first tap's rising transition.
    Taps that do not alternate, or fewer than cycles whole cycles, raise.
    """
    times, taps, rising = transitions(time, first, second, level, start)
    repeated = np.flatnonzero(taps[1:] == taps[:-1])
    if repeated.size:
        raise measure.MeasureError(f"two transitions of one tap in a row at {times[repeated[0] + 1] * 1e9:.3f} ns, "
                                   "so the taps do not alternate")
    count = times.size - 4
    if count < 4 * cycles:
        raise measure.MeasureError(f"{times.size} tap transitions, {4 * (cycles + 1)} needed")
    cycle = times[4:] - times[:-4]
    gaps = (times[1:count + 1] - times[:count]) / cycle
    widest = (times[2:count + 2] - times[:count]) / cycle
    first_rise = int(np.flatnonzero((taps == 0) & rising)[0])
    whole = (count - first_rise) // 4
    means = gaps[first_rise:first_rise + 4 * whole].reshape(whole, 4).mean(axis=0)
    return {"least": float(gaps.min()), "greatest": float(gaps.max()), "widest": float(widest.max()),
            "gaps": [float(value) for value in means]}


class NoSpan(measure.MeasureError):
    """No band of a band table spans the target."""


def operating_point(bands, points, table, target):
    """A band and vctrl that put the ring at target on a band table (a row of frequencies at points for each
    band): of the bands whose window spans target, the one whose centre lies nearest, and vctrl on its row
    by linear interpolation. A target that no band spans raises."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(bands), len(points)):
        raise measure.MeasureError(f"a band table of shape {table.shape} for {len(bands)} bands and {len(points)} points")
    if np.any(np.diff(table, axis=1) <= 0):
        raise measure.MeasureError("a band does not rise with vctrl")
    spanning = [row for row in range(len(bands)) if table[row, 0] <= target <= table[row, -1]]
    if not spanning:
        raise NoSpan(f"no band spans {target / 1e9:.3f} GHz")
    row = min(spanning, key=lambda index: abs(table[index, len(points) // 2] - target))
    return bands[row], float(np.interp(target, table[row], points))
