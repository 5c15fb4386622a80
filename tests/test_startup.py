import math

import numpy as np
import pytest

from dataclasses import replace
from pathlib import Path

from benches import startup
from elvquad import fits, measure
from model import cosim, plant, run_loop

FREF = 400e6
KVCO = 25e9


def ripple(amplitude, stop=10e-6, harmonic=0.0, ramp=0.0, seed=3, fref=FREF):
    """vreg at 0.35 V with a sine at fref, an optional one at 2 fref and a ramp, on uneven time steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(10e-12, 50e-12, int(stop / 25e-12) + 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop + 100e-12]
    time[-1] = max(time[-1], stop)
    vreg = (0.35 + amplitude * np.sin(2 * np.pi * fref * time + 0.3)
            + harmonic * np.sin(4 * np.pi * fref * time) + ramp * time / 1e-6)
    return time, vreg


# Reference spur

def test_spur_known_answer():
    # 1 uV at fref through 25 GHz/V: 25 kHz of deviation, an index of 6.25e-5, sidebands at -90.1 dBc
    time, vreg = ripple(1e-6, harmonic=3e-6, ramp=0.1e-3)
    assert startup.reference_spur(time, vreg, FREF, KVCO, 10e-6) == pytest.approx(-90.10, abs=0.1)


def test_spur_with_repeated_time_points():
    time, vreg = ripple(1e-6)
    repeated = np.sort(np.concatenate([time, time[::50]]))
    values = np.interp(repeated, time, vreg)
    assert startup.reference_spur(repeated, values, FREF, KVCO, 10e-6) == pytest.approx(-90.10, abs=0.1)
    with pytest.raises(measure.MeasureError):
        startup.reference_spur(time[::-1], vreg[::-1], FREF, KVCO, 10e-6)


def test_spur_scales_with_ripple_and_gain():
    time, vreg = ripple(1e-6)
    base = startup.reference_spur(time, vreg, FREF, KVCO, 10e-6)
    doubled = startup.reference_spur(*ripple(2e-6), FREF, KVCO, 10e-6)
    assert doubled - base == pytest.approx(6.02, abs=0.05)
    assert startup.reference_spur(time, vreg, FREF, 2 * KVCO, 10e-6) - base == pytest.approx(6.02, abs=0.05)
    # at 350 MHz the same deviation is a larger index, and a 400 MHz ripple is no 350 MHz spur
    slower = startup.reference_spur(*ripple(1e-6, fref=350e6), 350e6, KVCO, 10e-6)
    assert slower - base == pytest.approx(20 * math.log10(400 / 350), abs=0.05)
    assert startup.reference_spur(time, vreg, 350e6, KVCO, 10e-6) < base - 60


def test_spur_ignores_other_harmonics():
    time, vreg = ripple(0.0, harmonic=1e-6)
    vreg = vreg + 1e-9 * np.sin(2 * np.pi * FREF * time)
    # 1 nV at fref beside 1 uV at 2 fref still reads as 1 nV
    assert startup.reference_spur(time, vreg, FREF, KVCO, 10e-6) == pytest.approx(-150.1, abs=0.3)


def test_spur_fails_on_missing_input():
    time, vreg = ripple(1e-6)
    with pytest.raises(measure.MeasureError):
        startup.reference_spur(time, vreg, FREF, KVCO, 11e-6)
    with pytest.raises(measure.MeasureError):
        startup.reference_spur(time[time > 9.5e-6], vreg[time > 9.5e-6], FREF, KVCO, 10e-6)
    with pytest.raises(measure.MeasureError):
        startup.reference_spur(time, vreg, FREF, KVCO, 10e-6, window=0.2e-6)
    broken = vreg.copy()
    broken[-100] = np.nan
    with pytest.raises(measure.MeasureError):
        startup.reference_spur(time, broken, FREF, KVCO, 10e-6)
    with pytest.raises(measure.MeasureError):
        startup.reference_spur([], [], FREF, KVCO, 10e-6)


# Lock flag

def event(time, lock, **values):
    return {"time": time, "lock": lock, "band": 2, "lost": 0} | values


def test_flag_rise_known_time():
    events = [event(0.0, 0), event(3e-6, 0), event(6.2e-6, 1), event(8e-6, 1)]
    assert startup.flag_rise(events, 20e-9) == pytest.approx(6.18e-6)


def test_flag_rise_takes_the_last_rise():
    events = [event(0.0, 0), event(4e-6, 1), event(4.5e-6, 0), event(7.1e-6, 1)]
    assert startup.flag_rise(events, 20e-9) == pytest.approx(7.08e-6)


def test_flag_rise_fails_without_a_flag():
    with pytest.raises(measure.MeasureError):
        startup.flag_rise([event(0.0, 0), event(4e-6, 1), event(5e-6, 0)], 20e-9)
    with pytest.raises(measure.MeasureError):
        startup.flag_rise([], 20e-9)
    with pytest.raises(measure.MeasureError):
        startup.flag_rise([event(0.0, None)], 20e-9)
    with pytest.raises(measure.MeasureError):
        startup.flag_rise([event(10e-9, 1)], 20e-9)


def test_worst_in_both_orders():
    assert startup.worst({"cold_350": 7.4, "cold_400": 6.1}) == ("cold_350", 7.4)
    assert startup.worst({"cold_350": 6.1, "cold_400": 7.4}) == ("cold_400", 7.4)
    assert startup.worst({"cold_350": -62.0, "cold_400": -48.5}) == ("cold_400", -48.5)
    assert startup.worst({"cold_350": -48.5, "cold_400": -62.0}) == ("cold_350", -48.5)
    with pytest.raises(measure.MeasureError):
        startup.worst({})


# Parameters and cases

def test_fill_bands_known_answer():
    # period linear in the code: 1/f = (100 + 10 code) ps, measured at bands 2, 3 and 4, lines at 3 and 4
    centres = {band: 1 / ((100 + 10 * band) * 1e-12) for band in (4, 3, 2)}
    nan = math.nan
    gain, centre = 0.9, 0.35
    freq = [nan, nan, nan, centres[3] - 30e9 * (gain - 1) * centre, centres[4] - 40e9 * (gain - 1) * centre,
            nan, nan, nan]
    kvco = [nan, nan, nan, 30e9, 40e9, nan, nan, nan]
    filled, gains = startup.fill_bands(freq, kvco, gain, centre, centres)
    assert gains == [30e9, 30e9, 30e9, 30e9, 40e9, 40e9, 40e9, 40e9]
    assert filled[3] == freq[3] and filled[4] == freq[4]
    # band 2 from its own centre point, bands 0 and 7 from the line through the periods
    assert filled[2] == pytest.approx(centres[2] + 30e9 * 0.1 * centre)
    assert filled[0] == pytest.approx(1e10 + 30e9 * 0.1 * centre)
    assert filled[7] == pytest.approx(1 / 170e-12 + 40e9 * 0.1 * centre)
    # the model at vctrl = centre gives each band's frequency there
    assert filled[2] + gains[2] * (gain - 1) * centre == pytest.approx(centres[2])


def test_fill_bands_needs_two_centres_and_a_line():
    nan = math.nan
    with pytest.raises(startup.BenchError):
        startup.fill_bands([nan] * 8, [nan] * 8, 1.0, 0.35, {3: 6e9, 4: 5.5e9})
    with pytest.raises(startup.BenchError):
        startup.fill_bands([nan] * 3 + [6e9] + [nan] * 4, [nan] * 3 + [30e9] + [nan] * 4, 1.0, 0.35, {3: 6e9})


def test_unmeasured_bands():
    events = [{"band": 4}, {"band": 6}, {"band": None}, {"band": 5}]
    assert startup.unmeasured_bands(events, (4, 5, 6)) == []
    assert startup.unmeasured_bands(events, (4, 5)) == [6]
    assert startup.unmeasured_bands(events, None) == []


def test_plant_from_first_cut():
    model = startup.plant_from(run_loop.load_parameters(), 350e6)
    assert model.fref == 350e6
    assert model.bands[0] == 7.0e9 and model.bands[7] == 5.25e9
    assert model.gain(3) == 25e9
    assert (model.low0, model.high_step, model.parked_ratio) == (3.33e9, 0.48e9, 1.65)
    assert (model.current, model.mismatch, model.leakage) == (28e-6, 0.0, 0.0)
    assert not startup.has_spur(model)


def test_plant_from_garbled_parameters():
    parameters = run_loop.load_parameters()
    del parameters["trim"]["high_step_hz"]
    with pytest.raises(startup.BenchError, match="high_step_hz"):
        startup.plant_from(parameters, 400e6)
    parameters = run_loop.load_parameters()
    parameters["divider"]["ratio"] = 8
    with pytest.raises(startup.BenchError):
        startup.plant_from(parameters, 400e6)
    parameters = run_loop.load_parameters()
    parameters["ring"]["freq_hz"] = parameters["ring"]["freq_hz"][:7]
    with pytest.raises(startup.BenchError):
        startup.plant_from(parameters, 400e6)


def test_pump_and_gains_reach_the_deck():
    gains = tuple(20e9 + 1e9 * band for band in range(8))
    model = plant.Plant(gains=gains, mismatch=0.04, leakage=2e-9, knee=0.05)
    text = plant.deck(model, "elvquad.osdi", "ctrl.vvp", 1e-6, raw=("vreg",), raw_output="spur.txt")
    assert "kvco0=2e+10" in text and "kvco7=2.7e+10" in text
    assert "(1+0.04/2)*v(upa)" in text and "(1-0.04/2)*v(dna)" in text
    assert "+2e-09\n" in text and "/0.05))" in text
    assert "wrdata spur.txt v(vreg)\nlinearize" in text
    assert "wrdata" not in plant.deck(plant.Plant(), "elvquad.osdi", "ctrl.vvp", 1e-6).split("linearize")[0]


def test_edges_moved_by_temperature():
    model = plant.Plant(drift_low=0.151, drift_high=0.001, drift_start=9e-6, drift_ramp=2e-6)
    assert model.lock_edges(12, 8e-6) == pytest.approx((5.25e9, 7.49e9))
    assert model.lock_edges(12, 10e-6) == pytest.approx((5.25e9 * 1.0755, 7.49e9 * 1.0005))
    assert model.lock_edges(12) == pytest.approx((5.25e9 * 1.151, 7.49e9 * 1.001))
    # the placed code 12 of the window 10 to 19 still holds 6.4 GHz after the move, but at 350 MHz the
    # placed code 10 of the window 9 to 14 loses 5.6 GHz, its lower edge rising from 4.93 to 5.67 GHz
    assert model.locks(12, 6.4e9)
    assert plant.Plant().locks(10, 5.6e9) and not model.locks(10, 5.6e9)
    assert plant.Plant(fref=350e6).window(12, 6) == (9, 14)


def test_cases_by_corner():
    parameters = run_loop.load_parameters()
    names = [case.name for case in startup.cases(parameters, "tt")]
    assert names == ["cold_350", "cold_387p5", "cold_400", "move"]
    chosen = {case.name: case for case in startup.cases(parameters, "ss")}
    assert chosen["divider_3"].plant.parked_ratio == pytest.approx(1.65 / 1.03)
    assert "flag_late" in chosen["divider_3"].checks and "band" not in chosen["divider_3"].checks
    assert all("flag_late" in case.checks for case in chosen.values())
    # the first cut's fractional moves run at 350 MHz
    moved = chosen["move"].plant
    assert moved.fref == 350e6
    assert (moved.drift_low, moved.drift_high, moved.drift_start) == (0.151, 0.001, startup.MOVE_START)
    assert chosen["move"].stop > startup.MOVE_START + startup.MOVE_RAMP
    assert [case.name for case in startup.cases(parameters, "ss", debug=True)] == ["cold_400"]
    del parameters["temperature"]
    with pytest.raises(startup.BenchError):
        startup.cases(parameters, "tt")


def fitted(far=True):
    """First-cut parameters with a fitted divider: a parked table over the codes and edges moved for 0 C."""
    parameters = run_loop.load_parameters()
    parked = [1.5e9 + 0.1e9 * code for code in range(32)]
    parameters["trim"] = {"low0_hz": 0.6e9, "low_step_hz": 0.4e9, "high0_hz": -0.4e9, "high_step_hz": 0.8e9,
                          "parked_hz": parked, "parked_codes": [8, 12, 14, 15, 16]}
    parameters["temperature"] = {"low0_hz": 0.2e9, "low_step_hz": 0.4e9, "high0_hz": -1.2e9, "high_step_hz": 0.8e9,
                                 "temperature_c": 0.0, "fref_hz": 400e6}
    if far:
        parameters["temperature"] |= {"parked_hz": [value * 0.9 for value in parked], "parked_codes": [16, 20, 22]}
    return parameters


def test_cases_on_a_fitted_divider():
    chosen = {case.name: case for case in startup.cases(fitted(), "ss")}
    cold = chosen["cold_400"].plant
    assert cold.parked[16] == pytest.approx(3.1e9) and cold.parked_frequency(16) == pytest.approx(3.1e9)
    assert chosen["cold_400"].parked == (8, 12, 14, 15, 16) and chosen["cold_400"].far_parked is None
    assert chosen["divider_3"].plant.parked[16] == pytest.approx(3.1e9 / 1.03)
    moved = chosen["move"]
    assert moved.plant.fref == 400e6 and moved.far_parked == (16, 20, 22)
    assert moved.plant.far_edges == (0.2e9, 0.4e9, -1.2e9, 0.8e9)
    assert moved.plant.parked_frequency(16, startup.MOVE_START + startup.MOVE_RAMP) == pytest.approx(0.9 * 3.1e9)
    # without a far table the parked codes stay those of the near one
    assert startup.temperature_move(fitted(far=False))[2] is None


def test_temperature_move_garbled():
    parameters = fitted()
    del parameters["temperature"]["high_step_hz"]
    with pytest.raises(startup.BenchError, match="high_step_hz"):
        startup.temperature_move(parameters)
    parameters = fitted()
    parameters["trim"]["parked_hz"] = parameters["trim"]["parked_hz"][:31]
    with pytest.raises(startup.BenchError):
        startup.plant_from(parameters, 400e6)
    assert startup.move_reference(105.0) == 350e6 and startup.move_reference(0.0) == 400e6
    with pytest.raises(startup.BenchError):
        startup.move_reference(25.0)


def test_preset_frequency_with_regulator_gain():
    # tt fit: band 2 at 6.820 and band 3 at 5.984 GHz in the table, 45.6 and 40.5 GHz/V, gain 0.9875, so at
    # the preset they run at 6.621 and 5.807 GHz and band 2 is the nearer to 6.4 GHz
    bands = (9.45e9, 7.92e9, 6.820e9, 5.984e9, 5.334e9, 4.823e9, 4.402e9, 4.051e9)
    gains = (45.6e9,) * 3 + (40.5e9,) * 5
    model = plant.Plant(bands=bands, gains=gains, regulator_gain=0.9875)
    assert model.preset_frequency(2) == pytest.approx(6.6205e9, rel=1e-4)
    assert model.nearest_band() == 2
    # without the gain bands 2 and 3 run at 6.820 and 5.984 GHz, 8 counts either side of 128, and the logic
    # keeps the faster on a tie; at 6.90 GHz band 2 counts 138 and band 3 is the nearer
    assert plant.Plant(bands=bands, gains=gains).nearest_band() == 2
    assert plant.Plant(bands=bands[:2] + (6.9e9,) + bands[3:], gains=gains).nearest_band() == 3


def test_accepted_bands():
    gains = (39.6e9,) + (33.6e9,) * 7
    # ss fit: bands 0 and 1 at 7.020 and 5.778 GHz at the preset lie 620 and 622 MHz from 6.4 GHz, well within
    # one count (50 MHz at 400 MHz), so either may be picked
    ss = plant.Plant(bands=(7.3295e9, 6.0399e9, 5.1518e9, 4.493e9, 3.992e9, 3.6035e9, 3.2856e9, 3.023e9),
                     gains=gains, regulator_gain=0.97653, vdd=0.665)
    assert set(startup.accepted_bands(ss)) == {0, 1}
    # 6.621 and 5.807 GHz: only band 2, in either order of the table's ends
    bands = (9.45e9, 7.92e9, 6.820e9, 5.984e9, 5.334e9, 4.823e9, 4.402e9, 4.051e9)
    tt = plant.Plant(bands=bands, gains=(45.6e9,) * 3 + (40.5e9,) * 5, regulator_gain=0.9875)
    assert startup.accepted_bands(tt) == (2,)
    # 6.44 and 6.30 GHz: only band 3, the nearer by 100 MHz
    near = plant.Plant(bands=(7.2e9, 7.0e9, 6.7e9, 6.44e9, 6.30e9, 6.0e9, 5.8e9, 5.6e9))
    assert startup.accepted_bands(near) == (3,)
    near_low = plant.Plant(bands=(7.2e9, 7.0e9, 6.7e9, 6.50e9, 6.36e9, 6.0e9, 5.8e9, 5.6e9))
    assert startup.accepted_bands(near_low) == (4,)
    # a slowest band still fast is the only one within its reach (6.1 GHz counts 139 of 128 at 350 MHz), and
    # none beyond it (6.6 GHz, 151)
    assert startup.accepted_bands(plant.Plant(fref=350e6, bands=tuple(6.1e9 + 1e9 * (7 - b) for b in range(8)))) == (7,)
    assert startup.accepted_bands(plant.Plant(fref=350e6, bands=tuple(6.6e9 + 1e9 * (7 - b) for b in range(8)))) == ()
    # a fastest band still slow, within (5.8 GHz counts 116 of 128 at 400 MHz) and beyond (4.9 GHz, 98)
    assert startup.accepted_bands(plant.Plant(bands=tuple(5.8e9 - 0.3e9 * b for b in range(8)))) == (0,)
    assert startup.accepted_bands(plant.Plant(bands=tuple(4.9e9 - 0.3e9 * b for b in range(8)))) == ()


# Divider fit

def test_window_edges_known_answer():
    # windows 8 to 12 at 5.6 GHz and 9 to 14 at 6.4 GHz: the upper edge crosses at codes 7.5 and 8.5 (0.8 GHz a
    # code), the lower edge at 12.5 and 14.5 (0.4 GHz a code)
    windows = {5.6e9: (8, 12), 6.4e9: (9, 14)}
    edges = fits.window_edges(windows)
    assert edges["high_step_hz"] == pytest.approx(0.8e9) and edges["high0_hz"] == pytest.approx(-0.4e9)
    assert edges["low_step_hz"] == pytest.approx(0.4e9) and edges["low0_hz"] == pytest.approx(0.6e9)
    assert fits.window_edges(dict(reversed(windows.items()))) == edges
    model = plant.Plant(low0=edges["low0_hz"], low_step=edges["low_step_hz"], high0=edges["high0_hz"],
                        high_step=edges["high_step_hz"])
    for f_in, (low, high) in windows.items():
        assert [code for code in range(32) if model.locks(code, f_in)] == list(range(low, high + 1))


def test_window_edges_with_an_end_that_stays():
    # both low ends at code 9: the upper edge crosses a quarter code either side of 8.5, 1.6 GHz a code
    edges = fits.window_edges({5.6e9: (9, 12), 6.4e9: (9, 14)})
    assert edges["high_step_hz"] == pytest.approx(1.6e9)
    model = plant.Plant(low0=edges["low0_hz"], low_step=edges["low_step_hz"], high0=edges["high0_hz"],
                        high_step=edges["high_step_hz"])
    assert [code for code in range(32) if model.locks(code, 5.6e9)] == [9, 10, 11, 12]
    assert fits.crossings(9, 7) == (9, 7) and fits.crossings(8, 8) == (8.25, 7.75)


def test_window_edges_garbled():
    with pytest.raises(fits.FitError):
        fits.window_edges({5.6e9: (9, 12)})
    # the window moves up as the frequency falls
    with pytest.raises(fits.FitError):
        fits.window_edges({5.6e9: (10, 16), 6.4e9: (9, 14)})
    with pytest.raises(fits.FitError):
        fits.window_edges({5.6e9: (12, 9), 6.4e9: (9, 14)})
    with pytest.raises(fits.FitError):
        fits.crossings(6, 7)


def test_shifted_edges_keep_slopes():
    edges = fits.window_edges({5.6e9: (8, 12), 6.4e9: (9, 14)})
    moved = fits.shifted_edges(edges, (6, 11), 5.6e9)
    assert moved["high_step_hz"] == edges["high_step_hz"] and moved["low_step_hz"] == edges["low_step_hz"]
    model = plant.Plant(low0=moved["low0_hz"], low_step=moved["low_step_hz"], high0=moved["high0_hz"],
                        high_step=moved["high_step_hz"])
    assert [code for code in range(32) if model.locks(code, 5.6e9)] == list(range(6, 12))
    with pytest.raises(fits.FitError):
        fits.shifted_edges(edges, (11, 6), 5.6e9)


def test_fill_parked_known_answer():
    table = fits.fill_parked({16: 3.5e9, 8: 2.5e9, 12: 3.0e9})
    assert len(table) == 32
    assert table[8] == 2.5e9 and table[12] == 3.0e9 and table[16] == 3.5e9
    assert table[10] == pytest.approx(2.75e9) and table[0] == pytest.approx(1.5e9)
    assert table[20] == pytest.approx(4.0e9)
    with pytest.raises(fits.FitError):
        fits.fill_parked({16: 3.5e9})
    with pytest.raises(fits.FitError):
        fits.fill_parked({16: 3.5e9, 8: math.nan})
    with pytest.raises(fits.FitError):
        fits.fill_parked({16: 3.5e9, 8: -1.0})


def test_coarse_trim_as_the_logic():
    # parked 1.5 + 0.1 code GHz against 211/128 of 1.6 GHz (2.6375 GHz): code 11 (2.6 GHz) is the highest at or
    # below, and code 12 (2.7 GHz) is farther, so 11; parked 3 % slow, 12 (2.621 GHz) and 13 (2.718 GHz) give 12
    visited = []

    def parked(code):
        visited.append(code)
        return 1.5e9 + 0.1e9 * code

    assert fits.coarse_trim(parked, 400e6) == 11
    assert visited[0] == 16 and 12 in visited
    assert fits.coarse_trim(parked, 400e6, 1 / 1.03) == 12
    assert fits.coarse_trim(parked, 350e6) == 8


# Parked codes

def coarse_event(time, code, state=0, inj=0):
    return {"time": time, "state": state, "trim": code, "inj_en": inj, "band": 2}


def test_unmeasured_codes():
    case = startup.StartCase("move", "", plant.Plant(drift_start=10e-6, drift_ramp=2e-6), parked=(8, 12, 16),
                             far_parked=(16, 20))
    events = [coarse_event(0.0, 16), coarse_event(0.4e-6, 8), coarse_event(0.8e-6, 12),
              coarse_event(1.0e-6, 14, state=2), coarse_event(1.2e-6, 13, inj=1)]
    assert startup.unmeasured_codes(events, case) == []
    assert startup.unmeasured_codes(events + [coarse_event(1.1e-6, 10)], case) == [10]
    # after the ramp only the far table counts, and while it ramps both
    assert startup.unmeasured_codes([coarse_event(13e-6, 20), coarse_event(13.4e-6, 12)], case) == [12]
    assert startup.unmeasured_codes([coarse_event(11e-6, 16), coarse_event(11.4e-6, 20)], case) == [20]
    assert startup.unmeasured_codes(events + [coarse_event(1.1e-6, 10)], replace(case, parked=None)) == []


# Judgement on recorded event logs

CASES = Path(__file__).resolve().parent / "cases"


def recorded(name, stop=startup.STOP, fref=FREF):
    """A cold case on the logic bench's default plant with a pump mismatch, its recorded event log, flat waves
    and a ripple of 1 uV on vreg."""
    events = cosim.parse_events((CASES / name).read_text())
    time = np.linspace(0.0, stop, int(round(stop / 1e-9)) + 1)
    waves = {"time": time, "vctrl": np.full_like(time, 0.35), "slip": np.zeros_like(time),
             "lock": np.zeros_like(time)}
    model = plant.Plant(fref=fref, mismatch=0.01)
    case = startup.StartCase(f"cold_{fref / 1e6:.0f}", "", model, spur=True, stop=stop)
    return case, events, waves, lambda: ripple(1e-6, stop=stop, fref=fref)


def test_judge_recorded_cold_start():
    case = startup.judge(*recorded("startup_cold_400.log"))
    assert case.failures == [] and case.notes == []
    assert case.lock_time == pytest.approx(7.438765e-6)
    assert case.spur_dbc == pytest.approx(-90.10, abs=0.1)
    lines = startup.summary([case])
    assert "lock_time_us = 7.439" in lines and f"spur_dbc = {case.spur_dbc:.2f}" in lines


def test_judge_flag_outside_the_lock_states():
    case = startup.judge(*recorded("startup_flag_early.log"))
    assert any("lock flag in state acquire" in text for text in case.failures)
    lines = startup.summary([case, startup.judge(*recorded("startup_cold_400.log"))])
    assert not any(line.startswith("lock_time_us") for line in lines)
    assert not any(line.startswith("spur_dbc") for line in lines)
    assert "case_misses = 1" in lines and "miss cold_400: " in "\n".join(lines)


def test_judge_lock_at_9_2_us():
    case = startup.judge(*recorded("startup_lock_9200ns.log"))
    assert case.failures == [] and case.notes == []
    assert case.lock_time == pytest.approx(9.18e-6)
    assert case.spur_dbc == pytest.approx(-90.10, abs=0.1)
    assert "lock_time_us = 9.180" in startup.summary([case])
    # a run of the old 10.5 us leaves no room for the spur, which alone is dropped
    short = startup.judge(*recorded("startup_lock_9200ns.log", stop=10.5e-6))
    assert short.failures == [] and short.spur_dbc is None and "too late for the spur" in short.notes[0]
    lines = startup.summary([short])
    assert "lock_time_us = 9.180" in lines and not any(line.startswith("spur_dbc") for line in lines)


def test_run_leaves_room_for_the_spur():
    assert plant.Plant().reset_end + startup.LOCK_LIMIT + startup.SPUR_SETTLE <= startup.STOP - startup.SPUR_WINDOW


def test_summary_picks_the_worst_in_both_orders():
    first = startup.StartCase("cold_350", "", plant.Plant(), lock_time=7.2e-6, spur_dbc=-80.0, spur=True)
    second = startup.StartCase("cold_400", "", plant.Plant(), lock_time=8.1e-6, spur_dbc=-85.0, spur=True)
    for order in ([first, second], [second, first]):
        lines = startup.summary(order)
        assert "lock_time_us = 8.100" in lines and "spur_dbc = -80.00" in lines
    lines = startup.summary([first, replace(second, spur_dbc=None)])
    assert "lock_time_us = 8.100" in lines and not any(line.startswith("spur_dbc") for line in lines)


def test_judge_fails_on_a_garbled_log():
    with pytest.raises(cosim.BenchError):
        cosim.parse_events("no events here\n")
    case, events, waves, vreg = recorded("startup_cold_400.log")
    case = startup.judge(case, events[:-2], waves, vreg)
    assert any("no lock time" in text for text in case.failures)
    assert case.lock_time is None and case.spur_dbc is None


# Cold deck

def test_deck_starts_cold_with_the_regulator_enabled_by_the_logic():
    model = plant.Plant(parked=tuple(2e9 + 0.05e9 * code for code in range(32)), far_edges=(1e9, 0.4e9, 2e9, 0.8e9),
                        far_parked=tuple(1.9e9 + 0.05e9 * code for code in range(32)))
    text = plant.deck(model, "elvquad.osdi", "ctrl.vvp", 1e-6)
    assert ".ic v(vctrl)=0 v(cz)=0 v(vreg)=0 " in text
    assert "Nreg vhold regen vreg regulator_model" in text
    assert "parked_table=1" in text and "far=1 far_low0=1e+09 far_low_step=4e+08" in text
    assert "16*u(v(t4)-0.35), 0,2, 1,2.05," in text and "31,3.55)" in text and "31,3.45)" in text
    default = plant.deck(plant.Plant(), "elvquad.osdi", "ctrl.vvp", 1e-6)
    assert "Vparked parked 0 0" in default and "parked_table=0" in default and "far=0 " in default
    with pytest.raises(ValueError):
        plant.deck(plant.Plant(parked=(2e9,) * 31), "elvquad.osdi", "ctrl.vvp", 1e-6)
    with pytest.raises(ValueError):
        plant.deck(plant.Plant(far_edges=(1e9, 0.4e9, 2e9)), "elvquad.osdi", "ctrl.vvp", 1e-6)


def test_far_edges_ramp_in():
    model = plant.Plant(drift_start=10e-6, drift_ramp=2e-6, far_edges=(1.0e9, 0.4e9, 2.0e9, 0.8e9))
    assert model.lock_edges(10, 9e-6) == pytest.approx((3.33e9 + 1.6e9, 1.73e9 + 4.8e9))
    assert model.lock_edges(10, 11e-6) == pytest.approx((0.5 * (4.93e9 + 5.0e9), 0.5 * (6.53e9 + 10.0e9)))
    assert model.lock_edges(10) == pytest.approx((5.0e9, 10.0e9))
    # the default plant is the logic bench's: no table and no far edges
    assert plant.Plant().parked_frequency(12) == pytest.approx(1.65 * 0.5 * (5.25e9 + 7.49e9) / 4)


def test_move_without_a_far_window_is_a_listed_miss():
    parameters = fitted()
    parameters["temperature"] = {"temperature_c": 0.0, "fref_hz": 400e6,
                                 "error": "lock window 0 to 6 reaches the end of the code range"}
    chosen = {case.name: case for case in startup.cases(parameters, "tt")}
    assert "reaches the end" in chosen["move"].failures[0]
    assert startup.run_case(chosen["move"], None, None, None) is chosen["move"]
    cold = startup.StartCase("cold_400", "", plant.Plant(), lock_time=7.2e-6)
    lines = startup.summary([cold, chosen["move"]])
    assert "case_misses = 1" in lines and not any(line.startswith("lock_time_us") for line in lines)


def test_window_around_known_answer():
    tested = []

    def locked(code):
        tested.append(code)
        return 5 <= code <= 12

    assert fits.window_around(locked, 10) == (5, 12)
    # two codes a step, then the one between: 5 tests that lock and 3 that fail, against 8 and 2 code by code
    assert tested == [10, 8, 6, 4, 5, 12, 14, 13]
    assert fits.window_around(lambda code: 7 <= code <= 7, 7) == (7, 7)
    assert fits.window_around(lambda code: 3 <= code <= 20, 4) == (3, 20)


def test_window_around_fails_at_the_range_ends():
    with pytest.raises(fits.trim.TrimError):
        fits.window_around(lambda code: code <= 6, 4)
    with pytest.raises(fits.trim.TrimError):
        fits.window_around(lambda code: 20 <= code, 24)
    with pytest.raises(fits.trim.TrimError):
        fits.window_around(lambda code: 5 <= code <= 12, 14)


def test_move_that_holds_is_not_run():
    parameters = fitted()
    parameters["temperature"] = {"temperature_c": 105.0, "fref_hz": 350e6, "placed": 5, "holds": 1}
    move = {case.name: case for case in startup.cases(parameters, "tt")}["move"]
    assert not move.simulate and move.failures == [] and "code 5 still locks at 5.6 GHz at 105 C" in move.notes[0]
    assert move.plant.far_edges == () and move.plant.fref == 350e6
    assert startup.run_case(move, None, None, None) is move
    lines = startup.summary([startup.StartCase("cold_350", "", plant.Plant(), lock_time=7.2e-6), move])
    assert "lock_time_us = 7.200" in lines and "pass move: " in "\n".join(lines)


class FakeDivider:
    """trim.Divider on a plant's linear edges: the parked frequency and lock at one input frequency."""

    tests = []

    def __init__(self, header, netlist, folder, f_in, temperature=None):
        self.f_in, self.temperature, self.parked = f_in, temperature, {}
        shift = 0.0 if temperature is None else (1.5e9 if temperature > 50 else -0.5e9)
        self.model = plant.Plant(low0=0.6e9 + shift, low_step=0.4e9, high0=-0.4e9 + shift, high_step=0.8e9)

    def free_running(self, code):
        self.parked[code] = 1.5e9 + 0.1e9 * code
        return self.parked[code]

    def locked(self, code):
        FakeDivider.tests.append((self.f_in, self.temperature, code))
        return self.model.locks(code, self.f_in)


