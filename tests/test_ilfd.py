import numpy as np
import pytest

from benches import ilfd, ilfd_ring
from elvquad import measure, spice, trim
from test_trim import adler
from elvquad import divider as lock_edges

F_FREE = {True: 1.55e9, False: 1.50e9}
HALF_RANGE = 0.2e9


class AdlerDivider:
    """Stand-in for trim.Divider: an ideal Adler divider whose centre moves with temperature."""

    runs = []
    steps = set()

    # The trim's 4 ps step reads both edges this much low, as the divider does
    STEP_SHIFT = {trim.LOCK_STEP: -15e6 / 4}

    def __init__(self, header, netlist, folder, f_in, temperature=None, step=trim.LOCK_STEP, cells=None):
        self.f_in, self.step = f_in, step
        self.f_free = F_FREE[temperature is None] + self.STEP_SHIFT.get(step, 0.0)
        AdlerDivider.steps.add(step)
        self.switched = {}

    def locked(self, code):
        if code not in self.switched:
            AdlerDivider.runs.append(("held", self.f_in, self.step))
            inputs, outputs = adler(self.f_free, HALF_RANGE, self.f_in)
            self.switched[code] = (trim.input_count(inputs, outputs) == 0
                                   and trim.edge_wander(inputs, outputs) <= trim.WANDER_LIMIT)
        return self.switched[code]

    def chirp(self, code, rate, reach):
        AdlerDivider.runs.append(("chirp", rate))
        hold = (trim.SETTLE_CYCLES + trim.HOLD_SPARE_CYCLES) * trim.RATIO / self.f_in
        cycles = int((hold + reach / abs(rate)) * self.f_in / trim.RATIO)
        return trim.chirp_slip(*adler(self.f_free, HALF_RANGE, self.f_in, rate, hold, cycles), self.f_in, rate, hold)


@pytest.mark.parametrize("upward", [True, False])
def test_nominal_edges_finish_at_the_edge_step(monkeypatch, upward):
    monkeypatch.setattr(trim, "Divider", AdlerDivider)
    AdlerDivider.runs = []
    # The edge at 2 ps, which the 4 ps tests read 15 MHz low
    known = 4 * (F_FREE[True] + HALF_RANGE) if upward else 4 * (F_FREE[True] - HALF_RANGE)
    found = lock_edges.Edges("* header", "* netlist", "folder", 11).edge(upward)
    # The outermost locked test, within the resolution inside the edge
    assert abs(found - known) <= lock_edges.RESOLUTION
    assert (found <= known) if upward else (found >= known)

    # A bracket at 4 ps, then at most four held tests at 2 ps inside it widened by FINISH_MARGIN
    held = [run for run in AdlerDivider.runs if run[0] == "held"]
    coarse = [frequency for _, frequency, step in held if step == trim.LOCK_STEP]
    fine = [frequency for _, frequency, step in held if step == lock_edges.EDGE_STEP]
    assert AdlerDivider.steps == {trim.LOCK_STEP, lock_edges.EDGE_STEP} and lock_edges.EDGE_STEP == 2e-12
    assert 3 <= len(coarse) <= 6 and 1 <= len(fine) <= 4
    shifted = known - 15e6
    assert all(abs(frequency - shifted) < lock_edges.SEARCH_RESOLUTION + lock_edges.FINISH_MARGIN + 1e6 for frequency in fine)
    assert [run[0] for run in AdlerDivider.runs].count("chirp") == 1


@pytest.mark.parametrize("upward", [True, False])
def test_drift_edges_stay_at_the_trim_step(monkeypatch, upward):
    monkeypatch.setattr(trim, "Divider", AdlerDivider)
    AdlerDivider.runs, AdlerDivider.steps = [], set()
    known = 4 * (F_FREE[False] + HALF_RANGE) if upward else 4 * (F_FREE[False] - HALF_RANGE)
    known += 4 * AdlerDivider.STEP_SHIFT[trim.LOCK_STEP]
    edges = lock_edges.Edges("* header", "* netlist", "folder", 11, 105.0, ilfd.DRIFT_RESOLUTION, ilfd.DRIFT_STEP, None)
    found = edges.edge(upward)
    assert AdlerDivider.steps == {trim.LOCK_STEP}
    assert abs(found - known) < ilfd.DRIFT_RESOLUTION + 0.002 * known
    assert len(AdlerDivider.runs) <= 8


def test_row_limits_from_the_limits_file():
    assert ilfd.row_limit("ilfd_low", "max") == pytest.approx(5.3e9)
    assert ilfd.row_limit("ilfd_high", "min") == pytest.approx(6.8e9)
    with pytest.raises(measure.MeasureError):
        ilfd.row_limit("ilfd_low", "min")
    with pytest.raises(measure.MeasureError):
        ilfd.row_limit("no_such_row", "max")


