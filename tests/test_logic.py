import numpy as np
import pytest

from benches import logic
from elvquad import trim
from model import plant
from model import cosim


def event(time, **values):
    base = {"time": time, "rst_n": 1, "state": 0, "band": 4, "trim": 16, "preset": 1, "preset_high": 0, "preset_low": 0,
            "preset_half": 0, "cp_en": 0, "inj_en": 0, "lock": 0, "lost": 0, "cal_fail": 0, "cause": 0, "low": 0,
            "high": 0}
    base.update(values)
    return base


# Sequencer states by number
BAND, ANCHOR, ACQUIRE, SETTLE, FINE_LOW, PLACE, LOCK, LOCKED, HOLD, FAIL = 2, 4, 5, 6, 7, 9, 10, 11, 12, 13


def locking_run(model, low, high, placed, band, coarse=12, anchor=12):
    """Events of a calibration that ends locked with the given window, code and band."""
    return [
        event(0.0),
        event(2e-6, state=BAND, inj_en=1, trim=coarse),
        event(2.8e-6, state=ANCHOR, band=band, inj_en=1, trim=coarse),
        event(3e-6, state=ACQUIRE, band=band, preset=0, cp_en=1, inj_en=1, trim=anchor),
        event(4e-6, state=FINE_LOW, band=band, preset=0, cp_en=0, inj_en=1, trim=anchor - 1),
        event(5.9e-6, state=PLACE, band=band, preset=0, cp_en=0, inj_en=1, trim=high + 1, low=low, high=high),
        event(6e-6, state=LOCK, band=band, trim=placed, preset=0, cp_en=1, inj_en=1, low=low, high=high),
        event(7e-6, state=LOCKED, band=band, trim=placed, preset=0, cp_en=1, inj_en=1, low=low, high=high, lock=1),
    ]


def waves(slip_end=0.0, stop=9e-6):
    time = np.linspace(0, stop, 9001)
    slip = np.where(time > 6.5e-6, slip_end, 0.0)
    return {"time": time, "vctrl": np.full_like(time, 0.35), "slip": slip, "lock": np.zeros_like(time)}


def case(checks, model=plant.Plant(fref=400e6)):
    return cosim.Case("known", "known answer", model, 9e-6, checks)


# Model windows and bands

def test_window_known_answer():
    # upper edge 1.73 + 0.48 c and lower edge 3.33 + 0.16 c GHz against 6.4 and 5.6 GHz
    assert plant.Plant(fref=400e6).window(12, 2) == (10, 19)
    assert plant.Plant(fref=350e6).window(12, 6) == (9, 14)
    assert trim.place(10, 19) == 12


def test_window_with_drift_and_none():
    drifting = plant.Plant(fref=400e6, drift=0.25, drift_start=1e-6, drift_ramp=1e-6)
    assert drifting.window(12, 2, 0.5e-6) == (10, 19)
    # 12 anchors before the drift and no longer locks after it, so the second search from 12 ends on 11
    assert drifting.window(12, 2, 5e-6, anchor_time=0.5e-6) == (8, 11)
    assert plant.Plant(low0=7e9, low_step=0.01e9, high0=7.3e9, high_step=0.01e9).window(12, 2) is None


def test_anchor_order():
    model = plant.Plant(fref=400e6)
    # 6.4 GHz locks 10 to 19: from 22 the order is 22, 23, 21, 24, 20, 25, 19
    assert model.anchor(22, 6.4e9) == 19
    assert model.anchor(5, 6.4e9) == 10
    assert model.anchor(14, 6.4e9) == 14
    # from the ends the codes outside 0 to 31 are skipped
    assert model.anchor(31, 6.4e9) == 19
    assert model.anchor(0, 6.4e9) == 10
    # equally far on both sides: the code above comes first
    narrow = plant.Plant(fref=400e6, patterns=(11, 17))
    assert narrow.anchor(14, 6.4e9) == 18
    assert narrow.anchor(13, 6.4e9) == 10
    assert plant.Plant(low0=7e9, low_step=0.01e9, high0=7.3e9, high_step=0.01e9).anchor(12, 6.4e9) is None


def test_window_like_ff():
    model = plant.Plant(fref=400e6, **logic.FF_EDGES)
    assert [model.clean(code) for code in (11, 12, 15, 16, 17)] == [True, False, False, False, True]
    # codes 4 to 16 would lock but for 12 to 16, so 12 and 13 anchor at 11 and the window stops there
    assert model.window(12, 2) == (4, 11)
    assert model.window(13, 2) == (4, 11)
    # from 17, which runs ahead, the order reaches 18, 16, 19 and 15 before 20, which does not lock either
    assert model.anchor(17, 6.4e9) == 11


def test_window_patterns_and_edges():
    assert plant.Plant(fref=400e6, patterns=(20, 20)).window(12, 2) == (10, 19)
    assert plant.Plant(fref=400e6, patterns=(12, 12)).window(12, 2) == (13, 19)
    # 19 locks at the 6.5 GHz preset but not at 6.4 GHz, so the second search anchors at 18
    assert plant.Plant(fref=400e6, **logic.EDGE_BETWEEN).window(20, 2) == (10, 18)
    assert plant.Plant(fref=400e6, **logic.EDGES_BETWEEN).anchor(25, 6.5e9) == 24


