import math

import numpy as np
import pytest

from elvquad import fits, kit
from model import run_loop

HEADER = "* ss\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n.param cwire=1.5e-16\n"


def test_lock_line_known_answer_and_order():
    low = (0.34, 6.0e9, 0.408, 1.00e-3)
    high = (0.36, 6.8e9, 0.432, 1.12e-3)
    line = fits.lock_line(low, high)
    assert line["vctrl_v"] == pytest.approx(0.35)
    assert line["vreg_v"] == pytest.approx(0.42)
    assert line["gain"] == pytest.approx(1.2)
    assert line["current_a"] == pytest.approx(1.06e-3)
    assert line["conductance_s"] == pytest.approx(0.12e-3 / 0.024)
    for points in ((high, low), (low, (0.36, 6.8e9, 0.400, 1.12e-3)), (low, (0.36, 5.9e9, 0.432, 1.12e-3)),
                   (low, (0.36, 6.8e9, math.nan, 1.12e-3)), (low, (0.36, 6.8e9, 0.432))):
        with pytest.raises(fits.FitError):
            fits.lock_line(*points)


def held_pump():
    levels = np.linspace(0.15, 0.55, 9)
    return {"window_vctrl_v": list(levels), "window_up_a": list(20e-6 + 10e-6 * (levels - 0.35)),
            "window_down_a": list(np.full(9, 20e-6))}


def test_pump_at_the_lock_voltage():
    found = fits.pump_at(held_pump(), 0.375)
    assert found["current_a"] == pytest.approx(20.125e-6)
    assert found["mismatch"] == pytest.approx(0.25e-6 / 20e-6)
    below = fits.pump_at(held_pump(), 0.325)
    assert below["mismatch"] == pytest.approx(-0.25e-6 / 20e-6)
    with pytest.raises(fits.FitError):
        fits.pump_at(held_pump(), 0.6)


def test_phase_step_fit_meets_the_lock(monkeypatch, tmp_path):
    vlock, kvco, fref, band = 0.3478, 37.3e9, 399.75e6, 2

    def ring_point(header, netlist, folder, code, vctrl, name, estimate=None):
        assert code == band and estimate[1] < 16 * fref < estimate[0]
        return 16 * fref + kvco * (vctrl - vlock), 1.2 * vctrl, 1e-3 + 4e-3 * 1.2 * vctrl

    def regulator(header, netlist, folder, vdd, line, name, vctrl=None):
        assert vctrl == vlock and line["gain"] == pytest.approx(1.2)
        return 1.19, 1.7e9

    held = held_pump() | {"leakage_a": 2e-12, "current_a": 20e-6, "mismatch": 0.0}
    monkeypatch.setattr(fits.ring_runs, "ring_point", ring_point)
    monkeypatch.setattr(fits, "regulator", regulator)
    monkeypatch.setattr(fits, "pump", lambda *arguments: held)
    monkeypatch.setattr(fits, "detector", lambda *arguments: 43e-12)
    parameters = fits.phase_step(HEADER, kit.cell_netlist(["lpf"]), tmp_path, 0.665, band, vlock, kvco, fref)
    parameters = fits.write(parameters, tmp_path / "fitted.toml", "test")

    assert run_loop.lock_voltage(parameters, band, fref) == pytest.approx(vlock)
    gain = parameters["regulator"]["gain"]
    assert gain == pytest.approx(1.2)
    assert gain * parameters["ring"]["kvco_hz_per_v"][band] == pytest.approx(kvco)
    assert parameters["regulator"]["pole_hz"] == 1.7e9
    assert parameters["pump"]["current_a"] == pytest.approx(20e-6 + 10e-6 * (vlock - 0.35) / 2)
    assert parameters["detector"]["reset_delay_s"] == 43e-12
    assert parameters["filter"]["r_ohm"] == pytest.approx(1150.0)
    assert run_loop.nearest_band(parameters, fref) == band
    assert all(math.isnan(parameters["ring"]["freq_hz"][other]) for other in range(8) if other != band)
    assert "divider" in parameters["fit"]["first_cut"]

    with pytest.raises(fits.FitError):
        fits.phase_step(HEADER, kit.cell_netlist(["lpf"]), tmp_path, 0.665, band, vlock, -kvco, fref)


def test_model_deck_starts_vreg_at_the_regulators_output():
    parameters = run_loop.load_parameters()
    parameters["regulator"]["gain"] = 1.2
    parameters["ring"]["freq_hz"] = [math.nan] * 2 + [6.5e9] + [math.nan] * 5
    text = run_loop.deck(parameters, "elvquad.osdi", band=2)
    vctrl = run_loop.lock_voltage(parameters, 2, 400e6)
    assert f"v(vreg)={1.2 * vctrl:.9g}" in text
    assert "freq2=6.5e+09" in text and "freq3=" not in text
    assert "rise_delay=1e-12 fall_delay=1e-12 ic=0" in text
    with pytest.raises(ValueError):
        run_loop.deck(parameters, "elvquad.osdi", band=3)