def test_edges_fail_when_the_code_does_not_lock_at_the_start(monkeypatch):
    monkeypatch.setattr(trim, "Divider", AdlerDivider)
    monkeypatch.setattr(lock_edges, "F_IN", 7.5e9)
    with pytest.raises(measure.MeasureError):
        lock_edges.Edges("* header", "* netlist", "folder", 11).edge(True)


def test_far_temperature_from_the_header():
    assert lock_edges.far_temperature("* tt\n.temp 25\n") == 105.0
    assert lock_edges.far_temperature(".TEMP 105\n") == 0.0


def test_window_frequency_of_a_known_train():
    inputs = np.arange(400) / 6.1e9
    outputs = 0.2 / 6.1e9 + np.arange(95) * 4 / 6.1e9
    assert ilfd_ring.window_frequency(inputs, outputs) == pytest.approx(6.1e9, rel=1e-9)
    # A slow divider still gives the input's own frequency
    assert ilfd_ring.window_frequency(inputs, outputs[:60] * 1.3) == pytest.approx(6.1e9, rel=1e-9)


def test_window_frequency_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        ilfd_ring.window_frequency(np.arange(400) / 6.1e9, np.arange(10) * 4 / 6.1e9)
    with pytest.raises(measure.MeasureError):
        ilfd_ring.window_frequency([1e-9], np.arange(95) * 4 / 6.1e9)


def ring_with_curve(curve):
    ring = ilfd_ring.Ring("* tt\n.param vdd=0.7\n", "* netlist", "folder", 11)
    ring.free_running = lambda band, vctrl: curve(band, vctrl)
    return ring


def test_vctrl_for_on_a_known_tuning_curve():
    # 40 GHz/V about 6 GHz at 0.35 V, bands 0.4 GHz apart, lower bands faster
    ring = ring_with_curve(lambda band, vctrl: 6.0e9 + 0.4e9 * (4 - band) + 40e9 * (vctrl - 0.35))
    assert ring.band_for(7.1e9) == 1
    assert ring.band_for(5.3e9) == 6
    assert ring.vctrl_for(4, 6.2e9) == pytest.approx(0.355, abs=1e-5)
    assert ring.vctrl_for(4, 5.8e9) == pytest.approx(0.345, abs=1e-5)


def test_vctrl_for_fails_on_a_band_that_does_not_tune():
    ring = ring_with_curve(lambda band, vctrl: 6.0e9)
    with pytest.raises(measure.MeasureError):
        ring.vctrl_for(4, 6.5e9)
    ring = ring_with_curve(lambda band, vctrl: 6.0e9 + 1e9 * vctrl)
    with pytest.raises(measure.MeasureError):
        ring.vctrl_for(4, 9e9)


def test_run_stepped_retries_only_a_step_failure(monkeypatch, tmp_path):
    decks = []

    def fake_run(deck, folder, name, outputs):
        decks.append(deck)
        if len(decks) < 3:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 5.6e-08")
        (tmp_path / outputs[0]).write_text("".join(f"{t} 1 {t} 2 {t} 3 {t} 4 {t} 5 {t} 6\n" for t in (0, 1e-12)))

    monkeypatch.setattr(spice, "run", fake_run)
    waves = trim.run_stepped(lambda step: f"* deck\n.tran {step}\n", tmp_path, "case", "case.txt")
    assert decks == [f"* deck\n.tran {trim.MAX_STEP}\n", f"* deck\n.tran {trim.RETRY_STEP}\n",
                     f"* deck\n.option method=gear\n.tran {trim.RETRY_STEP}\n"]
    assert list(waves["idiv"]) == [5, 5]

    def always(deck, folder, name, outputs):
        raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 5.6e-08")

    monkeypatch.setattr(spice, "run", always)
    with pytest.raises(spice.SimulationError):
        trim.run_stepped(lambda step: f"* deck\n.tran {step}\n", tmp_path, "case", "case.txt")

    def broken(deck, folder, name, outputs):
        raise spice.SimulationError("undefined parameter")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SimulationError):
        trim.run_stepped(lambda step: f"* deck\n.tran {step}\n", tmp_path, "case", "case.txt")


def test_slopes_pair_each_edge_with_its_window_end():
    # Window 9 to 17 at 6.05 GHz, code 11 locking from 5.11 to 7.02 GHz
    lower, upper = lock_edges.slopes(5.11e9, 7.02e9, 11, 9, 17)
    assert lower == pytest.approx(0.94e9 / 6.5)
    assert upper == pytest.approx(0.97e9 / 2.5)
    # The same edges at code 15 swap the code distances
    lower, upper = lock_edges.slopes(5.11e9, 7.02e9, 15, 9, 17)
    assert lower == pytest.approx(0.94e9 / 2.5)
    assert upper == pytest.approx(0.97e9 / 6.5)


def test_slopes_reject_edges_that_miss_f_in():
    with pytest.raises(measure.MeasureError):
        lock_edges.slopes(6.1e9, 7.0e9, 11, 9, 17)
    with pytest.raises(measure.MeasureError):
        lock_edges.slopes(5.1e9, 7.0e9, 18, 9, 17)
