import numpy as np
import pytest

from benches import vco
from elvquad import measure, ring, taps


def test_overlap_of_known_spans():
    # spans 5.0-6.0 and 5.8-7.0 GHz share 0.2 GHz; centres 5.5 and 6.4 average 5.95
    slower, faster = (5.0, 5.5, 6.0), (5.8, 6.4, 7.0)
    assert vco.overlap_percent(slower, faster) == pytest.approx(100 * 0.2 / 5.95)
    assert vco.overlap_percent(faster, slower) == pytest.approx(100 * 0.2 / 5.95)


def test_gap_is_negative():
    assert vco.overlap_percent((5.0, 5.5, 6.0), (6.3, 6.6, 6.9)) == pytest.approx(-100 * 0.3 / 6.05)


def test_supply_from_header():
    assert ring.supply("* tt\n.param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(Exception):
        ring.supply("* no supply here\n")


def test_meter_carries_the_ring_supply_only_when_asked():
    plain = ring.deck("", "", 0.7, 2, 0.35, 8.0, "out.dat")
    assert "xvco vreg b0 b1 b2 ring ring1 ring2 0 vco" in plain and "vring" not in plain
    metered = ring.deck("", "", 0.7, 2, 0.35, 8.0, "out.dat", meter=True)
    assert "xvco vreg_ring b0 b1 b2 ring ring1 ring2 0 vco" in metered
    assert "vring vreg vreg_ring 0" in metered
    assert "wrdata out.dat v(inj) v(vreg) i(vring)" in metered


def test_taps_only_when_asked():
    assert "ringtap" not in ring.deck("", "", 0.7, 2, 0.35, 8.0, "out.dat")
    tapped = ring.deck("", "", 0.7, 2, 0.35, 8.0, "out.dat", tap=True)
    assert "xtap ring1 ring2 ring_tap ring_tap90 vdd 0 ringtap" in tapped
    assert "cload_ring_tap ring_tap 0 1f" in tapped and "cload_ring_tap90 ring_tap90 0 1f" in tapped
    assert "wrdata out.dat v(inj) v(vreg) v(ring_tap) v(ring_tap90)" in tapped


def test_plan_without_an_estimate_is_the_fine_step():
    assert ring.run_plan() == (ring.FINE_STEP_PS, ring.SETTLE_NS + ring.MEASURE_NS)


def test_plan_steps_by_the_fastest_and_lasts_by_the_slowest():
    step, stop = ring.run_plan((8e9, 2e9))
    assert step == pytest.approx(1e12 / (ring.STEPS_PER_CYCLE * 8e9), abs=1e-3)
    assert stop == pytest.approx(ring.SETTLE_NS + ring.MIN_CYCLES / 2.0)
    step, stop = ring.run_plan((10e9, 6e9))
    assert step == pytest.approx(1e12 / (ring.STEPS_PER_CYCLE * 10e9), abs=1e-3)
    assert stop == pytest.approx(ring.SETTLE_NS + ring.MEASURE_NS)


def test_plan_step_is_clamped():
    assert ring.run_plan((40e9, 30e9))[0] == ring.FINE_STEP_PS
    assert ring.run_plan((0.5e9, 0.4e9))[0] == ring.MAX_STEP_PS


def test_plan_rejects_bounds_out_of_order_or_not_positive():
    for bounds in ((4e9, 6e9), (0.0, 0.0), (5e9, -1e9)):
        with pytest.raises(Exception):
            ring.run_plan(bounds)


def test_sweep_bounds_each_run_from_the_centre_before(monkeypatch):
    seen = []

    def fake_point(header, netlist, folder, band, vctrl, name, estimate=None):
        seen.append((band, vctrl, estimate))
        return 1e9 * (8 - band) * (1 + vctrl), 0.4, 1e-3

    monkeypatch.setattr(ring, "ring_point", fake_point)
    found = vco.sweep("", "", "", (0, 1), (0.3, 0.35, 0.4))
    assert [(band, vctrl) for band, vctrl, _ in seen] == [(0, 0.35), (0, 0.3), (0, 0.4), (1, 0.35), (1, 0.3), (1, 0.4)]
    centre = 8e9 * 1.35
    assert seen[0][2] is None
    assert seen[1][2] == pytest.approx((vco.SPAN * centre, centre / vco.SPAN))
    assert seen[3][2] == pytest.approx((centre, centre / vco.SPAN))
    assert found.shape == (2, 3, 3)
    assert found[1, 2, 0] == pytest.approx(7e9 * 1.4)


class FakeRing:
    """Stands in for ngspice: the buffer's output at a fixed frequency, for whatever stop time the deck asks."""

    def __init__(self, frequency_hz):
        self.frequency_hz = frequency_hz
        self.plans = []

    def run(self, deck, folder, name, outputs=()):
        words = next(line for line in deck.splitlines() if line.startswith(".tran")).split()
        self.plans.append((float(words[1].rstrip("p")), float(words[2].rstrip("n"))))
        return ""

    def read(self, path, names):
        stop = self.plans[-1][1] * 1e-9
        time = np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)

        # the frequency settles 1 % from below with a 2 ns tail, as the regulator's does
        rate = self.frequency_hz * (1 - 0.01 * np.exp(-time / 2e-9))
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
        wave = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
        return {"time": time, "inj": wave, "vreg": np.full_like(time, 0.42), "iring": np.full_like(time, 1e-3)}


