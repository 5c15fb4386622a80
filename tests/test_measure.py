import numpy as np
import pytest

from elvquad import measure

PERIOD = 625e-12


def square(time, period, delay=0.0, high=0.5, swing=0.7, rise=20e-12):
    """Trapezoidal clock of the given duty share, with linear edges."""
    phase = np.mod(time - delay, period) / period
    edge = rise / period
    wave = np.clip(phase / edge, 0, 1)
    wave = np.where(phase > high, np.clip(1 - (phase - high) / edge, 0, 1), wave)
    return swing * wave


def grid(cycles=8, step=1e-12):
    return np.arange(0, cycles * PERIOD, step)


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, signal, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_frequency_of_known_clock():
    time = grid()
    edges = measure.crossings(time, square(time, PERIOD), 0.35)
    assert measure.frequency(edges) == pytest.approx(1.6e9, rel=1e-3)


def test_duty_known_and_not_swapped():
    time = grid()
    assert measure.duty(time, square(time, PERIOD, high=0.45), 0.35) == pytest.approx(45.0, abs=0.2)
    assert measure.duty(time, square(time, PERIOD, high=0.55), 0.35) == pytest.approx(55.0, abs=0.2)


def test_duty_extremes_in_both_orders():
    time = grid()
    low, high = square(time, PERIOD, high=0.47), square(time, PERIOD, high=0.52)
    assert measure.duty_extremes(time, [low, high], 0.35) == pytest.approx((47.0, 52.0), abs=0.2)
    assert measure.duty_extremes(time, [high, low], 0.35) == pytest.approx((47.0, 52.0), abs=0.2)


def test_quadrature_exact_and_skewed():
    time = grid()
    phases = [square(time, PERIOD, PERIOD * k / 4) for k in range(4)]
    worst, period = measure.quadrature(time, phases, 0.35)
    assert worst == pytest.approx(0.0, abs=0.1)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    # 5 ps late on the 90 phase is 2.88 degrees, whichever phase is listed first
    skew = 5e-12
    late = [square(time, PERIOD, PERIOD * k / 4 + (skew if k == 1 else 0)) for k in range(4)]
    assert measure.quadrature(time, late, 0.35)[0] == pytest.approx(2.88, abs=0.05)
    early = [square(time, PERIOD, PERIOD * k / 4 - (skew if k == 3 else 0)) for k in range(4)]
    assert measure.quadrature(time, early, 0.35)[0] == pytest.approx(2.88, abs=0.05)


def test_quadrature_catches_swapped_phases():
    time = grid()
    phases = [square(time, PERIOD, PERIOD * k / 4) for k in (0, 3, 2, 1)]
    assert measure.quadrature(time, phases, 0.35)[0] == pytest.approx(180.0, abs=0.5)


def test_phase_error_sign():
    reference = np.arange(10) * 2.5e-9
    lagging = reference + 30e-12
    leading = reference - 30e-12
    assert measure.phase_errors(reference, lagging)[1] == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(reference, leading)[1] == pytest.approx(np.full(10, -30e-12))


def test_drift_sign_and_size():
    errors = np.concatenate([np.full(5, 10e-12), np.full(5, 14e-12)])
    assert measure.drift(errors) == pytest.approx(4e-12)
    assert measure.drift(errors[::-1]) == pytest.approx(-4e-12)


def test_mean_power_of_known_load():
    time = np.linspace(0, 1e-9, 1001)
    voltage = np.full(time.shape, 0.7)
    current = np.full(time.shape, -2e-3)
    assert measure.mean_power(time, voltage, current, 0.1e-9, 0.9e-9) == pytest.approx(1.4e-3)


def test_slope_of_ramp():
    time = np.linspace(0, 100e-12, 101)
    signal = (time - 50e-12) * 10e-3 / 1e-12
    assert measure.slope_at_crossings(time, signal, 0.0) == pytest.approx(10e-3 / 1e-12, rel=1e-6)


def test_garbled_inputs_fail():
    time = grid(2)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, square(time, PERIOD)[:-1], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, np.full(time.shape, np.nan), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.frequency([])
    with pytest.raises(measure.MeasureError):
        measure.duty(time, np.zeros(time.shape), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.zeros(time.shape), np.zeros(time.shape), 0, 2 * time[-1])
    with pytest.raises(measure.MeasureError):
        measure.quadrature(time, [square(time, PERIOD)] * 3, 0.35)


def test_mean_value_of_pump_pulses():
    time = grid(4, 0.5e-12)
    pulses = 28e-6 * (np.mod(time, PERIOD) < 0.25 * PERIOD)
    window = (PERIOD, 3 * PERIOD)
    assert measure.mean_value(time, pulses, *window) == pytest.approx(7e-6, rel=2e-3)
    assert measure.mean_value(time, -pulses, *window) == pytest.approx(-7e-6, rel=2e-3)
    ramp = np.linspace(0.0, 1.0, 11)
    assert measure.mean_value(ramp, ramp, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_value(time, pulses, 0.0, 2 * time[-1])
    with pytest.raises(measure.MeasureError):
        measure.mean_value(time, pulses, *window[::-1])
    with pytest.raises(measure.MeasureError):
        measure.mean_value(time, np.full(time.shape, np.nan), *window)


def test_settled_frequency_of_exponential_tail():
    def train(amplitude, base=200e-12, tau=5e-9, count=40):
        edges = [0.0]
        for _ in range(count):
            period = base
            for _ in range(20):
                period = base + amplitude * np.exp(-(edges[-1] + period / 2) / tau)
            edges.append(edges[-1] + period)
        return np.array(edges)

    # settles to 5 GHz from above and from below, though the last periods are 1 % off
    for amplitude in (10e-12, -10e-12):
        edges = train(amplitude)
        assert 1 / np.diff(edges)[-1] == pytest.approx(5e9, rel=0.02)
        assert abs(1 / np.diff(edges)[-1] / 5e9 - 1) > 5e-3
        assert measure.settled_frequency(edges) == pytest.approx(5e9, rel=1e-6)
    assert measure.settled_frequency(train(0.0), start=1e-9) == pytest.approx(5e9, rel=1e-9)

    # a steady drift, too few edges, edges out of order or not finite
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(np.cumsum(200e-12 + 1e-12 * np.arange(40)))
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(train(10e-12)[:8])
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(train(10e-12)[::-1])
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(np.append(train(10e-12), np.nan))