def test_code_sets():
    assert plant.code_sets(plant.Plant()) == "other_first=-1 other_last=-1 pattern_first=-1 pattern_last=-1"
    assert plant.code_sets(plant.Plant(other_ratio=(12, 15), patterns=(16, 16))) == \
        "other_first=12 other_last=15 pattern_first=16 pattern_last=16"
    for codes in ((15, 12), (30, 32), (-1, 3)):
        with pytest.raises(ValueError):
            plant.code_sets(plant.Plant(patterns=codes))


def test_ring_tap_toggles():
    deck = plant.slip_deck("slip.vvp", 400e6, 1.0, 0.25, 300e-9, (150e-9, 30e-9), (40e-9,))
    assert "Vring ring 0 PWL(0 0 3e-08 0 3.001e-08 0.7 1.5e-07 0.7 1.5001e-07 0)" in deck
    assert "Vring90 ring90 0 PWL(0 0 4e-08 0 4.001e-08 0.7)" in deck
    assert "Vring90 ring90 0 PWL(0 0)" in plant.slip_deck("slip.vvp", 400e6, 1.0, 0.25, 300e-9, (30e-9,))
    # the slip test's first input is the second tap, its most significant bit
    assert "Ain [ring90 ring rst fb pre] [d_ring90 d_ring d_rst d_fb d_pre]" in deck


def test_lock_phase():
    model = plant.Plant(fref=400e6)
    # code 15 locks 5.73 to 8.93 GHz
    assert model.lock_phase(15, 7.33e9) == pytest.approx(0.0, abs=1e-9)
    assert model.lock_phase(15, 5.73e9) == pytest.approx(-0.25, abs=1e-6)
    assert model.lock_phase(15, 8.93e9) == pytest.approx(0.25, abs=1e-6)
    # a quarter of the way from the centre to the upper edge: asin(0.5) is a twelfth of a cycle
    assert model.lock_phase(15, 7.33e9 + 0.8e9) == pytest.approx(1 / 12, abs=1e-6)
    assert model.lock_phase(15, 7.33e9 - 0.8e9) == pytest.approx(-1 / 12, abs=1e-6)
    with pytest.raises(ValueError):
        model.lock_phase(15, 5.6e9)


def tap_sources(deck):
    return [line for line in deck.splitlines() if line.startswith(("Bringtap", "Vjitter", ".option seed"))]


def test_taps_in_the_deck():
    quiet = tap_sources(plant.deck(plant.Plant(), "a.osdi", "b.vvp", 1e-6))
    assert quiet == ["Bringtap ringtap 0 V=0.35*(1+sin(6.2831853072*(v(slip)+0.25)))",
                     "Bringtap90 ringtap90 0 V=0.35*(1+sin(6.2831853072*(v(slip)+0)))"]
    noisy = tap_sources(plant.deck(plant.Plant(tap_phase=0.1, tap_jitter=0.01), "a.osdi", "b.vvp", 1e-6))
    assert noisy == [".option seed=1", "Vjitter jitter 0 trrandom(2 1e-09 0 0.01 0)",
                     "Bringtap ringtap 0 V=0.35*(1+sin(6.2831853072*(v(slip)+0.1+v(jitter))))",
                     "Bringtap90 ringtap90 0 V=0.35*(1+sin(6.2831853072*(v(slip)+-0.15+v(jitter))))"]
    deck = plant.deck(plant.Plant(), "a.osdi", "b.vvp", 1e-6)
    assert "Ain [ringtap90 ringtap rst ref fb pre] [d_ring90 d_ring d_rst d_ref d_fb d_pre] edges" in deck


def test_register_writes_in_the_deck():
    deck = plant.deck(plant.Plant(registers=((0, 0), (5, 1023))), "a.osdi", "b.vvp", 1e-6)
    assert 'sim_args=["b.vvp","+reg0=0","+reg5=1023"]' in deck
    assert 'sim_args=["b.vvp"]' in plant.deck(plant.Plant(), "a.osdi", "b.vvp", 1e-6)
    for writes in (((9, 1),), ((5, 1 << 16),), ((-1, 0),)):
        with pytest.raises(ValueError):
            plant.deck(plant.Plant(registers=writes), "a.osdi", "b.vvp", 1e-6)


def test_nearest_band():
    assert plant.Plant(fref=400e6).nearest_band() == 2
    assert plant.Plant(fref=350e6).nearest_band() == 6
    # 6.11 GHz is nearer 6.4 than 6.99 is
    assert plant.Plant(fref=400e6, bands=logic.slow_ring(0.27)).nearest_band() == 2
    # every band at 7.0 GHz counts 140, band 7 within its reach; at 7.5 GHz 150 and at 5 GHz 100 are beyond
    assert plant.Plant(fref=400e6, bands=tuple([7e9] * 8)).nearest_band() == 7
    assert plant.Plant(fref=400e6, bands=tuple([7.5e9] * 8)).nearest_band() is None
    assert plant.Plant(fref=400e6, bands=tuple([5e9] * 8)).nearest_band() is None


# Event log

def test_parse_events():
    text = "noise\nevent 1250 rst_n=1 state=10 band=2 trim=12 lock=0 low=10 high=19\n" \
           "event 20 rst_n=x state=x band=x\n"
    first, second = cosim.parse_events(text)
    assert first["time"] == pytest.approx(1.25e-9)
    assert (first["state"], first["band"], first["trim"], first["low"], first["high"]) == (10, 2, 12, 10, 19)
    assert second["rst_n"] is None and second["band"] is None


