import numpy as np
import pytest

from benches import loop
from elvquad import band


def fake_ring(bands, kvco=40e9):
    """A ring whose band k makes bands[k] at 0.35 V and tunes linearly with vctrl."""
    calls = []

    def ring_frequency(header, netlist, folder, band, vctrl, name, tap=False):
        if not tap:
            raise AssertionError("the loop bench's subdeck must carry the ring's taps, as the whole deck does")
        calls.append((band, vctrl))
        return bands[band] + kvco * (vctrl - 0.35)

    return ring_frequency, calls


def test_band_search_picks_the_band_nearest_the_target(monkeypatch):
    # a higher code is slower; 6.4 GHz lies between bands 2 (6.6) and 3 (5.8), nearer band 2
    ring, calls = fake_ring([9.2e9, 7.7e9, 6.6e9, 5.8e9, 5.2e9, 4.6e9, 4.2e9, 3.9e9])
    monkeypatch.setattr(loop.ring, "ring_frequency", ring)
    monkeypatch.setattr(loop.ring, "FASTER_WITH_CODE", False)
    band, tried = loop.band_search("", "", None, 0.7)
    assert band == 2
    assert len(calls) <= 5


def test_band_search_takes_an_end_band_within_reach(monkeypatch):
    # band 7 at 6.9 GHz counts 138 of 128, 10 above and within its reach; at 7.4 GHz 148 is beyond it
    ring, _ = fake_ring([9.2e9 + 1e8 * (7 - band) for band in range(7)] + [6.9e9])
    monkeypatch.setattr(loop.ring, "ring_frequency", ring)
    monkeypatch.setattr(loop.ring, "FASTER_WITH_CODE", False)
    assert loop.band_search("", "", None, 0.7)[0] == 7
    ring, _ = fake_ring([9.2e9 + 1e8 * (7 - band) for band in range(7)] + [7.4e9])
    monkeypatch.setattr(loop.ring, "ring_frequency", ring)
    with pytest.raises(band.CalibrationFailure):
        loop.band_search("", "", None, 0.7)


def test_band_search_refuses_the_other_direction(monkeypatch):
    ring, _ = fake_ring([3.9e9, 4.2e9, 4.6e9, 5.2e9, 5.8e9, 6.3e9, 7.7e9, 9.2e9])
    monkeypatch.setattr(loop.ring, "ring_frequency", ring)
    monkeypatch.setattr(loop.ring, "FASTER_WITH_CODE", True)
    with pytest.raises(loop.spice.SimulationError):
        loop.band_search("", "", None, 0.7)


def test_lock_voltage_finds_the_known_answer(monkeypatch):
    # band 2 makes 6.6 GHz at 0.35 V, so 6.4 GHz is 5 mV lower at 40 GHz/V
    ring, _ = fake_ring([0, 0, 6.6e9], kvco=40e9)
    monkeypatch.setattr(loop.ring, "ring_frequency", ring)
    vlock, kvco, _ = loop.lock_voltage("", "", None, 2, 0.7)
    assert vlock == pytest.approx(0.345, abs=0.1e-3)
    assert kvco == pytest.approx(40e9, rel=1e-6)


def test_lock_voltage_fails_on_a_ring_that_does_not_tune(monkeypatch):
    ring, _ = fake_ring([0, 0, 6.6e9], kvco=0.0)
    monkeypatch.setattr(loop.ring, "ring_frequency", ring)
    with pytest.raises(loop.spice.SimulationError):
        loop.lock_voltage("", "", None, 2, 0.7)


def test_deck_error_known_answer_and_the_offset_taken_out():
    # 6.4 GHz less 620 ppm, and the same with a 2 mV offset at 40 GHz/V (80 MHz) on purpose
    assert loop.deck_error(6.4e9 * (1 - 620e-6), 40e9, 0.0) == pytest.approx(-620e-6, rel=1e-9)
    assert loop.deck_error(6.4e9 * (1 - 620e-6) + 80e6, 40e9, 2e-3) == pytest.approx(-620e-6, rel=1e-9)
    assert loop.deck_error(6.4e9 * (1 + 500e-6) - 80e6, 40e9, -2e-3) == pytest.approx(500e-6, rel=1e-9)


def test_deck_error_fails_far_off_or_on_bad_input():
    with pytest.raises(loop.measure.MeasureError):
        loop.deck_error(6.4e9 * 1.004, 40e9, 0.0)
    with pytest.raises(loop.measure.MeasureError):
        loop.deck_error(6.4e9 + 80e6, 40e9, 0.0)
    for frequency, kvco, offset in ((float("nan"), 40e9, 0.0), (6.4e9, 0.0, 0.0), (-6.4e9, 40e9, 0.0),
                                    (6.4e9, 40e9, float("nan"))):
        with pytest.raises(loop.measure.MeasureError):
            loop.deck_error(frequency, kvco, offset)


def decaying(cycles, tail_ps=0.0):
    """300 ps decaying with a 5-cycle time constant onto a slow ramp of tail_ps a cycle."""
    moments = np.arange(cycles) / loop.REF_HZ
    index = np.arange(cycles)
    return moments, (-300e-12 * np.exp(-index / 5.0) + tail_ps * 1e-12 * index)


def window_drift(errors, end):
    return np.mean(errors[end - 5:end]) - np.mean(errors[end - 10:end - 5])


