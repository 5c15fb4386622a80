import math

import numpy as np
import pytest

from elvquad import jitter
from elvquad.measure import MeasureError
from model import run_loop

RING_HZ = 5.6e9
REF_HZ = 350e6
FLAT_VREG = 7e-9 ** 2


@pytest.fixture
def loop():
    return jitter.loop_from_parameters(run_loop.load_parameters(), 25e9, REF_HZ)


def closed_bandwidth(loop):
    f = np.logspace(5, 9, 40001)
    magnitude = np.abs(loop.closed(f))
    return f[np.argmax(magnitude < 1 / math.sqrt(2))]


def brick_wall(loop, density):
    """The flat vreg density on the free ring, kept only above the closed loop's bandwidth."""
    f = jitter.offsets()
    free = (loop.kvco / RING_HZ) ** 2 * density / (2 * math.pi * f) ** 2
    return jitter.rms(f, np.where(f >= closed_bandwidth(loop), free, 0.0))


def test_flat_vreg_noise_through_the_typical_loop(loop):
    # design review DR-7: 7 nV/rtHz on vreg at 25 GHz/V gives 2.7 ps at 5.6 GHz
    f = jitter.offsets()
    found = jitter.rms(f, jitter.supply_timing(f, np.full(f.shape, FLAT_VREG), loop, RING_HZ))
    assert found * 1e12 == pytest.approx(2.7, abs=0.1)

    # a brick wall at the bandwidth gives about 1.5 ps and must fail the same test
    walled = brick_wall(loop, FLAT_VREG)
    assert walled * 1e12 == pytest.approx(1.5, abs=0.1)
    assert walled * 1e12 != pytest.approx(2.7, abs=0.1)

    # twice the density is outside the tolerance too
    doubled = jitter.rms(f, jitter.supply_timing(f, np.full(f.shape, 2 * FLAT_VREG), loop, RING_HZ))
    assert doubled * 1e12 != pytest.approx(2.7, abs=0.1)


def test_error_function_peaks_above_one_inside_the_band(loop):
    f = jitter.offsets()
    error = np.abs(loop.error(f))
    above = f[error > 1]
    assert error.max() > 1.1
    assert 5e6 < above[0] < 10e6 and above[-1] > 40e6
    assert error[0] < 0.2


def test_bandwidth_moves_with_gain(loop):
    first = closed_bandwidth(loop)
    assert 8e6 < first < 12e6
    loop.kvco *= 2
    assert closed_bandwidth(loop) > 1.5 * first


def test_pump_noise_is_the_detector_timing_below_the_bandwidth(loop):
    density = 1e-24
    f = np.array([1e3, 2e3])
    timing = jitter.pump_timing(f, np.full(f.shape, density), loop)
    assert timing[0] == pytest.approx(density / (loop.icp * REF_HZ) ** 2, rel=1e-3)


def test_control_noise_is_supply_noise_below_the_regulator_pole(loop):
    f = jitter.offsets()
    density = np.full(f.shape, 1e-17)
    control = jitter.control_timing(f, density, loop, RING_HZ)
    supply = jitter.supply_timing(f, density, loop, RING_HZ)
    assert control[0] == pytest.approx(supply[0], rel=1e-3)
    assert control[-1] < supply[-1]


