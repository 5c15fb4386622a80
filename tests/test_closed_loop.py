import numpy as np
import pytest

from elvquad import linear
from elvquad.measure import MeasureError
from model import run_loop

DIVIDE = 16


def first_cut():
    parameters = run_loop.load_parameters()
    return (parameters["ring"]["kvco_hz_per_v"][0], parameters["pump"]["current_a"], parameters["filter"]["r_ohm"],
            parameters["filter"]["cz_f"], parameters["filter"]["cp_f"])


def spread(kvco, icp, r, cz, cp):
    """R and C at 0.85 and Kvco at 0.7 of their values (design review DR-3)."""
    return 0.7 * kvco, icp, 0.85 * r, 0.85 * cz, 0.85 * cp


@pytest.mark.parametrize("fref", [350e6, 400e6])
def test_bandwidth_known_answer(fref):
    # design review DR-3: 9.4 MHz with the first-cut values, 5.6 MHz with the spread, ideal regulator
    bandwidth, _ = linear.bandwidth_and_peaking(*first_cut(), DIVIDE, fref)
    assert bandwidth * 1e-6 == pytest.approx(9.4, abs=0.05)
    bandwidth, _ = linear.bandwidth_and_peaking(*spread(*first_cut()), DIVIDE, fref)
    assert bandwidth * 1e-6 == pytest.approx(5.6, abs=0.05)


@pytest.mark.xfail(strict=True, reason="DR-3 gives 1.1 and 2.0 dB of peaking, this loop 0.77 and 1.44 dB "
                                        "for the same values; the bandwidths agree")
def test_peaking_known_answer_of_the_design_review():
    _, peaking = linear.bandwidth_and_peaking(*first_cut(), DIVIDE, 400e6)
    assert peaking == pytest.approx(1.1, abs=0.05)
    _, peaking = linear.bandwidth_and_peaking(*spread(*first_cut()), DIVIDE, 400e6)
    assert peaking == pytest.approx(2.0, abs=0.05)


def second_order(kvco, icp, r, cz):
    """-3 dB frequency and peaking of the continuous loop without Cp, from the textbook forms."""
    wn = np.sqrt(icp * kvco / (DIVIDE * cz))
    zeta = r * cz * wn / 2
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * np.sqrt(a + np.sqrt(a * a + 1)) / (2 * np.pi)
    frequency = np.geomspace(1e3, 1e9, 200001) * 2j * np.pi
    response = (2 * zeta * wn * frequency + wn ** 2) / (frequency ** 2 + 2 * zeta * wn * frequency + wn ** 2)
    return bandwidth, 20 * np.log10(np.abs(response).max())


@pytest.mark.parametrize("kvco, r", [(25e9, 1e3), (4e9, 600.0)])
def test_a_fast_reference_and_tiny_cp_give_the_textbook_loop(kvco, r):
    # zeta 1.48 and 0.36: both the flat and the peaking case
    expected = second_order(kvco, 28e-6, r, 200e-12)
    bandwidth, peaking = linear.bandwidth_and_peaking(kvco, 28e-6, r, 200e-12, 1e-16, DIVIDE, 1e11)
    assert bandwidth == pytest.approx(expected[0], rel=0.005)
    assert peaking == pytest.approx(expected[1], abs=0.02)


def test_bandwidth_scales_with_loop_gain():
    # well above the zero, the bandwidth follows Icp R Kvco / N: doubling the current nearly doubles it
    low, _ = linear.bandwidth_and_peaking(25e9, 14e-6, 1e3, 200e-12, 1e-16, DIVIDE, 1e11)
    high, _ = linear.bandwidth_and_peaking(25e9, 28e-6, 1e3, 200e-12, 1e-16, DIVIDE, 1e11)
    assert 1.7 < high / low < 2.0


def test_regulator_pole_adds_peaking():
    base = linear.bandwidth_and_peaking(*first_cut(), DIVIDE, 400e6)
    slow = linear.bandwidth_and_peaking(*first_cut(), DIVIDE, 400e6, pole=20e6)
    assert slow[1] > base[1] + 0.3


def test_bad_inputs_fail():
    values = list(first_cut())
    for index in range(len(values)):
        for bad in (0.0, -1.0, float("nan")):
            garbled = values.copy()
            garbled[index] = bad
            with pytest.raises(MeasureError):
                linear.bandwidth_and_peaking(*garbled, DIVIDE, 400e6)
    with pytest.raises(MeasureError):
        linear.bandwidth_and_peaking(*values, DIVIDE, 400e6, pole=float("nan"))
    with pytest.raises(MeasureError):
        linear.closed_loop([1e6, 300e6], *values, DIVIDE, 400e6)
