"""Sampled linear charge-pump loop: the phase-step response that the transistor loop is held to."""

import numpy as np
from scipy.linalg import expm

from .measure import MeasureError


def relaxation(step, kvco, icp, r, cz, cp, divide, f_ref, cycles):
    """The loop's state moved over one reference period with the pump off, after checking the inputs.

    The states are vctrl and the Cz node, both deviations from lock, and fb's lag. kvco is in Hz/V.
    """
    values = {"kvco": kvco, "icp": icp, "r": r, "cz": cz, "cp": cp, "divide": divide, "f_ref": f_ref}
    bad = [name for name, value in values.items() if not np.isfinite(value) or value <= 0]
    if bad or not np.isfinite(step) or cycles < 2:
        raise MeasureError(f"linear loop: bad inputs {', '.join(bad) or 'step or cycles'}")
    a = np.array([[-1 / (r * cp), 1 / (r * cp), 0.0],
                  [1 / (r * cz), -1 / (r * cz), 0.0],
                  [-kvco / (divide * f_ref), 0.0, 0.0]])
    return expm(a / f_ref)


def phase_step(step, kvco, icp, r, cz, cp, divide, f_ref, cycles):
    """fb lag in seconds at each of cycles reference edges, after fb starts step seconds behind ref.

    At every ref edge the pump puts a charge of icp times the lag onto Cp, and between edges the
    filter relaxes and the ring's frequency offset kvco * vctrl walks fb back. kvco is in Hz/V.
    """
    period = relaxation(step, kvco, icp, r, cz, cp, divide, f_ref, cycles)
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


def _sampled_loop(kvco, icp, r, cz, cp, divide, f_ref, pole):
    """State matrices of the loop sampled at the ref edges, from ref's phase to fb's, in seconds.

    States are vctrl, the Cz node, vreg where the regulator has a pole, and fb's advance.
    """
    values = {"kvco": kvco, "icp": icp, "r": r, "cz": cz, "cp": cp, "divide": divide, "f_ref": f_ref}
    if pole is not None:
        values["pole"] = pole
    bad = [name for name, value in values.items() if not np.isfinite(value) or value <= 0]
    if bad:
        raise MeasureError(f"linear loop: bad inputs {', '.join(bad)}")

    gain = kvco / (divide * f_ref)
    if pole is None:
        a = np.array([[-1 / (r * cp), 1 / (r * cp), 0.0],
                      [1 / (r * cz), -1 / (r * cz), 0.0],
                      [gain, 0.0, 0.0]])
    else:
        corner = 2 * np.pi * pole
        a = np.array([[-1 / (r * cp), 1 / (r * cp), 0.0, 0.0],
                      [1 / (r * cz), -1 / (r * cz), 0.0, 0.0],
                      [corner, 0.0, -corner, 0.0],
                      [0.0, 0.0, gain, 0.0]])
    size = len(a)
    charge = np.zeros(size)
    charge[0] = icp / cp
    output = np.zeros(size)
    output[-1] = 1.0

    # each ref edge adds icp times the lag to Cp, then the loop runs freely for one period
    period = expm(a / f_ref)
    return period @ (np.eye(size) - np.outer(charge, output)), period @ charge, output


def closed_loop(frequencies, kvco, icp, r, cz, cp, divide, f_ref, pole=None):
    """|fb / ref| of the sampled loop at each frequency, below half the reference."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or np.any(frequencies <= 0) or np.any(frequencies >= f_ref / 2):
        raise MeasureError("closed loop: frequencies must lie between 0 and half the reference")
    state, drive, output = _sampled_loop(kvco, icp, r, cz, cp, divide, f_ref, pole)
    eye = np.eye(len(state))
    points = np.exp(2j * np.pi * frequencies / f_ref)
    return np.array([abs(output @ np.linalg.solve(point * eye - state, drive)) for point in points])


def bandwidth_and_peaking(kvco, icp, r, cz, cp, divide, f_ref, pole=None, points=3000):
    """Closed loop's -3 dB frequency in Hz and its peaking in dB."""
    frequencies = np.geomspace(1e4, 0.499 * f_ref, points)
    response = 20 * np.log10(closed_loop(frequencies, kvco, icp, r, cz, cp, divide, f_ref, pole))
    if not np.all(np.isfinite(response)):
        raise MeasureError("closed loop: the response is not finite")
    if abs(response[0]) > 0.01:
        raise MeasureError(f"closed loop: {response[0]:.3f} dB at {frequencies[0]:.0f} Hz, not unity")
    below = np.flatnonzero(response < -10 * np.log10(2))
    if len(below) == 0:
        raise MeasureError("closed loop: the response never falls 3 dB below half the reference")
    index = below[0]
    level = -10 * np.log10(2)
    share = (response[index - 1] - level) / (response[index - 1] - response[index])
    logs = np.log(frequencies[index - 1:index + 1])
    bandwidth = float(np.exp(logs[0] + share * (logs[1] - logs[0])))
    return bandwidth, float(max(0.0, response.max()))


def current_for_bandwidth(target, kvco, r, cz, cp, divide, f_ref, pole=None, low=1e-6, high=100e-6, tolerance=1e-3):
    """Pump current in A that gives the closed loop a -3 dB frequency of target Hz, by bisection on its log.

    The bandwidth rises with the current, so a target outside what low and high give is an error.
    """
    if not (np.isfinite(target) and 0 < target < f_ref / 2 and 0 < low < high):
        raise MeasureError(f"pump current: bad target {target} or bounds {low}, {high}")

    def bandwidth(current):
        return bandwidth_and_peaking(kvco, current, r, cz, cp, divide, f_ref, pole)[0]

    if not bandwidth(low) < target < bandwidth(high):
        raise MeasureError(f"pump current: {target / 1e6:.2f} MHz lies outside {low * 1e6:g} to {high * 1e6:g} uA")
    while high / low > 1 + tolerance:
        middle = np.sqrt(low * high)
        if bandwidth(middle) < target:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def slowest_mode(step, kvco, icp, r, cz, cp, divide, f_ref, cycles):
    """fb's lag at each ref edge after a phase step, as in phase_step, and the part of it that the loop's
    slowest mode carries, both in seconds.

    An overdamped loop settles onto its slowest mode, whose tail sets the drift of a settled loop; the
    rest is the transient still fading.
    """
    kick = np.eye(3)
    kick[0, 2] += icp / cp
    cycle = relaxation(step, kvco, icp, r, cz, cp, divide, f_ref, cycles) @ kick
    roots, vectors = np.linalg.eig(cycle)
    slowest = int(np.argmax(np.abs(roots)))
    if abs(roots[slowest].imag) > 1e-12 or not abs(roots[slowest]) < 1:
        raise MeasureError(f"linear loop: the slowest mode {roots[slowest]} is not a real decay")
    weights = np.linalg.solve(vectors, np.array([0.0, 0.0, step]))
    index = np.arange(cycles)
    parts = vectors[2][:, None] * weights[:, None] * roots[:, None] ** index
    return np.real(parts.sum(axis=0)), np.real(parts[slowest])
