import numpy as np
import pytest

from benches import logic
from elvquad import trim
from model import plant


def event(time, **values):
    base = {"time": time, "rst_n": 1, "state": 0, "band": 4, "trim": 16, "preset": 1, "cp_en": 0, "inj_en": 0,
            "lock": 0, "lost": 0, "cal_fail": 0, "cause": 0, "low": 0, "high": 0}
    base.update(values)
    return base


def locking_run(model, low, high, placed, band):
    """Events of a calibration that ends locked with the given window, code and band."""
    return [
        event(0.0),
        event(2e-6, state=2, inj_en=1),
        event(3e-6, state=4, band=band, preset=0, cp_en=1, inj_en=1),
        event(4e-6, state=6, band=band, preset=0, cp_en=0, inj_en=1),
        event(6e-6, state=10, band=band, trim=placed, preset=0, cp_en=1, inj_en=1, low=low, high=high),
        event(7e-6, state=11, band=band, trim=placed, preset=0, cp_en=1, inj_en=1, low=low, high=high, lock=1),
    ]


def waves(slip_end=0.0, stop=9e-6):
    time = np.linspace(0, stop, 1000)
    slip = np.where(time > 6.5e-6, slip_end, 0.0)
    return {"time": time, "vctrl": np.full_like(time, 0.35), "slip": slip, "lock": np.zeros_like(time)}


def case(checks, model=plant.Plant(fref=400e6)):
    return logic.Case("known", "known answer", model, 9e-6, checks)


# Model windows and bands

def test_window_known_answer():
    # upper edge 1.73 + 0.48 c and lower edge 3.33 + 0.16 c GHz against 6.4 and 5.6 GHz
    assert plant.Plant(fref=400e6).window() == (10, 19)
    assert plant.Plant(fref=350e6).window() == (9, 14)
    assert trim.place(10, 19) == 12


def test_window_with_drift_and_none():
    drifting = plant.Plant(fref=400e6, drift=0.25, drift_start=1e-6, drift_ramp=1e-6)
    assert drifting.window(0.5e-6) == (10, 19)
    assert drifting.window(5e-6) == (8, 11)
    assert plant.Plant(low0=7e9, low_step=0.01e9, high0=7.3e9, high_step=0.01e9).window() is None


def test_nearest_band():
    assert plant.Plant(fref=400e6).nearest_band() == 2
    assert plant.Plant(fref=350e6).nearest_band() == 6
    # 6.11 GHz is nearer 6.4 than 6.99 is
    assert plant.Plant(fref=400e6, bands=logic.slow_ring(0.27)).nearest_band() == 2
    assert plant.Plant(fref=400e6, bands=tuple([7e9] * 8)).nearest_band() is None
    assert plant.Plant(fref=400e6, bands=tuple([5e9] * 8)).nearest_band() is None


# Event log

def test_parse_events():
    text = "noise\nevent 1250 rst_n=1 state=10 band=2 trim=12 lock=0 low=10 high=19\n" \
           "event 20 rst_n=x state=x band=x\n"
    first, second = logic.parse_events(text)
    assert first["time"] == pytest.approx(1.25e-9)
    assert (first["state"], first["band"], first["trim"], first["low"], first["high"]) == (10, 2, 12, 10, 19)
    assert second["rst_n"] is None and second["band"] is None


def test_parse_events_missing():
    with pytest.raises(logic.BenchError):
        logic.parse_events("no events here\nevent twelve state=1\n")


def test_read_waves_garbled(tmp_path):
    path = tmp_path / "plant.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(logic.BenchError):
        logic.read_waves(path)
    with pytest.raises(OSError):
        logic.read_waves(tmp_path / "missing.txt")


# Checks of a loop case

def test_good_run_passes():
    model = plant.Plant(fref=400e6)
    events = locking_run(model, 10, 19, 12, 2)
    assert logic.check_loop(case(("lock", "lock_time", "band", "window", "no_slip")), events, waves(), 9e-6) == []