def test_parse_events_missing():
    with pytest.raises(cosim.BenchError):
        cosim.parse_events("no events here\nevent twelve state=1\n")


def test_read_waves_garbled(tmp_path):
    path = tmp_path / "plant.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(cosim.BenchError):
        cosim.read_waves(path)
    with pytest.raises(OSError):
        cosim.read_waves(tmp_path / "missing.txt")


# Checks of a loop case

def test_good_run_passes():
    model = plant.Plant(fref=400e6)
    events = locking_run(model, 10, 19, 12, 2)
    checks = ("lock", "lock_time", "band", "window", "no_slip", "clean")
    assert cosim.check_loop(case(checks), events, waves(), 9e-6) == []


def test_host_registers_and_the_placement_they_set():
    assert plant.host_registers(350e6) == ((7, 8 << 12 | 211),)
    assert plant.host_registers(400e6) == plant.host_registers(375e6) == ()
    written = plant.Plant(fref=400e6, registers=plant.host_registers(350e6))
    assert cosim.place_sixteenths(written) == 8 and cosim.trim_ratio(written) == pytest.approx(211 / 128)
    assert cosim.place_sixteenths(plant.Plant(fref=400e6)) == cosim.place_sixteenths(
        plant.Plant(fref=400e6, registers=((5, 620),))) == trim.PLACE_SIXTEENTHS

    # The window 10 to 19 places code 15 at its middle, and the reset value's code 12 then fails
    assert cosim.check_loop(case(("window",), written), locking_run(written, 10, 19, 15, 2), waves(), 9e-6) == []
    failures = cosim.check_loop(case(("window",), written), locking_run(written, 10, 19, 12, 2), waves(), 9e-6)
    assert any("placed code 12, the rule's 15" in text for text in failures)


def test_window_from_the_last_anchor_search():
    model = plant.Plant(fref=400e6, patterns=(12, 12))
    # the pattern at 12 moves the anchor to 13, so the window is 13 to 19, placed at 15
    events = locking_run(model, 13, 19, 15, 2, anchor=13)
    assert cosim.check_loop(case(("window",), model), events, waves(), 9e-6) == []
    assert cosim.check_loop(case(("window",), model), locking_run(model, 10, 19, 12, 2), waves(), 9e-6)
    # no anchor search at all
    events = [entry for entry in events if entry["state"] != ANCHOR]
    assert any("window" in text for text in cosim.check_loop(case(("window",), model), events, waves(), 9e-6))


def test_unclean_anchor_or_placed_code_fails():
    model = plant.Plant(fref=400e6, other_ratio=(12, 15), patterns=(16, 16))
    good = locking_run(model, 4, 11, 6, 2, coarse=12, anchor=11)
    assert cosim.check_loop(case(("clean",), model), good, waves(), 9e-6) == []
    failures = cosim.check_loop(case(("clean",), model), locking_run(model, 4, 16, 6, 2, anchor=16), waves(), 9e-6)
    assert failures and "anchor 16" in failures[0]
    failures = cosim.check_loop(case(("clean",), model), locking_run(model, 4, 16, 13, 2, anchor=11), waves(), 9e-6)
    assert failures and "placed code 13" in failures[0]


def slipping_run(slips, cause):
    """Events of an anchor at 19 that slips in acquire once or twice, ending locked or failed."""
    events = [event(0.0), event(2e-6, state=BAND, inj_en=1, trim=20), event(2.8e-6, state=ANCHOR, band=2, trim=20),
              event(3e-6, state=ACQUIRE, band=2, trim=19, preset=0, cp_en=1)]
    for index in range(slips):
        events += [event(3.1e-6 + index * 1e-6, state=ANCHOR, band=2, trim=19, preset=0),
                   event(3.5e-6 + index * 1e-6, state=ACQUIRE, band=2, trim=18, preset=0, cp_en=1)]
    if cause:
        events.append(event(6e-6, state=FAIL, band=2, trim=18, cal_fail=1, cause=cause))
    return events


def test_reanchored():
    assert cosim.check_loop(case(("reanchored",)), slipping_run(1, 0), waves(), 9e-6) == []
    for slips in (0, 2):
        assert cosim.check_loop(case(("reanchored",)), slipping_run(slips, 0), waves(), 9e-6)


def test_acquire_failed():
    assert cosim.check_loop(case(("failed", "acquire_failed")), slipping_run(1, 2), waves(), 9e-6) == []
    # no anchor found, or failed on the first slip
    assert cosim.check_loop(case(("acquire_failed",)), slipping_run(1, 3), waves(), 9e-6)
    assert cosim.check_loop(case(("acquire_failed",)), slipping_run(0, 2), waves(), 9e-6)


def test_wrong_window_band_and_code_fail():
    events = locking_run(None, 19, 10, 12, 2)
    assert any("window" in text for text in cosim.check_loop(case(("window",)), events, waves(), 9e-6))
    events = locking_run(None, 10, 19, 14, 2)
    assert any("placed code 14" in text for text in cosim.check_loop(case(("window",)), events, waves(), 9e-6))
    events = locking_run(None, 10, 19, 12, 3)
    assert any("band 3" in text for text in cosim.check_loop(case(("band",)), events, waves(), 9e-6))


