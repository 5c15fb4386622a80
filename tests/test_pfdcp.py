import numpy as np
import pytest

from benches import pfdcp
from elvquad.measure import MeasureError
from elvquad import pump

ENABLE, DISABLE, REENABLE = 20e-9, 120e-9, 2.57e-6
WINDOW, HOLD = 50e-9, 2.4e-6


def held(enable_kick=0.0, disable_kick=0.0, droop_rate=0.0, reenable_kick=0.0):
    """vctrl at 350 mV with a decaying kick after each edge and a linear droop while disabled."""
    time = np.arange(0, REENABLE + 60e-9, 0.1e-9)
    vctrl = np.full(time.shape, 0.35)
    for moment, kick in ((ENABLE, enable_kick), (DISABLE, disable_kick), (REENABLE, reenable_kick)):
        after = time > moment
        vctrl[after] += kick * np.exp(-(time[after] - moment) / 5e-9)
    holding = (time > DISABLE) & (time < REENABLE)
    vctrl[holding] += droop_rate * (time[holding] - DISABLE)
    vctrl[time >= REENABLE] += droop_rate * (REENABLE - DISABLE)
    return time, vctrl


def events(time, vctrl):
    return pfdcp.enable_events(time, vctrl, ENABLE, DISABLE, REENABLE, WINDOW, HOLD)


def test_known_kicks_and_droop():
    # 3 mV enable kick, -0.5 mV disable kick, 20 uV/us droop, 0.2 mV re-enable kick
    enabled, disabled, droop, again = events(*held(3e-3, -0.5e-3, 20.0, 0.2e-3))
    assert enabled == pytest.approx(3e-3, rel=0.03)
    assert disabled == pytest.approx(-0.5e-3, abs=0.01e-3)
    assert droop == pytest.approx(20.0 * HOLD, rel=0.01)
    assert again == pytest.approx(0.2e-3, rel=0.03)


def test_signs_are_kept_in_both_directions():
    enabled, disabled, droop, again = events(*held(-0.08e-3, 0.03e-3, -10.0, -0.05e-3))
    assert enabled == pytest.approx(-0.08e-3, rel=0.03)
    assert disabled == pytest.approx(0.03e-3, abs=0.002e-3)
    assert droop == pytest.approx(-10.0 * HOLD, rel=0.01)
    assert again == pytest.approx(-0.05e-3, rel=0.03)


def test_largest_move_picks_the_bigger_excursion_of_either_sign():
    time = np.linspace(0, 10, 11)
    up_first = np.array([0, 0, 0, 2, -3, 0, 0, 0, 0, 0, 0], dtype=float)
    assert pfdcp.largest_move(time, up_first, 2.0, 5.0, lead=1.0) == -3
    assert pfdcp.largest_move(time, -up_first, 2.0, 5.0, lead=1.0) == 3


