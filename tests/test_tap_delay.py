import numpy as np
import pytest

from elvquad import spice
from sizing import tap_delay

VDD = 0.7
PICO = 1e-12


def square(time, delay, inverted=False):
    """A 6 GHz square wave between 0 and VDD, its edges delay seconds after inj's, 2 ps long."""
    period = 1 / tap_delay.DRIVE_HZ
    phase = np.mod(time - period / 2 - delay, period)
    level = np.clip(phase / 2e-12, 0, 1) * (phase < period / 2) + np.clip(1 - (phase - period / 2) / 2e-12, 0, 1) * (phase >= period / 2)
    return VDD * (1 - level if inverted else level)


def waves(first, second, inverted=True, cycles=tap_delay.CYCLES):
    time = np.arange(0, cycles / tap_delay.DRIVE_HZ, 0.1 * PICO)
    return {"time": time, "inj": square(time, 0.0), "ring_tap": square(time, first),
            "ring_tap90": square(time, second, inverted)}


def test_known_delays_and_lag():
    found = tap_delay.delays(waves(20 * PICO, 56 * PICO), VDD)
    assert found["tap"] == pytest.approx(20 * PICO, abs=0.2 * PICO)
    assert found["lag_rise"] == pytest.approx(36 * PICO, abs=0.2 * PICO)
    assert found["lag_fall"] == pytest.approx(36 * PICO, abs=0.2 * PICO)
    # the same polarity gives the same lag
    assert tap_delay.delays(waves(20 * PICO, 56 * PICO, inverted=False), VDD)["lag_rise"] == pytest.approx(36 * PICO, abs=0.2 * PICO)


def test_lag_not_swapped():
    # the second tap ahead of the first by 10 ps lags it by the rest of a half period
    half = 0.5 / tap_delay.DRIVE_HZ
    found = tap_delay.delays(waves(30 * PICO, 20 * PICO), VDD)
    assert found["lag_rise"] == pytest.approx(half - 10 * PICO, abs=0.2 * PICO)


def test_gap():
    # a quarter cycle is the largest gap, and a lag of 0.1 or 0.4 cycles, or of 0.6, leaves 0.1
    assert tap_delay.gap(0.25 / 6.4e9, 6.4e9) == pytest.approx(0.25)
    for cycles in (0.1, 0.4, 0.6):
        assert tap_delay.gap(cycles / 5.6e9, 5.6e9) == pytest.approx(0.1)


def test_too_short_a_run_fails():
    with pytest.raises(spice.SimulationError):
        tap_delay.delays(waves(20 * PICO, 56 * PICO, cycles=tap_delay.SKIP + 2), VDD)
    data = waves(20 * PICO, 56 * PICO)
    data["ring_tap90"] = np.zeros_like(data["time"])
    with pytest.raises(spice.SimulationError):
        tap_delay.delays(data, VDD)


def test_taps_read_from_the_top_level():
    lines = tap_delay.tap_lines()
    assert any(line.startswith("xtapa ") for line in lines)
    assert any(line.split()[4] == "ring_tap90" for line in lines if line.lower().startswith("xtap"))
    assert all("{cwire}" in line for line in lines if line.lower().startswith("cw_"))