def test_slip_after_reenable_either_sign():
    events = locking_run(None, 10, 19, 12, 2)
    for moved in (1.0, -1.0):
        failures = cosim.check_loop(case(("no_slip",)), events, waves(moved), 9e-6)
        assert failures and "slipped" in failures[0]
    assert cosim.check_loop(case(("no_slip",)), events, waves(0.3), 9e-6) == []


def test_slip_spikes_at_breakpoints_are_not_a_slip():
    # a spike of a ring cycle on every fifth sample, as the linearized slip shows with the taps' jitter
    events = locking_run(None, 10, 19, 12, 2)
    spiked = waves(0.2)
    spiked["slip"] = spiked["slip"] + np.where(np.arange(spiked["time"].size) % 5 == 0, 1.0, 0.0)
    spiked["slip"][-1] += 1.0
    assert cosim.check_loop(case(("no_slip",)), events, spiked, 9e-6) == []
    # a whole cycle's slip under the same spikes is still caught, either way
    for moved in (1.2, -1.2):
        slipped = waves(moved)
        slipped["slip"] = slipped["slip"] + np.where(np.arange(slipped["time"].size) % 5 == 0, 1.0, 0.0)
        assert any("slipped" in text for text in cosim.check_loop(case(("no_slip",)), events, slipped, 9e-6))


def test_held_value_is_a_median_and_needs_samples():
    time = np.arange(0, 100e-9, 1e-9)
    samples = {"time": time, "slip": np.where(time < 50e-9, 2.0, 5.0)}
    samples["slip"][::7] = -40.0
    assert cosim.held_value(samples, "slip", 0, 40e-9) == 2.0
    assert cosim.held_value(samples, "slip", 60e-9, 99e-9) == 5.0
    with pytest.raises(cosim.BenchError):
        cosim.held_value(samples, "slip", 10e-9, 14e-9)
    with pytest.raises(cosim.BenchError):
        cosim.held_value(samples, "slip", 200e-9, 300e-9)


def test_late_lock_and_no_lock():
    events = locking_run(None, 10, 19, 12, 2)
    events[-1]["time"] = 10.5e-6
    assert cosim.check_loop(case(("lock_time",)), events, waves(), 11e-6)
    events[-1]["lock"] = 0
    assert cosim.check_loop(case(("lock",)), events, waves(), 11e-6)


def test_lost_when_the_flag_rises():
    events = locking_run(None, 10, 19, 12, 2)
    assert cosim.check_loop(case(("not_lost",)), events, waves(), 9e-6) == []

    # LOST set as the logic leaves reset and kept through the cold start
    for entry in events[1:]:
        entry["lost"] = 1
    failures = cosim.check_loop(case(("not_lost",)), events, waves(), 9e-6)
    assert len(failures) == 1 and "LOST 1" in failures[0] and "7.000 us" in failures[0]

    # LOST rising after the flag is for the other checks
    events = locking_run(None, 10, 19, 12, 2) + [event(8e-6, state=LOCKED, lock=0, lost=1)]
    assert cosim.check_loop(case(("not_lost",)), events, waves(), 9e-6) == []

    # no flag, or LOST unknown, cannot pass
    events = locking_run(None, 10, 19, 12, 2)
    events[-1]["lock"] = 0
    assert cosim.check_loop(case(("not_lost",)), events, waves(), 9e-6)
    events[-1].update(lock=1, lost=None)
    assert cosim.check_loop(case(("not_lost",)), events, waves(), 9e-6)


def test_failed_calibration_case():
    events = [event(0.0), event(5e-6, state=13, cal_fail=1, cause=3)]
    assert cosim.check_loop(case(("failed",)), events, waves(), 9e-6) == []
    events = [event(0.0), event(5e-6, state=11, lock=1), event(6e-6, state=13, cal_fail=1)]
    assert cosim.check_loop(case(("failed",)), events, waves(), 9e-6)


def test_flag_before_fine_trim_fails():
    events = locking_run(None, 10, 19, 12, 2)
    events[2]["lock"] = 1
    assert cosim.check_loop(case(("flag_late",)), events, waves(), 9e-6)
    assert cosim.check_loop(case(("flag_late",)), locking_run(None, 10, 19, 12, 2), waves(), 9e-6) == []


def test_reset_values():
    model = plant.Plant(fref=400e6, resets=((4.5e-6, 4.52e-6),))
    events = locking_run(model, 10, 19, 12, 2)
    events.insert(4, event(4.51e-6, rst_n=0))
    assert cosim.check_loop(case(("reset_values",), model), events, waves(), 9e-6) == []
    events[4]["trim"] = 9
    assert cosim.check_loop(case(("reset_values",), model), events, waves(), 9e-6)


# Slip-test results

def test_slip_result():
    log = "noise\nresult 217369 locked=1 behind=0 rise_clean=0 fall_clean=1 wander=0\n"
    assert logic.slip_result(log) == (True, False, False, True, False)
    assert logic.slip_result(log.replace("locked=1 behind=0", "locked=0 behind=1")) == (False, True, False, True, False)
    assert logic.slip_result(log.replace("wander=0", "wander=1")) == (True, False, False, True, True)