def test_bad_input_fails():
    time, vctrl = held()
    with pytest.raises(MeasureError):
        pfdcp.enable_events(time[: len(time) // 2], vctrl[: len(time) // 2], ENABLE, DISABLE, REENABLE, WINDOW, HOLD)
    garbled = vctrl.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        events(time, garbled)
    with pytest.raises(MeasureError):
        pfdcp.enable_events(time, vctrl, ENABLE, DISABLE, DISABLE + HOLD, WINDOW, HOLD)
    with pytest.raises(MeasureError):
        pfdcp.largest_move(time, vctrl[:-1], ENABLE, WINDOW)


def test_walk_of_a_held_step_and_a_linear_droop():
    # 10 uV held over 2.4 us at 40 GHz/V over 16 is 0.06 cycles, and a droop to 10 uV half of that
    time, vctrl = held(disable_kick=0.0)
    stepped = vctrl + np.where(time > DISABLE, 10e-6, 0.0)
    assert pfdcp.hold_walk(time, stepped, DISABLE, HOLD, kvco=40e9) == pytest.approx(0.06, rel=0.01)
    drooping = held(droop_rate=10e-6 / HOLD)[1]
    assert pfdcp.hold_walk(time, drooping, DISABLE, HOLD, kvco=40e9) == pytest.approx(0.03, rel=0.01)


def test_walk_keeps_its_sign_and_scales_with_gain_and_division():
    time, vctrl = held(droop_rate=-20.0)
    walk = pfdcp.hold_walk(time, vctrl, DISABLE, HOLD, kvco=40e9)
    assert walk == pytest.approx(-40e9 / 16 * 20.0 * HOLD ** 2 / 2, rel=0.01)
    assert pfdcp.hold_walk(time, vctrl, DISABLE, HOLD, kvco=80e9) == pytest.approx(2 * walk, rel=1e-6)
    assert pfdcp.hold_walk(time, vctrl, DISABLE, HOLD, kvco=40e9, divide=8) == pytest.approx(2 * walk, rel=1e-6)


def test_walk_counts_what_stays_after_a_short_spike():
    # A 20 ps spike of -20 uV holds no charge, while a 2 uV offset left after it does
    time = np.arange(0, REENABLE + 60e-9, 1e-12 * 10)
    vctrl = np.full(time.shape, 0.35)
    vctrl[(time > DISABLE) & (time < DISABLE + 20e-12)] -= 20e-6
    spike = pfdcp.hold_walk(time, vctrl, DISABLE, HOLD, kvco=40e9)
    vctrl[time >= DISABLE + 20e-12] += 2e-6
    offset = pfdcp.hold_walk(time, vctrl, DISABLE, HOLD, kvco=40e9)
    assert abs(spike) < 1e-4
    assert offset == pytest.approx(40e9 / 16 * 2e-6 * HOLD, rel=0.01)


def test_walk_fails_on_bad_input():
    time, vctrl = held(droop_rate=10.0)
    with pytest.raises(MeasureError):
        pfdcp.hold_walk(time[: len(time) // 2], vctrl[: len(time) // 2], DISABLE, HOLD)
    with pytest.raises(MeasureError):
        pfdcp.hold_walk(time, vctrl[:-1], DISABLE, HOLD)
    garbled = vctrl.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        pfdcp.hold_walk(time, garbled, DISABLE, HOLD)
    with pytest.raises(MeasureError):
        pfdcp.hold_walk(time[::-1], vctrl, DISABLE, HOLD)
    with pytest.raises(MeasureError):
        pfdcp.hold_walk(time, vctrl, DISABLE, HOLD, kvco=0.0)
    with pytest.raises(MeasureError):
        pfdcp.hold_walk(time, vctrl, 0.5e-9, HOLD)


def pwl_points(text):
    values = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]


def test_enable_source_keeps_every_edge_at_a_microsecond():
    # the re-enable at 2.57 us once collapsed to a vertical edge when its times were written to 4 digits
    points = pwl_points(pfdcp.enable_source((ENABLE, DISABLE, REENABLE)))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert [level for _, level in points] == ["{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
    for index, moment in zip((1, 3, 5), (ENABLE, DISABLE, REENABLE)):
        assert times[index] == pytest.approx(moment, abs=1e-15)
        assert times[index + 1] - times[index] == pytest.approx(pump.EDGE, rel=1e-6)


def test_enable_source_fails_on_moments_that_overlap():
    with pytest.raises(MeasureError):
        pfdcp.enable_source((ENABLE, ENABLE + 10e-12, REENABLE))
    with pytest.raises(MeasureError):
        pfdcp.enable_source((ENABLE, DISABLE, DISABLE - 1e-9))
    with pytest.raises(MeasureError):
        pfdcp.enable_source((ENABLE, float("nan"), REENABLE))


def _recording_run(failures):
    """A spice.run that raises the given errors in turn, then succeeds, recording each deck it was given."""
    decks = []

    def run(text, folder, name, outputs):
        decks.append(text)
        if len(decks) <= len(failures):
            raise pump.spice.SimulationError(failures[len(decks) - 1])
        return "log"

    return run, decks


def test_pump_run_retries_a_stopped_deck_with_the_first_newton_step(monkeypatch):
    run, decks = _recording_run(["enable.sp: doAnalyses: TRAN:  Timestep too small; time = 3.528e-09"])
    monkeypatch.setattr(pump.spice, "run", run)
    text = pump.deck("enable", "* header", "", ["r1 vdd 0 1k"], 1e-9, 1e-12, ["v(vdd)"])
    assert pump.run(text, "folder", "enable", ["enable.dat"]) == "log"
    assert len(decks) == 2
    assert ".option rshunt=1e12 noopiter\n" in decks[0]
    assert ".option rshunt=1e12\n" in decks[1] and "noopiter" not in decks[1]


def test_pump_run_raises_other_errors_and_a_second_stop(monkeypatch):
    text = pump.deck("enable", "* header", "", ["r1 vdd 0 1k"], 1e-9, 1e-12, ["v(vdd)"])
    run, decks = _recording_run(["enable.sp: singular matrix"])
    monkeypatch.setattr(pump.spice, "run", run)
    with pytest.raises(pump.spice.SimulationError, match="singular"):
        pump.run(text, "folder", "enable", ["enable.dat"])
    assert len(decks) == 1
    run, decks = _recording_run(["Timestep too small; time = 1e-9"] * 2)
    monkeypatch.setattr(pump.spice, "run", run)
    with pytest.raises(pump.spice.SimulationError, match="too small"):
        pump.run(text, "folder", "enable", ["enable.dat"])
    assert len(decks) == 2


def test_pump_run_notes_the_second_run_without_ngspice_words(monkeypatch, capsys):
    run, _ = _recording_run(["enable.sp: doAnalyses: TRAN:  Timestep too small; time = 3.528e-09"])
    monkeypatch.setattr(pump.spice, "run", run)
    text = pump.deck("enable", "* header", "", ["r1 vdd 0 1k"], 1e-9, 1e-12, ["v(vdd)"])
    pump.run(text, "folder", "enable", ["enable.dat"])
    out = capsys.readouterr().out
    assert out.startswith("note: the enable deck") and "=" not in out and "too small" not in out.lower()