def fake(monkeypatch, frequency_hz):
    simulated = FakeRing(frequency_hz)
    monkeypatch.setattr(vco.spice, "run", simulated.run)
    monkeypatch.setattr(vco.spice, "read_wrdata", simulated.read)
    return simulated


def test_slow_ring_is_run_again_for_enough_cycles(monkeypatch):
    simulated = fake(monkeypatch, 2e9)
    found = ring.ring_frequency(".param vdd=0.7\n", "", "", 7, 0.35, "slow")
    assert found == pytest.approx(2e9, rel=1e-3)
    assert len(simulated.plans) == 2
    assert simulated.plans[1][1] >= ring.SETTLE_NS + ring.MIN_CYCLES / 2.0 * 0.95


def test_fast_ring_is_run_once(monkeypatch):
    simulated = fake(monkeypatch, 6e9)
    frequency, vreg, current = ring.ring_point(".param vdd=0.7\n", "", "", 0, 0.35, "fast")
    assert frequency == pytest.approx(6e9, rel=1e-3)
    assert (vreg, current) == pytest.approx((0.42, 1e-3))
    assert simulated.plans == [(ring.FINE_STEP_PS, ring.SETTLE_NS + ring.MEASURE_NS)]


def test_ring_that_never_starts_fails(monkeypatch):
    fake(monkeypatch, 0.01e9)
    with pytest.raises(Exception):
        ring.ring_frequency(".param vdd=0.7\n", "", "", 7, 0.35, "dead")


def test_run_that_aborts_on_a_coarse_step_is_made_at_the_fine_step(monkeypatch):
    simulated = fake(monkeypatch, 3e9)
    plain = simulated.run

    def aborting(deck, folder, name, outputs=()):
        plain(deck, folder, name, outputs)
        if simulated.plans[-1][0] > ring.FINE_STEP_PS:
            raise vco.spice.SimulationError("doAnalyses: TRAN:  Timestep too small; trouble with node iref")
        return ""

    monkeypatch.setattr(vco.spice, "run", aborting)
    assert ring.ring_frequency(".param vdd=0.7\n", "", "", 5, 0.35, "coarse", (3.3e9, 2.7e9)) == pytest.approx(3e9, rel=1e-3)
    assert [step for step, _ in simulated.plans] == [ring.MAX_STEP_PS, ring.FINE_STEP_PS]


def test_other_failures_are_not_run_again(monkeypatch):
    simulated = fake(monkeypatch, 3e9)

    def failing(deck, folder, name, outputs=()):
        simulated.run(deck, folder, name, outputs)
        raise vco.spice.SimulationError("iteration limit reached")

    monkeypatch.setattr(vco.spice, "run", failing)
    with pytest.raises(vco.spice.SimulationError):
        ring.ring_frequency(".param vdd=0.7\n", "", "", 5, 0.35, "broken", (3.3e9, 2.7e9))
    assert len(simulated.plans) == 1


def _tapped(least, greatest, widest):
    return {"band": 2, "vctrl": 0.35, "ring_ghz": 6.0, "gaps": (least, greatest), "least": least,
            "greatest": greatest, "widest": widest}


def test_tap_lines_take_the_worst_of_both_ends_in_either_order():
    low, high = _tapped(0.21, 0.27, 0.52), _tapped(0.24, 0.29, 0.51)
    for first, second in ((low, high), (high, low)):
        found = iter((first, second))
        lines = vco.tap_lines(lambda target: next(found))
        assert "tap_gap_min_cycles = 0.2100" in lines
        assert "tap_gap_max_cycles = 0.2900" in lines
        assert "tap_widest_cycles = 0.5200" in lines


def test_tap_lines_without_a_spanning_band_print_no_tap_figure():
    def spacing(target):
        if target > 6e9:
            raise taps.NoSpan("no band spans 6.400 GHz")
        return _tapped(0.24, 0.26, 0.51)

    lines = vco.tap_lines(spacing)
    assert "note: taps at 6.4 GHz not measured: no band spans 6.400 GHz" in lines
    assert not any("=" in line for line in lines)


def test_tap_lines_pass_other_errors_on():
    def spacing(target):
        raise measure.MeasureError("a still tap")

    with pytest.raises(measure.MeasureError, match="still tap"):
        vco.tap_lines(spacing)