def test_slip_result_missing_or_twice():
    line = "result 1 locked=1 behind=0 rise_clean=1 fall_clean=1 wander=0\n"
    for log in ("", line * 2, line.replace("locked=1", "locked=x"), line.replace(" wander=0", "")):
        with pytest.raises(cosim.BenchError):
            logic.slip_result(log)


# Register test log

def register_log(checks=2799, misses=()):
    lines = ["VCD info: nothing", *(f"register_miss {text}" for text in misses),
             f"register_checks = {checks}", f"register_misses = {len(misses)}"]
    return "\n".join(lines) + "\n"


def test_register_misses():
    assert logic.register_misses(register_log()) == []
    text = "RECAL reads 0: address 0 read 0x0009, expected 0x0001 under mask 0xffff"
    assert logic.register_misses(register_log(misses=(text,))) == [text]


def test_register_misses_garbled():
    line = "register_miss reset value in reset: address 7 read 0x40d4, expected 0x40d3 under mask 0xffff\n"
    for log in ("", register_log().replace("register_checks = 2799\n", ""), register_log() * 2,
                register_log(checks=120), register_log() + line,
                register_log().replace("register_misses = 0", "register_misses = x")):
        with pytest.raises(cosim.BenchError):
            logic.register_misses(log)


# Hold after a loss of lock

def holding_run(**changes):
    """A calibration that locks at 7 us and holds parked from 8 us, with changes to the hold event."""
    events = locking_run(None, 10, 19, 12, 2)
    hold = dict(events[-1], time=8e-6, state=HOLD, preset=1, cp_en=0, pre_en=0, lock=0, lost=1)
    hold.update(changes)
    return events + [hold]


def hold_waves(offset, stop=12e-6):
    """vctrl at the preset but for offset from 11 us on."""
    time = np.linspace(0, stop, 2000)
    vctrl = 0.35 + np.where(time > 11e-6, offset, 0.0)
    return {"time": time, "vctrl": vctrl, "slip": np.zeros_like(time), "lock": np.zeros_like(time)}


def test_hold_passes():
    assert cosim.check_loop(case(("hold",)), holding_run(), hold_waves(1e-3), 12e-6) == []


def test_hold_with_the_loop_running_fails():
    for changes in ({"cp_en": 1}, {"preset": 0}, {"preset_low": 1}, {"lost": 0}, {"trim": 13}, {"band": 3},
                    {"inj_en": 0}):
        failures = cosim.check_loop(case(("hold",)), holding_run(**changes), hold_waves(0.0), 12e-6)
        assert failures and "in hold" in failures[0], changes
    # leaving hold later
    events = holding_run()
    events.append(dict(events[-1], time=9e-6, state=0))
    failures = cosim.check_loop(case(("hold",)), events, hold_waves(0.0), 12e-6)
    assert failures and "in hold" in failures[0]


def test_hold_judges_the_last_line_of_each_time():
    # the gated pump enable logs its fall a delta after the state that drops it
    events = holding_run()
    events.insert(-1, dict(events[-1], cp_en=1))
    assert cosim.check_loop(case(("hold",)), events, hold_waves(1e-3), 12e-6) == []
    # the other order leaves the pump on, which must fail
    events = holding_run()
    events.append(dict(events[-1], cp_en=1))
    failures = cosim.check_loop(case(("hold",)), events, hold_waves(1e-3), 12e-6)
    assert failures and "cp_en" in failures[0]


def test_hold_vctrl_off_the_preset_fails_either_way():
    for offset in (3e-3, -3e-3):
        failures = cosim.check_loop(case(("hold",)), holding_run(), hold_waves(offset), 12e-6)
        assert failures and f"{offset * 1e3:+.1f} mV" in failures[0]


def test_hold_missing_or_late_fails():
    events = locking_run(None, 10, 19, 12, 2)
    assert "0 entries" in cosim.check_loop(case(("hold",)), events, hold_waves(0.0), 12e-6)[0]
    # entered at 8 us, judged from 10.5 us, but the run ends at 10 us
    failures = cosim.check_loop(case(("hold",)), holding_run(), hold_waves(0.0, stop=10e-6), 10e-6)
    assert failures and "too late" in failures[0]


# Coarse trim

def test_coarse_code_known_answers():
    # parked fb at 1.65 (5.06 + 0.64 c) / 12.8 GHz of 400 MHz against 211/128: code 12.1
    assert cosim.coarse_code(plant.Plant(fref=400e6)) == 12
    assert cosim.coarse_code(plant.Plant(fref=400e6, parked_ratio=1.93)) == 9
    assert cosim.coarse_code(plant.Plant(fref=400e6, parked_ratio=1.175)) == 20
    # TRIM_TARGET 211 of a 64-cycle window is twice the ratio, so a slower code
    assert cosim.coarse_code(plant.Plant(fref=400e6, registers=((5, 64),))) == 31
    assert cosim.trim_ratio(plant.Plant(registers=((5, 1023), (7, 4 << 12 | 1686)))) == pytest.approx(1686 / 1023)
    with pytest.raises(cosim.BenchError):
        cosim.trim_ratio(plant.Plant(registers=((5, 0),)))


def coarse_run(code):
    return [event(0.0), event(1e-6, state=0, trim=code), event(2e-6, state=BAND, trim=code, inj_en=1)]


