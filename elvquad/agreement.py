"""Gap between two phase-step responses read on the same reference edges."""

import numpy as np

from .measure import MeasureError

# Two runs' reference periods may differ by this share and still make one time axis
PERIOD_TOLERANCE = 1e-3


def response(moments, errors, period, what):
    """One run's phase errors, checked to be finite and at consecutive ref edges one period apart."""
    moments = np.asarray(moments, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if moments.ndim != 1 or moments.shape != errors.shape or len(errors) < 3:
        raise MeasureError(f"{what}: moments and errors must be one list each, of one length and three at least")
    if not (np.all(np.isfinite(moments)) and np.all(np.isfinite(errors))):
        raise MeasureError(f"{what}: a moment or an error is not finite")
    if not np.allclose(np.diff(moments), period, rtol=PERIOD_TOLERANCE, atol=0):
        raise MeasureError(f"{what}: the ref edges are not consecutive at {period * 1e9:.4f} ns")
    return moments, errors


def response_gap(transistors, model, period):
    """Largest |model - transistors| over the transistor run, in percent of its step.

    transistors and model are (moments, errors), each from its own run's first ref edge with the pump
    on, so edge k of one is edge k of the other, and their time axis is k periods from that edge. The
    step is the transistors' first error. The model must hold an error at every edge of the transistor
    run. Returns the gap in percent and the time from the first edge at which it is largest, in s.
    """
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"response gap: bad period {period}")
    _, measured = response(*transistors, period, "transistors")
    _, modelled = response(*model, period, "model")
    if len(modelled) < len(measured):
        raise MeasureError(f"response gap: the model has {len(modelled)} edges, the transistors {len(measured)}")
    step = abs(measured[0])
    if step == 0:
        raise MeasureError("response gap: the transistors start at zero error")
    gaps = np.abs(modelled[:len(measured)] - measured)
    index = int(np.argmax(gaps))
    return float(100 * gaps[index] / step), float(index * period)
