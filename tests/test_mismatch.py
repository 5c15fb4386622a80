import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch
from elvquad import kit, measure, phases, spice, trim

CELLS = (Path(__file__).parent / "cases" / "mismatch_cells.sp").read_text()


# Offset draws

def test_sigma_follows_one_over_root_fins():
    for fins, expected in ((1, 20e-3), (4, 10e-3), (16, 5e-3)):
        draws = [phases.draw(7, "xcell", f"NM{index}", fins) for index in range(4000)]
        assert np.std(draws) == pytest.approx(expected, rel=0.06)
        assert abs(np.mean(draws)) < 0.1 * expected


def test_draws_are_fixed_and_keyed():
    first = phases.draw(3, "ilfd", "NMi_left", 4)
    assert phases.draw(3, "ilfd", "NMi_left", 4) == first
    assert phases.draw(4, "ilfd", "NMi_left", 4) != first
    assert phases.draw(3, "ilfd", "NMi_right", 4) != first
    assert phases.draw(3, "qbuf_i", "NM1", 48) != phases.draw(3, "qbuf_q", "NM1", 48)
    # resizing scales the device's own draw and nothing else
    assert phases.draw(3, "ilfd", "NMi_left", 16) == pytest.approx(first / 2)


def test_zero_fins_fails():
    with pytest.raises(ValueError):
        phases.draw(1, "ilfd", "NMi_left", 0)


# Netlist edits

def test_devices_and_fins():
    assert phases.devices(CELLS, "pair") == [("NMleft", 4), ("NMload", 1)]


def test_offsets_go_on_the_named_devices_in_place():
    edited = phases.offset_subcircuit(CELLS, "pair", "pair", {"NMleft": 0.0125, "NMload": -0.002})
    lines = edited.splitlines()
    assert "NMleft out in vss vss nmos_lvt l=20n nfin=4 delvtrand=1.250000e-02" in lines
    # ahead of an inline comment, where ngspice would ignore it
    assert "NMload out out vdd vdd pmos_lvt l=20n nfin=1 delvtrand=-2.000000e-03 $ 1 fin: diode load" in lines
    assert edited.count(".subckt pair") == 1
    assert "Cw_out out vss {cwire}" in lines


def test_a_copy_carries_the_offsets_and_the_original_stays():
    edited = phases.offset_subcircuit(CELLS, "qbuf", "qbuf_i", {"NM1": 0.003, "NM2": -0.004})
    assert CELLS.strip() in edited
    copy = edited[edited.index(".subckt qbuf_i"):]
    assert copy.splitlines()[-1] == ".ends qbuf_i"
    assert "NM1 a inp tail vss nmos_slvt l=20n nfin=16 delvtrand=3.000000e-03" in copy
    assert "NM2 b inn tail vss nmos_slvt l=20n nfin=16 delvtrand=-4.000000e-03" in copy


def test_seed_offsets_cover_every_device_with_its_own_draw():
    netlist = CELLS.replace(".subckt pair", ".subckt ilfd").replace(".ends pair", ".ends ilfd")
    offsets = phases.seed_offsets(netlist, 5, ("ilfd", "qbuf"))
    assert set(offsets) == {("ilfd", "ilfd"), ("qbuf", "qbuf_i"), ("qbuf", "qbuf_q")}
    assert offsets[("ilfd", "ilfd")]["NMleft"] == phases.draw(5, "ilfd", "NMleft", 4)
    assert offsets[("qbuf", "qbuf_q")]["NM2"] == phases.draw(5, "qbuf_q", "NM2", 16)
    edited = phases.offset_netlist(netlist, offsets)
    assert len(re.findall(r"delvtrand=", edited)) == 2 + 2 + 2
    assert ".subckt qbuf_i" in edited and ".subckt qbuf_q" in edited


def test_converters_only_leaves_the_core_nominal():
    netlist = CELLS.replace(".subckt pair", ".subckt ilfd").replace(".ends pair", ".ends ilfd")
    edited = phases.offset_netlist(netlist, phases.seed_offsets(netlist, 5, ("qbuf",)))
    core = edited[edited.index(".subckt ilfd"):edited.index(".ends ilfd")]
    assert "delvtrand" not in core
    assert ".subckt qbuf_i" in edited


@pytest.mark.parametrize("offsets", [{"NMleft": 0.01}, {"NMleft": 0.01, "NMload": 0.0, "NMghost": 0.0}])
def test_missing_or_unknown_device_fails(offsets):
    with pytest.raises(spice.SimulationError):
        phases.offset_subcircuit(CELLS, "pair", "pair", offsets)


