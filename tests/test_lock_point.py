import math

import pytest

from elvquad import fits


def line(frequencies, centre=0.35, step=0.025):
    return {"points_vctrl_v": [centre - step, centre, centre + step], "points_hz": list(frequencies)}


def parabola(curve, slope=40e9, level=6.0e9, centre=0.35, step=0.025):
    return line([level + slope * offset + curve * offset ** 2 for offset in (-step, 0.0, step)], centre, step)


def test_straight_band_locks_where_the_line_says():
    # 6.4 GHz from 6.0 GHz at 40 GHz/V is 10 mV above the middle point
    found = fits.lock_point(parabola(0.0), 6.4e9)
    assert found["vctrl_v"] == pytest.approx(0.36, abs=1e-7)
    assert found["kvco_vctrl_hz_per_v"] == pytest.approx(40e9, rel=1e-6)


def test_curved_band_gives_its_slope_at_the_lock_not_the_chord():
    # f = 6 GHz + 40 GHz/V x + 400 GHz/V^2 x^2; the chord over +-25 mV is 40 GHz/V
    curved = parabola(400e9)
    for target in (6.4e9, 5.6e9):
        found = fits.lock_point(curved, target)
        offset = found["vctrl_v"] - 0.35
        assert 6e9 + 40e9 * offset + 400e9 * offset ** 2 == pytest.approx(target, rel=1e-9)
        assert found["kvco_vctrl_hz_per_v"] == pytest.approx(40e9 + 800e9 * offset, rel=1e-6)
    assert fits.lock_point(curved, 6.4e9)["kvco_vctrl_hz_per_v"] > 46e9
    assert fits.lock_point(curved, 5.6e9)["kvco_vctrl_hz_per_v"] < 33e9


def test_lock_may_lie_half_a_step_beyond_the_points_and_no_further():
    assert fits.lock_point(parabola(0.0), 6.0e9 + 40e9 * 0.037)["vctrl_v"] == pytest.approx(0.387)
    assert fits.lock_point(parabola(0.0), 6.0e9 - 40e9 * 0.037)["vctrl_v"] == pytest.approx(0.313)
    for target in (6.0e9 + 40e9 * 0.038, 6.0e9 - 40e9 * 0.038):
        with pytest.raises(fits.FitError):
            fits.lock_point(parabola(0.0), target)


def test_missing_or_garbled_points_fail():
    good = parabola(0.0)
    for bad in ({}, line([6.0e9, 6.1e9]), line([6.0e9, math.nan, 6.2e9]), line([6.2e9, 6.1e9, 6.0e9]),
                {**good, "points_vctrl_v": [0.35, 0.325, 0.375]}):
        with pytest.raises(fits.FitError):
            fits.lock_point(bad, 6.4e9)
    for target in (0.0, -1.0, math.nan):
        with pytest.raises(fits.FitError):
            fits.lock_point(good, target)


def test_band_line_keeps_its_points_for_the_lock():
    rows = [(0.375, 6.8e9, 0.37, 1e-3), (0.325, 5.8e9, 0.32, 1e-3), (0.35, 6.3e9, 0.345, 1e-3)]
    measured = fits.band_line(rows)
    assert measured["points_vctrl_v"] == pytest.approx([0.325, 0.35, 0.375])
    assert measured["points_hz"] == pytest.approx([5.8e9, 6.3e9, 6.8e9])
    assert fits.lock_point(measured, 6.4e9)["vctrl_v"] == pytest.approx(0.355)


def test_lock_entry_takes_the_slope_at_the_lock():
    rows = [(0.325, 5.8e9, 0.32, 1e-3), (0.35, 6.3e9, 0.345, 1.1e-3), (0.375, 6.8e9, 0.37, 1.2e-3)]
    entry = fits.lock_entry(400e6, 3, fits.band_line(rows), 900e6, 0.97)
    assert entry["band"] == 3
    assert entry["lock_vctrl_v"] == pytest.approx(0.355)
    assert entry["kvco_vctrl_hz_per_v"] == pytest.approx(20e9)
    assert entry["kvco_chord_vctrl_hz_per_v"] == pytest.approx(20e9)
    assert entry["regulator_pole_hz"] == 900e6