def test_settled_for_known_answer():
    # the decay's drift over a window falls below 2.5 ps for the window ending at cycle 30 and stays there
    moments, errors = decaying(60)
    assert abs(window_drift(errors, 29)) > 2.5e-12 >= abs(window_drift(errors, 30))
    assert loop.settled_for(moments, errors) == pytest.approx(30 / loop.REF_HZ)
    assert loop.settled_for(moments[:45], errors[:45]) == pytest.approx(15 / loop.REF_HZ)
    assert loop.settled_for(moments, errors, limit=10e-12) > 30 / loop.REF_HZ


def test_settled_for_is_zero_when_the_end_still_drifts_in_either_sign():
    for sign in (1, -1):
        moments, errors = decaying(60, tail_ps=sign * 0.6)
        assert loop.settled_for(moments, errors) == 0.0
        assert loop.settled_for(moments, -errors) == 0.0


def test_settled_for_fails_on_bad_input():
    moments, errors = decaying(60)
    with pytest.raises(loop.measure.MeasureError):
        loop.settled_for(moments[:9], errors[:9])
    with pytest.raises(loop.measure.MeasureError):
        loop.settled_for(moments, errors[:-1])
    errors[30] = float("nan")
    with pytest.raises(loop.measure.MeasureError):
        loop.settled_for(moments, errors)


def test_stimulus_runs_ref_at_its_own_frequency():
    lines = loop.stimulus(0.7, 2, 7, 20e-9, 23e-9, ref_hz=400e6 * (1 - 620e-6))
    source = [line for line in lines if line.startswith("vref ")][0]
    assert float(source.split()[-1].rstrip(")")) == pytest.approx(1 / (400e6 * (1 - 620e-6)))


def test_lock_gain_is_the_slope_at_the_lock_on_a_curved_ring(monkeypatch):
    # f = 6.6 GHz + 40 GHz/V x + 400 GHz/V^2 x^2 about 0.35 V; the lock lies near x = -5 mV
    def ring_frequency(header, netlist, folder, band, vctrl, name, tap=False):
        offset = vctrl - 0.35
        return 6.6e9 + 40e9 * offset + 400e9 * offset ** 2

    monkeypatch.setattr(loop.ring, "ring_frequency", ring_frequency)
    vlock, kvco, _ = loop.lock_voltage("", "", None, 2, 0.7)
    assert ring_frequency("", "", None, 2, vlock, "") == pytest.approx(6.4e9, abs=5e6)
    assert kvco == pytest.approx(40e9 + 800e9 * (vlock - 0.35), rel=1e-3)


def test_lock_gain_ignores_the_scatter_of_points_microvolts_apart():
    # two last points 5 uV apart whose frequencies scatter by 3 MHz would give 600 GHz/V between them
    points = [(0.34, 6.0e9), (0.36, 6.8e9), (0.347805, 6.3122e9 + 1.5e6), (0.3478, 6.3120e9 - 1.5e6)]
    assert loop.lock_gain(points, 0.3478) == pytest.approx(40e9, rel=0.01)
    assert loop.lock_gain(points[::-1], 0.3478) == pytest.approx(40e9, rel=0.01)


def test_lock_gain_fails_on_bad_points():
    for points in ([(0.3478, 6.27e9), (0.3479, 6.28e9), (0.348, 6.29e9)], [(0.34, 6.0e9), (0.36, float("nan"))],
                   [(0.34, 6.8e9), (0.36, 6.0e9)], [(0.34,), (0.36,)]):
        with pytest.raises(loop.measure.MeasureError):
            loop.lock_gain(points, 0.35)


def fading(step, kvco):
    total, slowest = loop.linear.slowest_mode(step, kvco, loop.ICP, loop.RESISTANCE, loop.ZERO_CAP, loop.POLE_CAP,
                                              loop.DIVIDE, loop.REF_HZ, loop.SETTLE_HORIZON_CYCLES)
    return total - slowest


def test_run_length_ends_a_margin_after_the_faster_modes_fade():
    stop, faded_at = loop.run_length(27.5e-9, 37e9, 1.0, 1.0)
    assert stop == pytest.approx(faded_at + loop.SETTLE_MARGIN_NS * 1e-9)
    rest = fading(loop.STEP_PS * 1e-12, 37e9)
    index = int(round((faded_at - 27.5e-9) * loop.REF_HZ))
    assert all(abs(window_drift(rest, end)) <= loop.FADED_DRIFT for end in range(index + 1, len(rest) + 1))
    assert abs(window_drift(rest, index)) > loop.FADED_DRIFT
    assert 60e-9 < faded_at < 200e-9


def test_run_length_grows_with_the_step_and_stops_at_its_limit():
    small = loop.run_length(27.5e-9, 37e9, 1.0, 1.0, step=150e-12)[1]
    large = loop.run_length(27.5e-9, 37e9, 1.0, 1.0, step=300e-12)[1]
    assert large > small
    assert loop.run_length(27.5e-9, 37e9, 1.0, 1.0, limit=80e-9)[0] == pytest.approx(80e-9)


def test_run_length_fails_on_bad_input():
    for first, kvco in ((float("nan"), 37e9), (-1e-9, 37e9), (27.5e-9, 0.0), (27.5e-9, float("nan"))):
        with pytest.raises(loop.measure.MeasureError):
            loop.run_length(first, kvco, 1.0, 1.0)
