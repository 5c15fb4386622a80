import math

import numpy as np
import pytest

from elvquad import measure, spice
from model import run_loop

PERIOD = 2.5e-9


@pytest.fixture
def parameters():
    return run_loop.load_parameters()


def test_lock_voltage_of_first_cut(parameters):
    # band 2 makes 6.5 GHz at 0.35 V, band 4 makes 6.0 GHz, both at 25 GHz/V
    assert run_loop.lock_voltage(parameters, 2, 400e6) == pytest.approx(0.346)
    assert run_loop.lock_voltage(parameters, 4, 350e6) == pytest.approx(0.334)


def test_nearest_band(parameters):
    assert run_loop.nearest_band(parameters, 400e6) == 2
    assert run_loop.nearest_band(parameters, 350e6) == 6
    assert run_loop.nearest_band(parameters, 375e6) == 4


def test_divider_lag_sign_and_edges(parameters):
    assert run_loop.divider_lag(parameters, 400e6) == pytest.approx(math.asin(0.35 / 0.75) / (2 * math.pi))
    assert run_loop.divider_lag(parameters, 350e6) == pytest.approx(math.asin(-0.45 / 0.75) / (2 * math.pi))
    parameters["divider"]["free_hz"] = 1.3e9
    assert run_loop.divider_lag(parameters, 400e6) is None


def test_band_bits():
    assert run_loop.band_bits(6) == [0, 1, 1]
    assert run_loop.band_bits(1) == [1, 0, 0]
    for band in (-1, 8):
        with pytest.raises(ValueError):
            run_loop.band_bits(band)


def settling(errors):
    reference = np.arange(len(errors)) * PERIOD
    return reference, reference + np.asarray(errors)


def known_errors():
    return np.concatenate([np.linspace(150e-12, 20e-12, 40), np.full(5, 4e-12), np.full(5, 6e-12)])


def test_figures_known_answer():
    errors = known_errors()
    result = run_loop.figures(*settling(errors), 1 / PERIOD)
    assert result["step_ps"] == pytest.approx(150.0)
    assert result["phase_error_ps"] == pytest.approx(6.0)
    assert result["drift_ps"] == pytest.approx(2.0)
    ppm = (10 * PERIOD / (10 * PERIOD + errors[10] - errors[0]) - 1) * 1e6
    assert result["freq_error_ppm"] == pytest.approx(ppm)
    assert result["freq_error_ppm"] > 0


def test_figures_when_fb_leads():
    result = run_loop.figures(*settling(-known_errors()), 1 / PERIOD)
    assert result["step_ps"] == pytest.approx(150.0)
    assert result["phase_error_ps"] == pytest.approx(6.0)
    assert result["drift_ps"] == pytest.approx(2.0)
    assert result["freq_error_ppm"] < 0


def test_figures_fail_without_fb_at_the_end():
    reference, feedback = settling(known_errors())
    with pytest.raises(measure.MeasureError):
        run_loop.figures(reference, feedback[:-3], 1 / PERIOD)
    with pytest.raises(measure.MeasureError):
        run_loop.figures(reference, [], 1 / PERIOD)


def test_rates_count_slips():
    reference = np.arange(40) * PERIOD
    feedback = np.arange(38) * PERIOD * 40 / 38
    prescaled = np.arange(40) * PERIOD
    time = np.linspace(0, reference[-1], 1001)
    vctrl = np.where(time < reference[-11], 0.346, 0.350)
    result = run_loop.rates(reference, feedback, prescaled, time, vctrl)
    assert result["fb_mhz"] == pytest.approx(380.0)
    assert result["pre_mhz"] == pytest.approx(400.0)
    assert result["slips"] == 2
    assert result["vctrl_shift_mv"] == pytest.approx(4.0, abs=0.05)


def test_deck_start(parameters):
    text = run_loop.deck(parameters, "elvquad.osdi", step=150e-12, preset_offset=2e-3)
    assert ".ic v(vctrl)=0.348 v(cz)=0.348 v(vreg)=0.348" in text
    pulse = text.split("PULSE(")[1].split()
    first_ref = float(pulse[2]) + float(pulse[3]) / 2
    assert first_ref == pytest.approx(PERIOD / 4 - 150e-12)
    with pytest.raises(ValueError):
        run_loop.deck(parameters, "elvquad.osdi", step=700e-12)


def linear_error(parameters, step, stop, dt=1e-12):
    """fb's lag by Euler steps of the averaged loop, with the detector's half-period delay."""
    pump, filt, ring = parameters["pump"], parameters["filter"], parameters["ring"]
    fnom = 6.4e9
    pole = 1 / (2 * math.pi * parameters["regulator"]["pole_hz"])
    delay = int(round(PERIOD / 2 / dt))
    history = np.full(int(round(stop / dt)) + delay + 1, step)
    vctrl, vz, vreg = 0.0, 0.0, 0.0
    for index in range(delay, len(history) - 1):
        current = pump["current_a"] * history[index - delay] / PERIOD
        vctrl, vz = (vctrl + (current - (vctrl - vz) / filt["r_ohm"]) / filt["cp_f"] * dt,
                     vz + (vctrl - vz) / filt["r_ohm"] / filt["cz_f"] * dt)
        vreg += (vctrl - vreg) / pole * dt
        history[index + 1] = history[index] - ring["kvco_hz_per_v"][2] * vreg / fnom * dt
    return history[-1]


def test_loop_settles_like_linear_model(parameters, tmp_path):
    stop = 30e-9
    text = run_loop.deck(parameters, run_loop.OSDI, step=150e-12, stop=stop + 3e-9)
    spice.run(text, tmp_path, "loop", ["loop.txt"])
    data = spice.read_wrdata(tmp_path / "loop.txt", run_loop.SIGNALS)
    reference = measure.crossings(data["time"], data["ref"], 0.35)
    feedback = measure.crossings(data["time"], data["fb"], 0.35)
    times, errors = measure.phase_errors(reference, feedback)
    index = np.argmin(np.abs(times - stop))
    expected = linear_error(parameters, 150e-12, times[index] - times[0])
    assert errors[0] == pytest.approx(150e-12, abs=1e-12)
    assert errors[index] == pytest.approx(expected, abs=2e-12)
    assert 15e-12 < errors[index] < 60e-12


def test_divider_out_of_lock_reverses_loop(parameters, tmp_path):
    parameters["divider"]["free_hz"] = 1.3e9
    text = run_loop.deck(parameters, run_loop.OSDI, stop=100e-9)
    spice.run(text, tmp_path, "loop", ["loop.txt"])
    data = spice.read_wrdata(tmp_path / "loop.txt", run_loop.SIGNALS)
    edges = {name: measure.crossings(data["time"], data[name], 0.35) for name in ("ref", "fb", "pre")}
    result = run_loop.rates(edges["ref"], edges["fb"], edges["pre"], data["time"], data["vctrl"])
    # fb runs slow, so the pump raises vctrl and the ring, and fb gets no faster
    assert result["fb_mhz"] < 345
    assert result["pre_mhz"] > 402
    assert result["vctrl_shift_mv"] > 1.5
    assert result["slips"] >= 5