def test_startup_divider_on_a_known_divider(monkeypatch):
    monkeypatch.setattr(fits.trim, "Divider", FakeDivider)
    FakeDivider.tests = []
    found = fits.startup_divider("", "", "unused", (350e6, 400e6), [(400e6, 1 / 1.03)], (400e6, 0.0))
    # the plant's windows: 8 to 12 at 5.6 GHz and 9 to 14 at 6.4 GHz, coarse codes 8 and 11
    assert found["windows"] == {5.6e9: (8, 12), 6.4e9: (9, 14)}
    assert found["coarse"] == {350e6: 8, 400e6: 11}
    assert found["edges"] == pytest.approx(fits.window_edges(found["windows"]))
    assert {12, 11, 8} <= set(found["parked_hz"])
    # 0.5 GHz lower at 0 C: the placed code 10 still locks at 6.4 GHz, and no more is measured there
    move = found["move"]
    assert move["placed"] == 10 and move["holds"] and "window" not in move
    assert [test for test in FakeDivider.tests if test[1] is not None] == [(6.4e9, 0.0, 10)]


def test_startup_divider_move_that_loses_lock(monkeypatch):
    monkeypatch.setattr(fits.trim, "Divider", FakeDivider)
    found = fits.startup_divider("", "", "unused", (350e6, 400e6), (), (350e6, 105.0))
    move = found["move"]
    # The window 8 to 12 at 5.6 GHz places code 10 at its middle, as the host sets PLACE_SIXTEENTHS below
    # 375 MHz. 1.5 GHz higher at 105 C the window at 5.6 GHz moves down to 6 to 8, without it.
    assert found["windows"][5.6e9] == (8, 12)
    assert move["placed"] == 10 and not move["holds"]
    assert move["window"] == (6, 8)
    assert move["edges"]["low_step_hz"] == pytest.approx(0.4e9) and move["coarse"] == 8
    edges = move["edges"]
    moved = plant.Plant(low0=edges["low0_hz"], low_step=edges["low_step_hz"], high0=edges["high0_hz"],
                        high_step=edges["high_step_hz"])
    assert [code for code in range(32) if moved.locks(code, 5.6e9)] == [6, 7, 8]


def test_reference_list_and_names():
    assert startup.reference_list("400,362.5,350,375") == (350e6, 362.5e6, 375e6, 400e6)
    assert [startup.reference_name(fref) for fref in (350e6, 362.5e6, 387.5e6)] == ["350", "362p5", "387p5"]
    for bad in ("", "350,375", "362.5,400", "350,4o0", "350,nan,400", "300,350,400"):
        with pytest.raises(startup.BenchError):
            startup.reference_list(bad)


def test_cold_starts_alone_at_every_reference(monkeypatch):
    monkeypatch.setattr(startup, "REFERENCES", (350e6, 362.5e6, 400e6))
    monkeypatch.setattr(startup, "COLD_ONLY", True)
    chosen = startup.cases(run_loop.load_parameters(), "ss")
    assert [case.name for case in chosen] == ["cold_350", "cold_362p5", "cold_400"]
    assert chosen[1].plant.fref == 362.5e6 and chosen[1].about == "cold start at 362.5 MHz"