def test_missing_subcircuit_or_fin_count_fails():
    with pytest.raises(spice.SimulationError):
        phases.devices(CELLS, "ilfd")
    with pytest.raises(spice.SimulationError):
        phases.devices(CELLS.replace("nfin=4", "w=80n"), "pair")
    with pytest.raises(spice.SimulationError):
        phases.devices(CELLS.replace(".ends pair", ""), "pair")
    with pytest.raises(ValueError):
        phases.seed_offsets(CELLS, 1, ("pair",))


# Figures of one run and worst over seeds

def clocks(skew_ps=0.0, duty_pct=50.0, frequency=phases.RING_HZ / 4, edge_ps=20.0):
    """Four trapezoid clocks in quadrature. clk90 is moved late by skew_ps and clk180 has duty_pct."""
    period = 1 / frequency
    time = np.arange(0, phases.SETTLE_NS * 1e-9 + (phases.CYCLES + 2) * period, 0.5e-12)
    waves = {"time": time}
    for index, name in enumerate(phases.PHASES):
        delay = index * period / 4 + (skew_ps * 1e-12 if name == "clk90" else 0.0)
        high = (duty_pct if name == "clk180" else 50.0) / 100 * period
        phase = np.mod(time - delay, period)
        rise = edge_ps * 1e-12
        wave = np.clip(phase / rise, 0, 1) - np.clip((phase - high) / rise, 0, 1)
        waves[name] = 0.7 * wave
    return waves


