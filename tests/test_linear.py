import numpy as np
import pytest

from elvquad import linear
from elvquad.measure import MeasureError

F_REF = 400e6
DIVIDE = 16
ICP = 28e-6
CZ = 200e-12
STEP = 150e-12
TINY_CP = 1e-15


def continuous(times, step, kvco, r):
    """Phase-step error of the continuous second-order loop, kvco in Hz/V, for any damping."""
    wn = np.sqrt(ICP * kvco / (DIVIDE * CZ))
    zeta = r * CZ * wn / 2
    root = np.sqrt(1 - zeta * zeta + 0j)
    wave = np.exp(-zeta * wn * times) * (np.cos(wn * root * times) - zeta / root * np.sin(wn * root * times))
    return step * np.real(wave), zeta


# ζ = 0.5 at 1.5 MHz, and ζ = 2 at 0.25 MHz so that the fast mode spans many reference cycles
CASES = [(10e9, 534.7, 0.5), (0.282e9, 12.73e3, 2.0)]


@pytest.mark.parametrize("kvco, r, zeta", CASES)
def test_phase_step_matches_the_continuous_loop_with_a_tiny_cp(kvco, r, zeta):
    cycles = 1500
    times = np.arange(cycles) / F_REF
    expected, found_zeta = continuous(times, STEP, kvco, r)
    assert found_zeta == pytest.approx(zeta, rel=0.01)
    lags = linear.phase_step(STEP, kvco, ICP, r, CZ, TINY_CP, DIVIDE, F_REF, cycles)
    assert lags[0] == STEP
    assert np.max(np.abs(lags - expected)) < 0.02 * STEP

    # twice the gain is far outside that tolerance
    doubled = linear.phase_step(STEP, 2 * kvco, ICP, r, CZ, TINY_CP, DIVIDE, F_REF, cycles)
    assert np.max(np.abs(doubled - expected)) > 0.1 * STEP


def test_phase_step_sign_follows_the_step():
    ahead = linear.phase_step(-STEP, 42e9, ICP, 1e3, CZ, 5e-12, DIVIDE, F_REF, 200)
    behind = linear.phase_step(STEP, 42e9, ICP, 1e3, CZ, 5e-12, DIVIDE, F_REF, 200)
    assert ahead == pytest.approx(-behind)
    assert behind[1] < behind[0]


@pytest.mark.parametrize("name", ["kvco", "icp", "r", "cz", "cp", "divide", "f_ref"])
def test_phase_step_rejects_bad_values(name):
    values = {"kvco": 42e9, "icp": ICP, "r": 1e3, "cz": CZ, "cp": 5e-12, "divide": DIVIDE, "f_ref": F_REF}
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            linear.phase_step(STEP, **(values | {name: bad}), cycles=100)


def test_phase_step_rejects_a_bad_step_or_too_few_cycles():
    with pytest.raises(MeasureError):
        linear.phase_step(float("nan"), 42e9, ICP, 1e3, CZ, 5e-12, DIVIDE, F_REF, 100)
    with pytest.raises(MeasureError):
        linear.phase_step(STEP, 42e9, ICP, 1e3, CZ, 5e-12, DIVIDE, F_REF, 1)


def test_first_zero_interpolates_from_the_first_time():
    times = np.array([10.0, 11.0, 12.0, 13.0])
    assert linear.first_zero(times, [4.0, 2.0, -2.0, -1.0]) == pytest.approx(1.5)
    assert linear.first_zero(times, [-4.0, -3.0, 1.0, 2.0]) == pytest.approx(1.75)


def test_first_zero_fails_without_a_crossing_or_on_bad_input():
    times = np.arange(4.0)
    with pytest.raises(MeasureError):
        linear.first_zero(times, [4.0, 3.0, 2.0, 1.0])
    with pytest.raises(MeasureError):
        linear.first_zero(times, [0.0, 1.0, -1.0, 0.5])
    with pytest.raises(MeasureError):
        linear.first_zero(times, [4.0, 1.0, -1.0])
    with pytest.raises(MeasureError):
        linear.first_zero(times, [4.0, float("nan"), -1.0, 0.5])


def test_undershoot_is_the_excursion_past_zero_for_either_sign():
    assert linear.undershoot([10.0, 3.0, -2.5, -1.0, 0.2]) == pytest.approx(2.5)
    assert linear.undershoot([-10.0, -3.0, 1.0, 2.5, -0.2]) == pytest.approx(2.5)
    assert linear.undershoot([10.0, 5.0, 1.0]) == 0.0


def test_undershoot_fails_on_bad_input():
    for bad in ([0.0, -1.0, 1.0], [1.0], [1.0, float("inf")]):
        with pytest.raises(MeasureError):
            linear.undershoot(bad)


def test_gap_percent_in_either_order_of_size():
    assert linear.gap_percent(12.0, 10.0) == pytest.approx(20.0)
    assert linear.gap_percent(8.0, 10.0) == pytest.approx(20.0)
    assert linear.gap_percent(10.0, 8.0) == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        linear.gap_percent(1.0, 0.0)
    with pytest.raises(MeasureError):
        linear.gap_percent(float("nan"), 1.0)


def test_slowest_mode_is_a_part_of_the_step_response_that_decays_geometrically():
    total, slowest = linear.slowest_mode(150e-12, 35e9, 23.2e-6, 850.0, 170e-12, 4.25e-12, 16, 400e6, 120)
    assert total == pytest.approx(linear.phase_step(150e-12, 35e9, 23.2e-6, 850.0, 170e-12, 4.25e-12, 16, 400e6, 120),
                                  abs=1e-18)
    ratios = slowest[1:] / slowest[:-1]
    assert np.allclose(ratios, ratios[0], rtol=1e-9)
    assert 0.9 < ratios[0] < 1
    # late in the response the slowest mode is all that is left, and it scales with the step
    assert total[-1] == pytest.approx(slowest[-1], rel=1e-3)
    doubled = linear.slowest_mode(300e-12, 35e9, 23.2e-6, 850.0, 170e-12, 4.25e-12, 16, 400e6, 120)[1]
    assert doubled == pytest.approx(2 * slowest, rel=1e-9)


def test_slowest_mode_fails_on_bad_inputs():
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            linear.slowest_mode(150e-12, bad, 23.2e-6, 850.0, 170e-12, 4.25e-12, 16, 400e6, 120)
    with pytest.raises(MeasureError):
        linear.slowest_mode(float("nan"), 35e9, 23.2e-6, 850.0, 170e-12, 4.25e-12, 16, 400e6, 120)