def test_wrong_window_band_and_code_fail():
    events = locking_run(None, 19, 10, 12, 2)
    assert any("window" in text for text in logic.check_loop(case(("window",)), events, waves(), 9e-6))
    events = locking_run(None, 10, 19, 14, 2)
    assert any("placed code 14" in text for text in logic.check_loop(case(("window",)), events, waves(), 9e-6))
    events = locking_run(None, 10, 19, 12, 3)
    assert any("band 3" in text for text in logic.check_loop(case(("band",)), events, waves(), 9e-6))


def test_slip_after_reenable_either_sign():
    events = locking_run(None, 10, 19, 12, 2)
    for moved in (1.0, -1.0):
        failures = logic.check_loop(case(("no_slip",)), events, waves(moved), 9e-6)
        assert failures and "slipped" in failures[0]
    assert logic.check_loop(case(("no_slip",)), events, waves(0.3), 9e-6) == []


def test_late_lock_and_no_lock():
    events = locking_run(None, 10, 19, 12, 2)
    events[-1]["time"] = 10.5e-6
    assert logic.check_loop(case(("lock_time",)), events, waves(), 11e-6)
    events[-1]["lock"] = 0
    assert logic.check_loop(case(("lock",)), events, waves(), 11e-6)


def test_failed_calibration_case():
    events = [event(0.0), event(5e-6, state=13, cal_fail=1, cause=3)]
    assert logic.check_loop(case(("failed",)), events, waves(), 9e-6) == []
    events = [event(0.0), event(5e-6, state=11, lock=1), event(6e-6, state=13, cal_fail=1)]
    assert logic.check_loop(case(("failed",)), events, waves(), 9e-6)


def test_flag_before_fine_trim_fails():
    events = locking_run(None, 10, 19, 12, 2)
    events[2]["lock"] = 1
    assert logic.check_loop(case(("flag_late",)), events, waves(), 9e-6)
    assert logic.check_loop(case(("flag_late",)), locking_run(None, 10, 19, 12, 2), waves(), 9e-6) == []


def test_reset_values():
    model = plant.Plant(fref=400e6, resets=((4.5e-6, 4.52e-6),))
    events = locking_run(model, 10, 19, 12, 2)
    events.insert(4, event(4.51e-6, rst_n=0))
    assert logic.check_loop(case(("reset_values",), model), events, waves(), 9e-6) == []
    events[4]["trim"] = 9
    assert logic.check_loop(case(("reset_values",), model), events, waves(), 9e-6)


# Slip-test results

def test_slip_result():
    log = "noise\nresult 217369 locked=1 behind=0 rise_clean=0 fall_clean=1\n"
    assert logic.slip_result(log) == (True, False, False, True)
    assert logic.slip_result(log.replace("locked=1 behind=0", "locked=0 behind=1")) == (False, True, False, True)


def test_slip_result_missing_or_twice():
    line = "result 1 locked=1 behind=0 rise_clean=1 fall_clean=1\n"
    for log in ("", line * 2, line.replace("locked=1", "locked=x")):
        with pytest.raises(logic.BenchError):
            logic.slip_result(log)


# Register test log

def register_log(checks=763, misses=()):
    lines = ["VCD info: nothing", *(f"register_miss {text}" for text in misses),
             f"register_checks = {checks}", f"register_misses = {len(misses)}"]
    return "\n".join(lines) + "\n"


def test_register_misses():
    assert logic.register_misses(register_log()) == []
    text = "RECAL reads 0: address 0 read 0x0009, expected 0x0001 under mask 0xffff"
    assert logic.register_misses(register_log(misses=(text,))) == [text]


def test_register_misses_garbled():
    line = "register_miss reset value in reset: address 7 read 0x40d4, expected 0x40d3 under mask 0xffff\n"
    for log in ("", register_log().replace("register_checks = 763\n", ""), register_log() * 2,
                register_log(checks=120), register_log() + line,
                register_log().replace("register_misses = 0", "register_misses = x")):
        with pytest.raises(logic.BenchError):
            logic.register_misses(log)