def test_quadrature_and_duty_of_known_clocks():
    figures = phases.phase_figures(clocks(skew_ps=3.0, duty_pct=51.0), 0.7)
    # 3 ps at 1.6 GHz is 1.728 degrees on the spacings either side of clk90
    assert figures["quad_error_deg"] == pytest.approx(1.728, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(51.0, abs=0.01)


def test_early_phase_and_low_duty():
    figures = phases.phase_figures(clocks(skew_ps=-6.0, duty_pct=48.5), 0.7)
    assert figures["quad_error_deg"] == pytest.approx(3.456, abs=0.01)
    assert figures["duty_min_pct"] == pytest.approx(48.5, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(50.0, abs=0.01)


def test_unlocked_divider_fails():
    with pytest.raises(measure.MeasureError):
        phases.phase_figures(clocks(frequency=1.55e9), 0.7)


def test_missing_phase_fails():
    waves = clocks()
    waves["clk270"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        phases.phase_figures(waves, 0.7)


def result(seed, quad, low, high):
    return {"seed": seed, "quad_error_deg": quad, "duty_min_pct": low, "duty_max_pct": high}


def test_worst_in_both_orders():
    first = result(1, 2.5, 49.0, 50.5)
    second = result(2, 1.0, 48.2, 51.7)
    for results in ([first, second], [second, first]):
        figures = mismatch.worst(results)
        assert figures["quad_error_deg"] == 2.5 and figures["quad_seed"] == 1
        assert figures["duty_min_pct"] == 48.2 and figures["duty_min_seed"] == 2
        assert figures["duty_max_pct"] == 51.7 and figures["duty_max_seed"] == 2


@pytest.mark.parametrize("results", [[], [result(1, float("nan"), 49.0, 51.0)], [{"seed": 1, "quad_error_deg": 1.0}]])
def test_worst_of_missing_figures_fails(results):
    with pytest.raises(measure.MeasureError):
        mismatch.worst(results)


# delvtrand on the kit's BSIM-CMG instances

def test_delvtrand_moves_the_threshold_by_its_value(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    thresholds = []
    for index, shift in enumerate((0.0, 0.02)):
        deck = "\n".join([
            "* threshold at 100 nA with and without delvtrand", kit.header("tt"),
            f"Nn d g 0 0 nmos_lvt l=20n nfin=1 delvtrand={shift}",
            f"Np dp gp 0 0 pmos_lvt l=20n nfin=1 delvtrand={shift}",
            "Egp gp 0 g 0 -1", "Edp dp 0 d 0 -1", "Vg g 0 0", "Vd d 0 0.05",
            ".control", "dc Vg 0 0.5 0.001",
            "let in = abs(i(Vd))", "let ip = abs(i(Edp))",
            "meas dc vtn find v(g) when in=100n", "meas dc vtp find v(g) when ip=100n",
            ".endc", ".end", ""])
        found = spice.measures(spice.run(deck, tmp_path, f"shift{index}"))
        thresholds.append((found["vtn"], found["vtp"]))
    # a positive delvtrand lowers |Vth| of both types by its value
    for nominal, shifted in zip(*thresholds):
        assert nominal - shifted == pytest.approx(0.02, abs=0.5e-3)


# vb's start in the phases deck

def test_bias_voltage_from_the_operating_point_log():
    log = "Note: No compatibility mode selected!\nv(vb) = 3.016200e-01\n"
    assert trim.dac_voltage(log) == pytest.approx(0.30162)


@pytest.mark.parametrize("log", ["", "v(vbx) = 0.3\n", "v(vb) = nan\n"])
def test_missing_or_garbled_bias_voltage_fails(log):
    with pytest.raises(measure.MeasureError):
        trim.dac_voltage(log)


def test_phases_deck_starts_vb_at_the_given_voltage():
    text = phases.deck("* header", CELLS, 0.7, 9, 10.0, 0.3016)
    start = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(vb)=0.301600" in start
    assert re.search(r"(?m)^\.tran .* uic$", text)


# DAC steps

def holder_log(currents):
    return "".join(f"i(vhold{code}) = {value:.6e}\n" for code, value in enumerate(currents))


def test_dac_currents_by_code():
    currents = [1e-6 * code for code in range(32)]
    assert phases.dac_currents(holder_log(currents)) == pytest.approx(currents)


@pytest.mark.parametrize("log", ["", holder_log(range(31)), holder_log(range(32)).replace("i(vhold7) = 7", "i(vhold7) = x"),
                                 holder_log(range(32)) + "i(vhold32) = 1\n"])
def test_missing_or_garbled_dac_currents_fail(log):
    with pytest.raises(measure.MeasureError):
        phases.dac_currents(log)


def test_smallest_step_in_both_orders():
    # a backward step of 0.5 at code 15 against a small one of 0.2 at code 3, and the other way round
    currents = np.arange(32, dtype=float)
    backward = currents.copy()
    backward[16:] -= 1.5
    backward[4:] -= 0.8
    assert phases.smallest_step(backward) == pytest.approx((-0.5, 15))
    other = currents.copy()
    other[4:] -= 1.5
    other[16:] -= 0.8
    assert phases.smallest_step(other) == pytest.approx((-0.5, 3))


def test_dac_steps_on_the_nominal_cells(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist = kit.cell_netlist(["bias", "trimdac"])
    currents = phases.dac_currents(spice.run(phases.dac_deck(kit.header("tt"), netlist, 0.7, 0.30), tmp_path, "dac"))
    step, _ = phases.smallest_step(currents)
    # 4 uA a code, the carries into the two high bits included
    assert np.diff(currents) == pytest.approx(4e-6, rel=0.1)
    assert step == pytest.approx(4e-6, rel=0.1)

    # The second unit source 60 mV weak turns the step from 15 to 16 backward
    weak = phases.offset_subcircuit(netlist, "trimdac", "trimdac",
                                      {device: (-0.06 if device == "NMunit2" else 0.0)
                                       for device, _ in phases.devices(netlist, "trimdac")})
    currents = phases.dac_currents(spice.run(phases.dac_deck(kit.header("tt"), weak, 0.7, 0.30), tmp_path, "weak"))
    step, code = phases.smallest_step(currents)
    assert code == 15 and step < 0


def test_guessed_window_follows_the_seed_dac():
    nominal = 2e-6 + 1e-6 * np.arange(32)
    # a DAC whose steps are twice the nominal puts each end's current at half the code
    assert phases.guessed_window(5e-6 + 2e-6 * np.arange(32), nominal, (8, 16)) == (4, 8)
    # a DAC that falls back by 3 steps at code 10 moves the upper end up by 3 and leaves the lower one
    backward = 1e-6 * np.arange(32)
    backward[10:] -= 3e-6
    assert phases.guessed_window(backward, nominal, (5, 15)) == (5, 18)
    assert phases.guessed_window(nominal, nominal, (7, 15)) == (7, 15)


def test_guessed_window_of_wrong_lengths_fails():
    with pytest.raises(measure.MeasureError):
        phases.guessed_window(np.arange(31), np.arange(32), (7, 15))


def _dac_log(currents):
    return "\n".join(f"i(vhold{code}) = {value:.6e}" for code, value in enumerate(currents))


def test_held_currents_outvote_a_stuck_operating_point(monkeypatch, tmp_path):
    good = np.arange(32) * 4e-6
    stuck = good.copy()
    stuck[21] *= 1.49
    logs, decks = [_dac_log(stuck), _dac_log(good), _dac_log(good)], []

    def run(deck, folder, name, outputs=()):
        decks.append(deck)
        return logs[len(decks) - 1]
    monkeypatch.setattr(spice, "run", run)
    currents = phases.held_currents("* header", "* netlist", 0.7, 0.3, tmp_path)
    assert currents[21] == pytest.approx(good[21]) and len(decks) == 3


def test_held_currents_without_agreement_fail(monkeypatch, tmp_path):
    logs = [_dac_log(np.arange(32) * scale * 1e-6) for scale in (3, 4, 5)]
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, outputs=(): logs.pop(0))
    with pytest.raises(spice.SimulationError):
        phases.held_currents("* header", "* netlist", 0.7, 0.3, tmp_path)
