import math

import numpy as np
import pytest

from benches import startup
from elvquad import measure
from model import plant, run_loop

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
    assert names == ["cold_350", "cold_400", "move_0_105"]
    chosen = {case.name: case for case in startup.cases(parameters, "ss")}
    assert chosen["divider_3"].plant.parked_ratio == pytest.approx(1.65 / 1.03)
    assert "flag_late" in chosen["divider_3"].checks and "band" not in chosen["divider_3"].checks
    moved = chosen["move_0_105"].plant
    assert moved.fref == 350e6
    assert (moved.drift_low, moved.drift_high, moved.drift_start) == (0.151, 0.001, startup.MOVE_START)
    assert chosen["move_0_105"].stop > startup.MOVE_START + startup.MOVE_RAMP
    del parameters["temperature"]
    with pytest.raises(startup.BenchError):
        startup.cases(parameters, "tt")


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


def test_divider_trim_known_answer():
    # edges 3.25 + 0.16 c and 1.97 + 0.48 c GHz cross 6.05 GHz at codes 17.5 and 8.5, so the window is 9 to 17,
    # and the placed code 11 locks from 5.01 to 7.25 GHz; parked at 1.3 times a quarter of their middle
    found = {"window": [9, 17], "trim_code": 11, "lock_min_hz": 5.01e9, "lock_max_hz": 7.25e9,
             "parked_hz": 1.3 * 6.13e9 / 4}
    values = startup.divider_trim(found, 6.05e9)
    assert values["low0_hz"] == pytest.approx(3.25e9)
    assert values["low_step_hz"] == pytest.approx(0.16e9)
    assert values["high0_hz"] == pytest.approx(1.97e9)
    assert values["high_step_hz"] == pytest.approx(0.48e9)
    assert values["parked_ratio"] == pytest.approx(1.3)
    # a plant from them finds the same window
    model = plant.Plant(low0=values["low0_hz"], low_step=values["low_step_hz"], high0=values["high0_hz"],
                        high_step=values["high_step_hz"], fref=6.05e9 / 16)
    assert model.locks(9, 6.05e9) and model.locks(17, 6.05e9)
    assert not model.locks(8, 6.05e9) and not model.locks(18, 6.05e9)


def test_divider_trim_fails_on_a_garbled_fit():
    found = {"window": [9, 17], "trim_code": 11, "lock_min_hz": 5.01e9, "lock_max_hz": 7.25e9, "parked_hz": 2e9}
    with pytest.raises(startup.BenchError):
        startup.divider_trim(found | {"trim_code": 18}, 6.05e9)
    with pytest.raises(startup.BenchError):
        startup.divider_trim(found | {"lock_min_hz": 6.1e9}, 6.05e9)
    with pytest.raises(KeyError):
        startup.divider_trim({"window": [9, 17]}, 6.05e9)
