"""Edge times, frequency, phase error, duty, quadrature and power from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, signal


def _window(times, start, stop):
    keep = np.ones(times.shape, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def crossings(time, signal, level, rising=True, start=None, stop=None):
    """Times at which the signal crosses level, rising or falling, by linear interpolation."""
    time, signal = _trace(time, signal)
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    times = time[index] + share * (time[index + 1] - time[index])
    return _window(times, start, stop)


def differential_crossings(time, positive, negative, rising=True, start=None, stop=None):
    """Times at which positive - negative crosses zero."""
    time, positive = _trace(time, positive)
    _, negative = _trace(time, negative)
    return crossings(time, positive - negative, 0.0, rising, start, stop)


def _enough(edges, count, what):
    if len(edges) < count:
        raise MeasureError(f"{what}: {len(edges)} edges, at least {count} needed")


def frequency(edges):
    """Mean frequency of a train of rising edges, from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    _enough(edges, 2, "frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, signal, level, start=None, stop=None):
    """Mean duty cycle in percent over the whole periods between the first and last rising edges."""
    rises = crossings(time, signal, level, True, start, stop)
    _enough(rises, 2, "duty")
    falls = crossings(time, signal, level, False, rises[0], rises[-1])
    if len(falls) != len(rises) - 1:
        raise MeasureError(f"duty: {len(falls)} falling edges between {len(rises)} rising ones")
    high = falls - rises[:-1]
    return 100.0 * np.sum(high) / (rises[-1] - rises[0])


def phase_errors(reference, feedback):
    """fb edge minus the nearest ref edge, for every ref edge that has one within half a period.

    A positive error means fb lags ref. Returns (ref edge times, errors).
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    _enough(reference, 2, "phase error, ref")
    _enough(feedback, 1, "phase error, fb")
    half = 0.5 * np.median(np.diff(reference))
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1) if len(feedback) > 1 else np.zeros(len(reference), int)
    nearest = feedback[index]
    if len(feedback) > 1:
        earlier = feedback[index - 1]
        nearest = np.where(np.abs(earlier - reference) < np.abs(nearest - reference), earlier, nearest)
    errors = nearest - reference
    keep = np.abs(errors) <= half
    if not np.any(keep):
        raise MeasureError("phase error: no fb edge within half a period of any ref edge")
    return reference[keep], errors[keep]


def spacings(time, phases, level, start=None, stop=None):
    """Mean spacing in degrees from each phase's rising edge to the next phase's, and the mean period.

    phases is a list of four signals in order 0, 90, 180, 270, and the spacings run 0 to 90, 90 to
    180, 180 to 270 and 270 to 0. Each spacing is averaged over the window.
    """
    if len(phases) != 4:
        raise MeasureError(f"quadrature needs four phases, got {len(phases)}")
    edges = [crossings(time, signal, level, True, start, stop) for signal in phases]
    for edge in edges:
        _enough(edge, 3, "quadrature")
    period = np.mean([np.mean(np.diff(edge)) for edge in edges])
    found = []
    for index in range(4):
        first, second = edges[index], edges[(index + 1) % 4]
        # Spacing of each first-phase edge to the next edge of the following phase
        after = np.searchsorted(second, first, side="right")
        valid = after < len(second)
        if not np.any(valid):
            raise MeasureError("quadrature: a phase has no edge after another")
        spacing = np.mean(second[after[valid]] - first[valid])
        found.append(360.0 * spacing / period)
    return np.array(found), period


def quadrature(time, phases, level, start=None, stop=None):
    """Largest deviation in degrees of the spacing between successive phases from 90, and the mean period."""
    found, period = spacings(time, phases, level, start, stop)
    return float(np.max(np.abs(found - 90.0))), period


def duties(time, phases, level, start=None, stop=None):
    """Duty cycle in percent of each phase, in the order given."""
    if not phases:
        raise MeasureError("duty needs at least one phase")
    return np.array([duty(time, signal, level, start, stop) for signal in phases])


def duty_extremes(time, phases, level, start=None, stop=None):
    """Lowest and highest duty cycle in percent over the given phases."""
    values = duties(time, phases, level, start, stop)
    return float(np.min(values)), float(np.max(values))


def slope_at_crossings(time, signal, level=0.0, start=None, stop=None):
    """Mean |dV/dt| in V/s where the signal crosses level, both directions."""
    time, signal = _trace(time, signal)
    derivative = np.gradient(signal, time)
    found = []
    for rising in (True, False):
        for moment in crossings(time, signal, level, rising, start, stop):
            found.append(abs(np.interp(moment, time, derivative)))
    _enough(found, 1, "slope")
    return float(np.mean(found))


def mean_power(time, voltage, current, start, stop):
    """Mean power delivered by a supply source, from ngspice's current into its positive terminal."""
    time, voltage = _trace(time, voltage)
    _, current = _trace(time, current)
    if start is None or stop is None or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start} to {stop} is not inside the run")
    grid = np.linspace(start, stop, 4001)
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def drift(errors, count=5):
    """Mean of the last count errors less the mean of the count before."""
    errors = np.asarray(errors, dtype=float)
    _enough(errors, 2 * count, "drift")
    return float(np.mean(errors[-count:]) - np.mean(errors[-2 * count:-count]))


def mean_value(time, signal, start, stop):
    """Time average of a sampled signal from start to stop, over every sample inside (a pump's mean current)."""
    time, signal = _trace(time, signal)
    if start is None or stop is None or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging window {start} to {stop} is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, points) / (stop - start))


def settled_frequency(edges, start=None):
    """Frequency that a train of rising edges settles to, from a fit of its periods to T + A exp(-t / tau).

    tau is searched up to four times the span. A train that still drifts at that end, or that would
    settle more than 5 % away from its last period, raises.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("settled frequency: edges must be a finite list of times")
    if start is not None:
        edges = edges[edges >= start]
    _enough(edges, 9, "settled frequency")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("settled frequency: edges must rise in time")
    moments = 0.5 * (edges[:-1] + edges[1:]) - edges[0]

    def fit(tau):
        basis = np.column_stack([np.ones_like(moments), np.exp(-moments / tau)])
        coefficients = np.linalg.lstsq(basis, periods, rcond=None)[0]
        return np.sum((basis @ coefficients - periods) ** 2), coefficients

    # coarse grid in log tau, then golden-section search between the best point's neighbours
    logs = np.linspace(np.log(moments[-1] / 100), np.log(4 * moments[-1]), 81)
    index = int(np.argmin([fit(np.exp(value))[0] for value in logs]))
    low, high = logs[max(index - 1, 0)], logs[min(index + 1, len(logs) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(np.exp(left))[0] < fit(np.exp(right))[0]:
            high = right
        else:
            low = left
    final, amplitude = fit(np.exp(0.5 * (low + high)))[1]
    if index == len(logs) - 1 and abs(amplitude) > 1e-3 * final:
        raise MeasureError(f"settled frequency: the periods still drift after {moments[-1]:.3g} s")
    if not abs(final - periods[-1]) <= 0.05 * periods[-1]:
        raise MeasureError("settled frequency: the fit settles more than 5 % away from the last period")
    return float(1.0 / final)
