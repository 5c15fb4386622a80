import numpy as np
import pytest

from elvquad import measure
from sizing import ring_spread

SUPPLY = 0.44


def point(frequency_hz=5e9, current_a=-2e-6, span_s=3e-9):
    time = np.arange(0, span_s, 0.5e-12)
    ring = SUPPLY * (np.mod(time * frequency_hz, 1.0) < 0.5)
    return {"time": time, "ring0": ring, "current": np.full_like(time, current_a)}


def test_known_frequency_and_current():
    ring_ghz, current_ua = ring_spread.evaluate(point(), SUPPLY)
    assert ring_ghz == pytest.approx(5.0, rel=1e-3)
    assert current_ua == pytest.approx(2.0, rel=1e-6)


def test_faster_ring_reads_faster():
    slow, _ = ring_spread.evaluate(point(frequency_hz=4e9), SUPPLY)
    fast, _ = ring_spread.evaluate(point(frequency_hz=8e9), SUPPLY)
    assert fast / slow == pytest.approx(2.0, rel=1e-3)


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        ring_spread.evaluate(point(current_a=2e-6), SUPPLY)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        ring_spread.evaluate(point(frequency_hz=1e9), SUPPLY)


def test_garbled_trace_fails():
    data = point()
    data["ring0"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        ring_spread.evaluate(data, SUPPLY)


def test_crossing_conditions_set_their_own_temperature():
    assert ".temp 0" in ring_spread.header("ss", 0)
    assert ".temp 105" in ring_spread.header("ff", 105)
