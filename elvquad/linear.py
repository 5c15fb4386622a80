"""Sampled linear charge-pump loop: the phase-step response that the transistor loop is held to."""

import numpy as np
from scipy.linalg import expm

from .measure import MeasureError


def phase_step(step, kvco, icp, r, cz, cp, divide, f_ref, cycles):
    """fb lag in seconds at each of cycles reference edges, after fb starts step seconds behind ref.

    At every ref edge the pump puts a charge of icp times the lag onto Cp, and between edges the
    filter relaxes and the ring's frequency offset kvco * vctrl walks fb back. kvco is in Hz/V.
    """
    values = {"kvco": kvco, "icp": icp, "r": r, "cz": cz, "cp": cp, "divide": divide, "f_ref": f_ref}
    bad = [name for name, value in values.items() if not np.isfinite(value) or value <= 0]
    if bad or not np.isfinite(step) or cycles < 2:
        raise MeasureError(f"linear loop: bad inputs {', '.join(bad) or 'step or cycles'}")

    # states: vctrl, Cz node (both deviations from lock) and fb's lag
    a = np.array([[-1 / (r * cp), 1 / (r * cp), 0.0],
                  [1 / (r * cz), -1 / (r * cz), 0.0],
                  [-kvco / (divide * f_ref), 0.0, 0.0]])
    period = expm(a / f_ref)
    state = np.array([0.0, 0.0, step])
    lags = []
    for _ in range(cycles):
        lags.append(state[2])
        state[0] += icp * state[2] / cp
        state = period @ state
    return np.array(lags)


def first_zero(times, errors):
    """Time of the first sign change of errors, by linear interpolation, from times[0]."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or len(times) < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("zero crossing: times and errors must be finite and of one length")
    if errors[0] == 0:
        raise MeasureError("zero crossing: the response starts at zero")
    changed = np.flatnonzero(np.sign(errors[1:]) != np.sign(errors[0]))
    if len(changed) == 0:
        raise MeasureError("zero crossing: the response never crosses zero")
    index = changed[0]
    before, after = errors[index], errors[index + 1]
    share = before / (before - after)
    return float(times[index] + share * (times[index + 1] - times[index]) - times[0])


def undershoot(errors):
    """Largest excursion past zero, on the other side from the step, as a positive number."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise MeasureError("undershoot: needs a finite response that starts off zero")
    return float(max(0.0, -np.min(errors * np.sign(errors[0]))))


def gap_percent(measured, expected):
    """|measured - expected| in percent of expected."""
    if not np.isfinite(measured) or not np.isfinite(expected) or expected == 0:
        raise MeasureError(f"gap: cannot compare {measured} with {expected}")
    return float(100 * abs(measured - expected) / abs(expected))
