import numpy as np
import pytest

from elvquad import measure, taps

VDD = 0.7
RING_HZ = 6.0e9
STEP = 0.05e-12


def tap(time, rise, fall, frequency=RING_HZ):
    """A square tap that rises at rise and falls at fall, both in ring cycles, with 2 ps edges."""
    phase = (time * frequency) % 1.0
    high = ((phase - rise) % 1.0) < ((fall - rise) % 1.0)
    level = VDD * high.astype(float)
    edge = int(round(2e-12 / STEP))
    return np.convolve(level, np.ones(edge) / edge, mode="same")


def waves(first, second, cycles=14, frequency=RING_HZ):
    time = np.arange(0, cycles / frequency, STEP)
    return time, tap(time, *first, frequency), tap(time, *second, frequency)


def spacing(first, second, **options):
    time, one, other = waves(first, second, **options)
    return taps.spacing(time, one, other, VDD / 2, start=1 / RING_HZ)


# Spacing

def test_quarter_cycle_apart():
    found = spacing((0.0, 0.5), (0.25, 0.75))
    assert found["least"] == pytest.approx(0.25, abs=2e-3)
    assert found["greatest"] == pytest.approx(0.25, abs=2e-3)
    assert found["widest"] == pytest.approx(0.5, abs=2e-3)
    assert found["gaps"] == pytest.approx([0.25] * 4, abs=2e-3)


def test_unequal_edges_split_the_cycle():
    # the second tap's rise lags 0.40 and its fall 0.25, as the recorded ss tap at 6.4 GHz did
    found = spacing((0.0, 0.5), (0.40, 0.75))
    assert found["gaps"] == pytest.approx([0.40, 0.10, 0.25, 0.25], abs=2e-3)
    assert found["least"] == pytest.approx(0.10, abs=2e-3)
    assert found["greatest"] == pytest.approx(0.40, abs=2e-3)
    assert found["widest"] == pytest.approx(0.65, abs=2e-3)


def test_order_of_the_taps_does_not_change_the_extremes():
    ahead = spacing((0.0, 0.5), (0.3, 0.8))
    behind = spacing((0.3, 0.8), (0.0, 0.5))
    for key in ("least", "greatest", "widest"):
        assert ahead[key] == pytest.approx(behind[key], abs=2e-3)
    assert ahead["least"] == pytest.approx(0.2, abs=2e-3) and ahead["greatest"] == pytest.approx(0.3, abs=2e-3)
    assert ahead["gaps"] == pytest.approx([0.3, 0.2, 0.3, 0.2], abs=2e-3)
    assert behind["gaps"] == pytest.approx([0.2, 0.3, 0.2, 0.3], abs=2e-3)


def test_each_gap_is_taken_against_its_own_cycle():
    # the ring 20 % slower: the gaps in cycles stay, while a fixed period would read them 20 % short
    time = np.arange(0, 14 / (0.8 * RING_HZ), STEP)
    slower = 0.8 * RING_HZ
    found = taps.spacing(time, tap(time, 0.0, 0.5, slower), tap(time, 0.25, 0.75, slower), VDD / 2,
                         start=1 / slower)
    assert found["least"] == pytest.approx(0.25, abs=2e-3)


def test_a_still_tap_fails():
    time, one, _ = waves((0.0, 0.5), (0.25, 0.75))
    with pytest.raises(measure.MeasureError):
        taps.spacing(time, one, np.zeros_like(one), VDD / 2)


def test_a_glitch_fails():
    time, one, other = waves((0.0, 0.5), (0.25, 0.75))
    glitch = (time > 5.1 / RING_HZ) & (time < 5.15 / RING_HZ)
    other[glitch] = VDD - other[glitch]
    with pytest.raises(measure.MeasureError, match="do not alternate"):
        taps.spacing(time, one, other, VDD / 2)


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError, match="needed"):
        spacing((0.0, 0.5), (0.25, 0.75), cycles=taps.MIN_CYCLES)


def test_garbled_samples_fail():
    time, one, other = waves((0.0, 0.5), (0.25, 0.75))
    one[100] = np.nan
    with pytest.raises(measure.MeasureError):
        taps.spacing(time, one, other, VDD / 2)


# Operating point

BANDS = (0, 1, 2)
POINTS = (0.325, 0.35, 0.375)
TABLE = ((6.2e9, 6.6e9, 7.0e9), (5.5e9, 5.9e9, 6.3e9), (4.8e9, 5.2e9, 5.6e9))


def test_point_on_the_band_with_the_nearest_centre():
    assert taps.operating_point(BANDS, POINTS, TABLE, 6.1e9) == (1, pytest.approx(0.3625))
    # both bands span 6.22 and 6.28 GHz, and the nearer centre wins either way
    assert taps.operating_point(BANDS, POINTS, TABLE, 6.22e9) == (1, pytest.approx(0.37))
    assert taps.operating_point(BANDS, POINTS, TABLE, 6.28e9) == (0, pytest.approx(0.33))
    assert taps.operating_point(BANDS, POINTS, TABLE, 6.4e9) == (0, pytest.approx(0.3375))
    assert taps.operating_point(BANDS, POINTS, TABLE, 5.6e9) == (1, pytest.approx(0.33125))


def test_point_beyond_every_band_fails():
    with pytest.raises(taps.NoSpan, match="no band"):
        taps.operating_point(BANDS, POINTS, TABLE, 7.1e9)
    with pytest.raises(taps.NoSpan, match="no band"):
        taps.operating_point(BANDS, POINTS, TABLE, 4.5e9)
    with pytest.raises(measure.MeasureError) as shape:
        taps.operating_point(BANDS, POINTS, TABLE[:2], 6.1e9)
    assert not isinstance(shape.value, taps.NoSpan)
    with pytest.raises(measure.MeasureError):
        taps.operating_point(BANDS, POINTS, (TABLE[0], TABLE[1][::-1], TABLE[2]), 6.1e9)
