import numpy as np
import pytest

from elvquad import measure
from sizing import delay

VDD = 0.4
PICO = 1e-12


def ramp(time, corners):
    """Piecewise-linear waveform through (time in ps, value) corners."""
    times, values = zip(*corners)
    return np.interp(time, np.array(times) * PICO, values)


def waveforms(tphl=10.0, tplh=14.0, fall=10.0, rise=20.0, ring_period=50.0):
    time = np.arange(0, 1000, 0.1) * PICO
    input_wave = ramp(time, [(0, 0), (100, 0), (110, VDD), (500, VDD), (510, 0), (1000, 0)])
    output_wave = ramp(time, [(0, VDD), (105 + tphl - fall / 2, VDD), (105 + tphl + fall / 2, 0),
                              (505 + tplh - rise / 2, 0), (505 + tplh + rise / 2, VDD), (1000, VDD)])
    ring = VDD * (np.mod(time / PICO, ring_period) < ring_period / 2)
    return {"time": time, "input": input_wave, "output": output_wave, "ring0": ring}


def test_known_delays_slew_and_ring():
    result = delay.evaluate(waveforms(), VDD)
    assert result["tphl_ps"] == pytest.approx(10.0, abs=0.05)
    assert result["tplh_ps"] == pytest.approx(14.0, abs=0.05)
    assert result["tp_ps"] == pytest.approx(12.0, abs=0.05)
    assert result["slew_ps"] == pytest.approx(0.6 * (10.0 + 20.0) / 2, abs=0.05)
    assert result["ring_ghz"] == pytest.approx(20.0, rel=1e-3)


def test_delays_not_swapped():
    result = delay.evaluate(waveforms(tphl=14.0, tplh=10.0), VDD)
    assert result["tphl_ps"] == pytest.approx(14.0, abs=0.05)
    assert result["tplh_ps"] == pytest.approx(10.0, abs=0.05)


def test_short_span_gives_none():
    data = waveforms()
    clipped = {name: values[data["time"] < 510 * PICO] for name, values in data.items()}
    assert delay.evaluate(clipped, VDD) is None
    slow_ring = waveforms(ring_period=400.0)
    assert delay.evaluate(slow_ring, VDD) is None


def test_output_ahead_of_input_gives_none():
    data = waveforms()
    data["output"] = VDD - data["input"]
    data["input"] = np.roll(data["input"], 200)
    assert delay.evaluate(data, VDD) is None


def test_garbled_waveform_fails():
    data = waveforms()
    data["output"][300] = np.nan
    with pytest.raises(measure.MeasureError):
        delay.evaluate(data, VDD)