def test_coarse_check():
    model = plant.Plant(fref=400e6)
    for code, passes in ((12, True), (11, True), (13, True), (10, False), (14, False), (31, False)):
        failures = cosim.check_loop(case(("coarse",), model), coarse_run(code), waves(), 9e-6)
        assert (failures == []) == passes, code
    assert cosim.check_loop(case(("coarse",), model), [event(0.0), event(1e-6, trim=12)], waves(), 9e-6)


# Verdicts

def verdict_case(name, failures):
    return cosim.Case(name, "about", failures=list(failures))


def test_verdicts_count_listed_misses_apart():
    listed = next(iter(logic.LISTED_MISSES))
    done = [verdict_case("b_miss", ["wrong"]), verdict_case(listed, ["slipped"]), verdict_case("a_pass", [])]
    lines, failures, count = logic.verdicts(done)
    assert (failures, count) == (1, 1)
    by_name = {line.split(":")[0].split()[-1]: line for line in lines}
    assert by_name["a_pass"].startswith("pass ") and by_name["b_miss"].startswith("miss ")
    assert by_name[listed].startswith("listed miss (") and "slipped" in by_name[listed]
    # a listed case that passes is a pass, and an unlisted miss always counts
    lines, failures, count = logic.verdicts([verdict_case(listed, []), verdict_case("c", ["x"]), verdict_case("d", ["y"])])
    assert (failures, count) == (2, 0) and lines[0].startswith(f"pass {listed}")


# A case ended at its first decided failure

def test_register_writes_counted():
    assert cosim.register_writes(plant.Plant()) == 0
    assert cosim.register_writes(plant.Plant(registers=logic.WINDOW_620)) == 3
    assert cosim.register_writes(plant.Plant(registers=((0, 0),))) == 1


def test_fail_decides_a_case_that_must_lock():
    model = plant.Plant(fref=400e6)
    events = [event(0.0), event(2e-6, state=BAND, inj_en=1), event(2.8e-6, state=FAIL, cal_fail=1, cause=1)]
    failure = cosim.decided_failure(case(("lock", "band")), events, 0)
    assert "cause 1 at 2.800 us" in failure
    # the same events decide nothing before FAIL, for a case that expects the failure, or for a state
    # other than FAIL
    assert cosim.decided_failure(case(("lock",)), events[:2], 0) is None
    assert cosim.decided_failure(case(("failed", "band_failed")), events, 0) is None
    hold = events[:2] + [event(2.8e-6, state=HOLD)]
    assert cosim.decided_failure(case(("lock",)), hold, 0) is None
    # a reset still to come or under way, or register writes not yet made, may leave FAIL
    for resets in (((3e-6, 3.02e-6),), ((2.7e-6, 2.81e-6),)):
        assert cosim.decided_failure(case(("lock",), plant.Plant(resets=resets)), events, 0) is None
    assert cosim.decided_failure(case(("lock",), plant.Plant(resets=((1e-6, 1.02e-6),))), events, 0)
    written = plant.Plant(registers=logic.WINDOW_620)
    assert cosim.decided_failure(case(("lock",), written), events, 2) is None
    assert cosim.decided_failure(case(("lock",), written), events, 3)
    # FAIL seen in reset is not the sequencer's
    assert cosim.decided_failure(case(("lock",)), events[:2] + [event(2.8e-6, state=FAIL, rst_n=0)], 0) is None


# A deck that logs events from its control block, then runs an RC for a long time
EVENT_DECK = """events from the control block
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.tran 10p {stop} 0 10p
.control
echo "write 0 address=5 value=620"
echo "event 1000 rst_n=1 state=2 band=4"
echo "event 2000 rst_n=1 state=13 band=7 cause=1"
run
linearize v(a) v(b) v(a)
wrdata {name}.txt v(a) v(b) v(a)
.endc
.end
"""


def test_simulate_until_ends_at_the_decided_failure(tmp_path):
    seen = []

    def decide(events, writes):
        seen.append((len(events), writes))
        return "failed" if events[-1]["state"] == FAIL else None

    deck = EVENT_DECK.format(stop="20u", name="long")
    events, waves, failure = cosim.simulate_until(deck, "long", tmp_path, 20e-6, decide)
    assert failure == "failed" and waves is None and seen == [(1, 1), (2, 1)]
    assert events[-1]["band"] == 7 and events[-1]["time"] == pytest.approx(2e-9)
    assert not (tmp_path / "long.txt").exists()


def test_simulate_until_runs_whole_without_a_decision(tmp_path):
    deck = EVENT_DECK.format(stop="5n", name="whole")
    events, waves, failure = cosim.simulate_until(deck, "whole", tmp_path, 5e-9, lambda events, writes: None)
    assert failure is None and len(events) == 2
    assert waves["time"][-1] == pytest.approx(5e-9)


def test_simulate_until_errors(tmp_path):
    never = lambda events, writes: None  # noqa: E731
    broken = EVENT_DECK.format(stop="5n", name="broken").replace("r1 a b 1k", "r1 a b {missing}")
    with pytest.raises(cosim.BenchError):
        cosim.simulate_until(broken, "broken", tmp_path, 5e-9, never)
    # no waves, and a run that stops short of its stop time
    unwritten = EVENT_DECK.format(stop="5n", name="elsewhere")
    with pytest.raises(cosim.BenchError, match="no waves"):
        cosim.simulate_until(unwritten, "unwritten", tmp_path, 5e-9, never)
    with pytest.raises(cosim.BenchError, match="stopped at"):
        cosim.simulate_until(EVENT_DECK.format(stop="5n", name="short"), "short", tmp_path, 10e-9, never)