def test_ring_timing_of_a_white_source(loop):
    f = jitter.offsets()
    timing = jitter.ring_timing(f, 1e-30, 0.0, loop)
    expected = 1e-30 / (2 * math.pi * f) ** 2 * np.abs(loop.error(f)) ** 2
    assert np.allclose(timing, expected)
    flicker = jitter.ring_timing(f, 0.0, 1e-30 * 1e6, loop)
    assert flicker[0] == pytest.approx(timing[0], rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.ring_timing(f, -1e-30, 0.0, loop)


def test_rms_of_a_flat_spectrum():
    f = jitter.offsets()
    assert jitter.rms(f, np.full(f.shape, 1e-30)) == pytest.approx(math.sqrt(1e-30 * 99e6), rel=1e-6)


def test_rms_needs_the_whole_band():
    short = np.logspace(6, 7.9, 100)
    with pytest.raises(MeasureError):
        jitter.rms(short, np.full(short.shape, 1e-30))
    f = jitter.offsets()
    spectrum = np.full(f.shape, 1e-30)
    spectrum[10] = np.nan
    with pytest.raises(MeasureError):
        jitter.rms(f, spectrum)
    with pytest.raises(MeasureError):
        jitter.rms(f[::-1], spectrum[::-1])
    with pytest.raises(MeasureError):
        jitter.rms(f, -np.abs(spectrum))


def test_resample_in_log_log():
    f = np.logspace(5, 9, 41)
    grid = jitter.offsets(101)
    found = jitter.resample(f, 1e-20 / f, grid)
    assert np.allclose(found, 1e-20 / grid, rtol=1e-9)
    with pytest.raises(MeasureError):
        jitter.resample(np.logspace(6.5, 9, 20), np.ones(20), grid)
    with pytest.raises(MeasureError):
        jitter.resample(f, np.zeros(41), grid)


def test_white_and_flicker_parts():
    f = np.logspace(5, 9, 41)
    white, flicker = jitter.white_flicker(f, 1e-22 + 1e-16 / f)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.white_flicker(f, 1e-22 - 1e-16 / f)
    with pytest.raises(MeasureError):
        jitter.white_flicker(f, 1e-22 * f ** 2)
    with pytest.raises(MeasureError):
        jitter.white_flicker(f[:-1], 1e-22 + 1e-16 / f)


def test_gated_source():
    assert jitter.gated(1e-22, 1e-16, 0.1) == pytest.approx((1e-23, 1e-18))
    for duty in (0.0, 1.5):
        with pytest.raises(MeasureError):
            jitter.gated(1e-22, 1e-16, duty)


def edges_with_kicks(period, kicks, steps, count=200):
    edges = np.arange(count) * period + 3e-12
    for kick, step in zip(kicks, steps):
        edges[edges > kick] += step
    return edges


def test_kick_shifts_and_phases():
    period = 1 / RING_HZ
    phases = np.array([0.1, 0.45, 0.8])
    kicks = (np.array([10, 20, 30]) + phases) * period + 3e-12
    steps = np.array([0.3e-12, -0.2e-12, 0.1e-12])
    shifts, found = jitter.kick_shifts(edges_with_kicks(period, kicks, steps), kicks)
    assert np.allclose(shifts, steps, atol=1e-16)
    # each phase counts from the last edge before its kick, which the earlier kicks have moved
    moved = phases - np.concatenate([[0], np.cumsum(steps)[:-1]]) / period
    assert np.allclose(found, moved, atol=1e-6)


def test_kick_shifts_fail_on_bad_input():
    period = 1 / RING_HZ
    kicks = np.array([10.5, 20.5]) * period
    edges = edges_with_kicks(period, kicks, [0.1e-12, 0.1e-12])
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges[::-1], kicks)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges[:22], kicks)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges, np.array([10.5, 12.5]) * period)
    with pytest.raises(MeasureError):
        jitter.kick_shifts(edges, [])


def test_cycle_terms():
    phases = (np.arange(64) + 0.5) / 64
    wave = np.sin(2 * math.pi * phases)
    flat = np.full(8, 2.0)
    points = (np.arange(8) + 0.5) / 8
    white, flicker = jitter.cycle_terms(phases, 3 * wave, points, flat, flat)
    assert white == pytest.approx(9 * 2.0 / 2, rel=0.01)
    assert flicker == pytest.approx(0.0, abs=1e-3)
    white, flicker = jitter.cycle_terms(phases, 1 + wave, points, flat, flat)
    assert flicker == pytest.approx(2.0, rel=0.01)

    # flicker only while the ISF is positive: its mean survives
    half = np.where(np.sin(2 * math.pi * points) > 0, 1.0, 0.0)
    _, flicker = jitter.cycle_terms(phases, wave, points, half, half)
    assert flicker > 0.05
    with pytest.raises(MeasureError):
        jitter.cycle_terms(phases, wave, points, -flat, flat)
    with pytest.raises(MeasureError):
        jitter.cycle_terms(phases[:2], wave[:2], points, flat, flat)


def test_loop_from_parameters_scales_and_fails():
    parameters = run_loop.load_parameters()
    loop = jitter.loop_from_parameters(parameters, 40e9, REF_HZ, 1.15, 0.85)
    assert loop.r == pytest.approx(1150)
    assert loop.cz == pytest.approx(170e-12)
    assert loop.divide == 16
    del parameters["filter"]["cz_f"]
    with pytest.raises(MeasureError):
        jitter.loop_from_parameters(parameters, 40e9, REF_HZ)
    with pytest.raises(MeasureError):
        jitter.loop_from_parameters(run_loop.load_parameters(), -1.0, REF_HZ)


def test_load_parameters_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        jitter.load_parameters(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pump\ncurrent_a = ")
    with pytest.raises(MeasureError):
        jitter.load_parameters(garbled)
