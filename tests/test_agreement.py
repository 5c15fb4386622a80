import numpy as np
import pytest

from benches import loop
from elvquad import agreement, linear
from elvquad.measure import MeasureError

PERIOD = 1 / loop.REF_HZ


def step_response(kvco=37e9, step=-150e-12, cycles=60, start=20e-9):
    errors = linear.phase_step(step, kvco, loop.ICP, loop.RESISTANCE, loop.ZERO_CAP, loop.POLE_CAP, loop.DIVIDE,
                               loop.REF_HZ, cycles)
    return start + np.arange(cycles) * PERIOD, errors


def test_a_response_agrees_with_itself_on_another_time_origin():
    moments, errors = step_response()
    gap, at = agreement.response_gap((moments, errors), (moments - 19e-9, errors), PERIOD)
    assert gap == pytest.approx(0.0, abs=1e-9)
    assert at == 0.0


def test_known_gap_and_where_it_lies():
    moments, errors = step_response()
    model = errors.copy()
    model[12] += 15e-12
    gap, at = agreement.response_gap((moments, errors), (moments, model), PERIOD)
    assert gap == pytest.approx(10.0)
    assert at == pytest.approx(12 * PERIOD)


def test_the_largest_gap_is_found_early_or_late_and_of_either_sign():
    moments, errors = step_response()
    for first, second in ((5, 40), (40, 5)):
        model = errors.copy()
        model[first] += 12e-12
        model[second] -= 30e-12
        gap, at = agreement.response_gap((moments, errors), (moments, model), PERIOD)
        assert gap == pytest.approx(20.0)
        assert at == pytest.approx(second * PERIOD)


def test_the_gap_is_of_the_transistors_step_in_both_orders():
    moments, errors = step_response()
    scaled = 1.1 * errors
    forward = agreement.response_gap((moments, errors), (moments, scaled), PERIOD)[0]
    backward = agreement.response_gap((moments, scaled), (moments, errors), PERIOD)[0]
    assert forward == pytest.approx(10.0)
    assert backward == pytest.approx(10.0 / 1.1)


def test_a_gain_off_by_two_or_a_swapped_sign_shows():
    moments, errors = step_response()
    for kvco in (18.5e9, 74e9):
        gap = agreement.response_gap((moments, errors), step_response(kvco), PERIOD)[0]
        assert gap > 25
    swapped = agreement.response_gap((moments, errors), (moments, -errors), PERIOD)
    assert swapped == (pytest.approx(200.0), 0.0)
    lagging = agreement.response_gap((moments, errors), step_response(step=150e-12), PERIOD)[0]
    assert lagging == pytest.approx(200.0)


def test_the_model_must_cover_the_transistor_run():
    moments, errors = step_response()
    longer = step_response(cycles=80)
    assert agreement.response_gap((moments, errors), longer, PERIOD)[0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        agreement.response_gap(longer, (moments, errors), PERIOD)


def test_missing_or_garbled_input_fails():
    moments, errors = step_response()
    good = (moments, errors)
    keep = np.arange(len(errors)) != 30
    bad = errors.copy()
    bad[7] = np.nan
    for transistors, model in (((moments[keep], errors[keep]), good), (good, (moments[keep], errors[keep])),
                               ((moments, bad), good), (good, (moments, bad)),
                               ((moments, errors[:-1]), good), (([], []), good), (good, (moments[:2], errors[:2])),
                               ((moments, np.zeros_like(errors)), good)):
        with pytest.raises(MeasureError):
            agreement.response_gap(transistors, model, PERIOD)
    with pytest.raises(MeasureError):
        agreement.response_gap(good, good, 2 * PERIOD)
    with pytest.raises(MeasureError):
        agreement.response_gap(good, good, float("nan"))