def test_named_cases_must_be_known_unlisted_and_once():
    listed = next(iter(logic.LISTED_MISSES))
    for names in ([], ["nocase"], [listed], ["cold_400", "cold_400"]):
        with pytest.raises(cosim.BenchError):
            logic.run_named(names)


# Edge presets

def end_plant(frequency, fref=400e6):
    """Band 0 at frequency at VDD/2 and the ss end band's gain, the other bands 14.4 % apart below it."""
    return plant.Plant(fref=fref, bands=tuple(frequency / 1.144 ** code for code in range(8)), kvco=0.783e9 / 0.025)


def test_expected_edges_known_answers():
    # band 0 at 6.0 GHz counts 120 of 128 for 6.4 GHz: 8 short, half the edge at a reach of 13 counts
    assert cosim.expected_edges(end_plant(6.0e9)) == {0.5}
    # 127 and 126 keep VDD/2, and 128 is band 0 on target
    assert cosim.expected_edges(end_plant(6.35e9)) == {0}
    # 119: one count more or less crosses from half to the whole edge
    assert cosim.expected_edges(end_plant(5.959e9)) == {0.5, 1}
    # band 7 above 5.6 GHz takes the lower edge
    slow = plant.Plant(fref=350e6, bands=tuple(5.935e9 * 1.144 ** (7 - code) for code in range(8)))
    assert cosim.expected_edges(slow) == {-0.5}


def edge_run(**preset):
    return [event(0.0), event(2.9e-6, state=BAND, inj_en=1, band=0, **preset),
            event(3e-6, state=ACQUIRE, band=0, preset=0, cp_en=1, inj_en=1)]


def test_edges_used_and_checked():
    half = edge_run(preset_high=1, preset_half=1)
    assert cosim.edges_used(half) == ({0.5}, [])
    assert cosim.edges_used(edge_run(preset_low=1)) == ({-1}, [])
    # outputs that move together print a line each: only the last at that time counts
    passing = half[:1] + [event(2.9e-6, state=BAND, inj_en=1, band=0, preset_high=1)] + half[1:]
    assert cosim.edges_used(passing) == ({0.5}, [])
    assert cosim.edges_used(edge_run(preset_half=1))[1]
    assert cosim.edges_used(edge_run(preset_high=1, preset_low=1))[1]

    checks = case(("edge",), end_plant(6.0e9))
    assert cosim.check_loop(checks, half, waves(), 9e-6) == []
    for wrong in (edge_run(preset_high=1), edge_run(preset_low=1, preset_half=1), edge_run()):
        assert any("edge presets" in text for text in cosim.check_loop(checks, wrong, waves(), 9e-6))
    # a whole edge where the rule keeps VDD/2 fails, and none passes
    near = case(("edge",), end_plant(6.35e9))
    assert cosim.check_loop(near, edge_run(), waves(), 9e-6) == []
    assert cosim.check_loop(near, edge_run(preset_high=1), waves(), 9e-6)


# The reference stopped while locked

AWAY = ((7.8e-6, 9.8e-6),)
# the snapped stop and return, and the reference's last rising edge before the stop
STOPPED, BACK, LAST_RISE = 7.800635e-6, 9.800635e-6, 7.79876e-6


def test_reference_source_steady_and_stopped():
    steady = plant.reference_source(plant.Plant(fref=400e6))
    assert steady == "Vref ref 0 PULSE(0 0.7 1.25e-09 2e-11 2e-11 1.23e-09 2.5e-09)"
    lines = plant.reference_source(plant.Plant(fref=400e6, ref_stops=AWAY)).splitlines()
    assert lines[0] == "Vrefpulse refpulse 0 PULSE(0 0.7 1.25e-09 2e-11 2e-11 1.23e-09 2.5e-09)"
    assert lines[1] == f"Vrefgate refgate 0 PWL(0 1 {STOPPED:.9g} 1 7.800645e-06 0 {BACK:.9g} 0 9.800645e-06 1)"
    assert lines[2] == "Bref ref 0 V=v(refpulse)*v(refgate)"
    # the gate moves in the middle of a low half-cycle: a quarter period after a falling edge
    period = 2.5e-9
    for time in (STOPPED, BACK):
        assert (time - plant.REF_EDGE / 2) % period == pytest.approx(period / 4, abs=1e-15)
    assert "Bref ref 0" in plant.deck(plant.Plant(fref=400e6, ref_stops=AWAY), "a.osdi", "b.vvp", 12e-6)


def test_reference_stops_out_of_order_fail():
    for stops in (((9.8e-6, 7.8e-6),), ((7.8e-6, 9.8e-6), (9e-6, 11e-6)), ((-1e-6, 1e-6),)):
        with pytest.raises(ValueError):
            plant.reference_source(plant.Plant(fref=400e6, ref_stops=stops))


