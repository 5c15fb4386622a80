import numpy as np
import pytest

from benches import loop
from elvquad import linear, spice
from elvquad.measure import MeasureError

PERIOD = 1 / loop.REF_HZ


def response(kvco, step=-150e-12, cycles=120, rscale=1.0, cscale=1.0):
    errors = linear.phase_step(step, kvco, loop.ICP, loop.RESISTANCE * rscale, loop.ZERO_CAP * cscale,
                               loop.POLE_CAP * cscale, loop.DIVIDE, loop.REF_HZ, cycles)
    return 20e-9 + np.arange(cycles) * PERIOD, errors


def test_a_linear_loop_agrees_with_itself():
    moments, errors = response(42e9)
    expected, figures = loop.step_response(moments, errors, 42e9, 1.0, 1.0)
    assert expected == pytest.approx(errors)
    assert figures["undershoot_gap"] == pytest.approx(0.0, abs=1e-9)
    assert figures["first_zero_gap"] == pytest.approx(0.0, abs=1e-9)
    # fb ahead by 150 ps: the error crosses zero and overshoots to the lagging side by about 11 ps
    assert 5e-12 < figures["undershoot"] < 20e-12
    assert 10e-9 < figures["first_zero"] < 60e-9


def test_a_wrong_gain_or_corner_shows_as_a_gap():
    moments, errors = response(42e9)
    assert loop.step_response(moments, errors, 21e9, 1.0, 1.0)[1]["first_zero_gap"] > 20
    slow = response(42e9, rscale=1.15, cscale=1.15)[1]
    gaps = loop.step_response(moments, slow, 42e9, 1.0, 1.0)[1]
    assert max(gaps["undershoot_gap"], gaps["first_zero_gap"]) > 5


def test_a_missing_cycle_fails():
    moments, errors = response(42e9)
    keep = np.arange(len(errors)) != 30
    with pytest.raises(MeasureError):
        loop.step_response(moments[keep], errors[keep], 42e9, 1.0, 1.0)


def test_a_response_without_a_crossing_fails():
    moments = 20e-9 + np.arange(50) * PERIOD
    with pytest.raises(MeasureError):
        loop.step_response(moments, np.linspace(150e-12, 10e-12, 50), 42e9, 1.0, 1.0)


def test_corner_scale_from_the_header():
    header = "* ss\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=0.85\n"
    assert loop.corner_scale(header, "rscale") == 1.15
    assert loop.corner_scale(header, "cscale") == 0.85
    with pytest.raises(spice.SimulationError):
        loop.corner_scale(".param vdd=0.7\n", "rscale")
