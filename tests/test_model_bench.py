import math

import pytest

from benches import model
from elvquad import fits, linear
from elvquad.measure import MeasureError
from tests.test_fits import fitted


def test_margin_known_answers():
    # 6.9 and 15.65 MHz lie 15 % inside 6 to 18 MHz
    assert model.margin_pct(6.9, 6, 18) == pytest.approx(15.0)
    assert model.margin_pct(18 / 1.15, 6, 18) == pytest.approx(15.0)
    assert model.margin_pct(12.0, 6, 18) == pytest.approx(50.0)
    assert model.margin_pct(5.4, 6, 18) == pytest.approx(-10.0)
    assert model.margin_pct(20.0, 6, 18) == pytest.approx(-10.0)
    assert model.centre(6, 18) == pytest.approx(math.sqrt(108))


def test_margin_fails_on_bad_input():
    for bandwidth, low, high in ((0.0, 6, 18), (math.nan, 6, 18), (10.0, 18, 6), (10.0, 0, 18)):
        with pytest.raises(MeasureError):
            model.margin_pct(bandwidth, low, high)


def test_current_for_bandwidth_inverts_the_loop():
    terms = dict(kvco=40e9, r=1e3, cz=200e-12, cp=5e-12, divide=16, f_ref=400e6, pole=900e6)
    current = linear.current_for_bandwidth(10.4e6, **terms)
    assert linear.bandwidth_and_peaking(icp=current, **terms)[0] == pytest.approx(10.4e6, rel=2e-3)
    # twice the gain needs about half the current
    doubled = linear.current_for_bandwidth(10.4e6, **{**terms, "kvco": 80e9})
    assert 0.45 < doubled / current < 0.56


def test_current_for_bandwidth_fails_out_of_reach():
    terms = dict(kvco=40e9, r=1e3, cz=200e-12, cp=5e-12, divide=16, f_ref=400e6)
    for target in (0.0, math.nan, 300e6):
        with pytest.raises(MeasureError):
            linear.current_for_bandwidth(target, **terms)
    with pytest.raises(MeasureError):
        linear.current_for_bandwidth(10e6, **terms, low=1e-9, high=2e-9)


def test_centred_current_puts_the_fitted_loop_at_the_row_centre():
    parameters = fitted()
    current = model.centred_current(parameters, 400e6, 6, 18)
    parameters["pump"]["current_a"] = current
    bandwidth = model.loop_figures(parameters, 400e6)[0]
    assert bandwidth * 1e-6 == pytest.approx(math.sqrt(108), rel=2e-3)
    assert model.margin_pct(bandwidth * 1e-6, 6, 18) == pytest.approx(100 * (math.sqrt(3) - 1), abs=0.3)


def test_loop_terms_need_the_slope_at_the_lock():
    parameters = fitted()
    for bad in (None, 0.0, math.nan, "25e9"):
        parameters["fit"]["lock"]["ref_400"]["kvco_vctrl_hz_per_v"] = bad
        with pytest.raises(fits.FitError):
            model.loop_terms(parameters, 400e6)