def away_run(fall_after=22.5e-9, recal=True, **away):
    """Locked at 7 us, the flag, pump and LOST moving fall_after the last reference edge, with changes to
    that event, and then a new calibration that locks at 17 us or a hold."""
    events = locking_run(None, 10, 19, 12, 2)
    locked = events[-1]
    fall = dict(locked, time=LAST_RISE + fall_after, lock=0, cp_en=0, lost=1)
    # a line at the same time with the flag low but LOST not yet high, as the log can hold
    events.append(dict(fall, lost=0))
    events.append(dict(fall, **away))
    if recal:
        events += [dict(fall, time=BACK + 5.6e-9, state=0, preset=1, inj_en=0),
                   dict(locked, time=17e-6, lost=1)]
    else:
        events.append(dict(fall, time=BACK + 5.6e-9, state=HOLD, preset=1, pre_en=0))
    return events


def away_waves(step=-2.4e-3, stop=18e-6):
    time = np.linspace(0, stop, 18001)
    return {"time": time, "vctrl": 0.35 + np.where(time > STOPPED + 10e-9, step, 0.0), "slip": np.zeros_like(time),
            "lock": np.zeros_like(time)}


def away_case(recal=True):
    registers = () if recal else ((0, 0),)
    return case(("reference",), plant.Plant(fref=400e6, ref_stops=AWAY, registers=registers))


def test_reference_stop_passes_with_notes():
    known = away_case()
    assert cosim.check_loop(known, away_run(), away_waves(), 18e-6) == []
    assert "22.50 ns (9.00 reference periods)" in known.notes[0]
    assert "-2.40 mV" in known.notes[1]
    assert "calibration again 5.6 ns" in known.notes[2] and "7.20 us" in known.notes[2]
    held = away_case(recal=False)
    assert cosim.check_loop(held, away_run(recal=False), away_waves(), 18e-6) == []
    assert "hold 5.6 ns" in held.notes[-1]


def test_reference_flag_late_early_or_left_fails():
    for fall_after in (45e-9, 11e-9):
        failures = cosim.check_loop(away_case(), away_run(fall_after), away_waves(), 18e-6)
        assert failures and "reference periods" in failures[0], fall_after
    for away in ({"cp_en": 1}, {"lost": 0}):
        failures = cosim.check_loop(away_case(), away_run(**away), away_waves(), 18e-6)
        assert any("with the reference away" in text for text in failures), away
    # the flag held high until the reference returns
    events = [entry for entry in away_run() if entry["time"] < BACK or entry["state"] != LOCKED]
    events = [dict(entry, lock=1) if STOPPED < entry["time"] < BACK else entry for entry in events]
    assert "did not fall" in cosim.check_loop(away_case(), events, away_waves(), 18e-6)[0]


def test_reference_vctrl_moved_either_way_fails():
    for step in (20e-3, -20e-3):
        failures = cosim.check_loop(away_case(), away_run(), away_waves(step), 18e-6)
        assert failures and f"{step * 1e3:+.1f} mV" in failures[0]


def test_reference_recovery_missing_fails():
    events = away_run()[:-1]
    assert "no lock after" in cosim.check_loop(away_case(), events, away_waves(), 18e-6)[0]
    events = away_run()[:-2]
    assert "no calibration after" in cosim.check_loop(away_case(), events, away_waves(), 18e-6)[0]
    # AUTO_RECAL clear but the sequencer calibrates again
    assert "no hold after" in cosim.check_loop(away_case(recal=False), away_run(), away_waves(), 18e-6)[0]


def test_reference_not_locked_or_no_stop_fails():
    events = [entry for entry in away_run() if entry.get("lock") != 1]
    assert "not locked" in cosim.check_loop(away_case(), events, away_waves(), 18e-6)[0]
    assert "0 reference stops" in cosim.check_loop(case(("reference",)), away_run(), away_waves(), 18e-6)[0]


def test_verdicts_print_notes():
    done = [cosim.Case("a", "about", notes=["measured 9"])]
    assert logic.verdicts(done)[0] == ["pass a: about\n    note: measured 9"]


# Taps of unequal duty

def tap_high(line, phases):
    """Whether a tap's level line is above half the supply at each slip phase."""
    expression = line.split("V=0.35*(1+", 1)[1][:-1].replace("v(slip)", "slip")
    return np.array([eval(expression, {"sin": np.sin, "slip": phase}) > 0 for phase in phases])


def test_tap_duty_moves_the_falling_transition_only():
    phases = np.arange(0.0025, 1, 0.005)
    lines = plant.tap_lines(plant.Plant(tap_phase=0.1, tap_delay=0.2, tap_duty=0.45, tap90_duty=0.55)).splitlines()
    first, second = (tap_high(line, phases) for line in lines)
    # the first tap rises where slip + 0.1 is a whole cycle and falls 0.45 later
    assert np.array_equal(first, ((phases + 0.1) % 1) < 0.45)
    assert np.array_equal(second, ((phases + 0.1 - 0.2) % 1) < 0.55)
    with pytest.raises(ValueError):
        plant.tap_lines(plant.Plant(tap_duty=1.2))


def test_pattern_depth_in_the_code_sets():
    assert plant.code_sets(plant.Plant(patterns=(20, 20), pattern_depth=0.6)).endswith(" pattern_depth=0.6")
    with pytest.raises(ValueError):
        plant.code_sets(plant.Plant(pattern_depth=-0.1))
