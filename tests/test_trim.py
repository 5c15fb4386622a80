import tomllib
from pathlib import Path

import numpy as np
import pytest

from elvquad import kit, measure, spice, trim

F_IN = 6.05e9
PERIOD = 1 / F_IN


def trains(output_period, phase=0.3, cycles=100, spare=3):
    """Input edges at F_IN and output edges at output_period, over cycles + spare output cycles."""
    inputs = np.arange(0, trim.RATIO * (cycles + spare) + 40) * PERIOD
    outputs = phase * PERIOD + np.arange(cycles) * output_period
    return inputs, outputs


def test_locked_train_counts_exactly():
    inputs, outputs = trains(trim.RATIO * PERIOD)
    assert trim.input_count(inputs, outputs) == 0


def test_one_count_slow_over_the_window():
    # 257 input periods over 64 output cycles
    inputs, outputs = trains(257 / 64 * PERIOD)
    assert trim.input_count(inputs, outputs) == 1


def test_one_count_fast_over_the_window():
    inputs, outputs = trains(255 / 64 * PERIOD)
    assert trim.input_count(inputs, outputs) == -1


def test_coinciding_edges_count_once():
    # Output edges exactly on input edges, and a hair either side
    for phase in (0.0, 1e-9, -1e-9, 1.0):
        inputs, outputs = trains(trim.RATIO * PERIOD, phase=phase)
        assert trim.input_count(inputs, outputs) == 0


def test_slow_divider_whose_run_ends_early():
    # 10 % slow: output edge 84 falls after the last input edge
    inputs, outputs = trains(1.1 * trim.RATIO * PERIOD, cycles=100, spare=3)
    outputs = outputs[outputs < inputs[-1]]
    inputs = inputs[inputs < trim.RATIO * 87 * PERIOD]
    outputs = outputs[outputs < inputs[-1]]
    assert len(outputs) <= trim.SETTLE_CYCLES + trim.COUNT_CYCLES
    assert trim.input_count(inputs, outputs) > 0


def test_half_rate_divider_is_behind():
    # Output edge 84 never comes: 90 output cycles of input, the divider at half rate
    inputs = np.arange(trim.RATIO * 90) * PERIOD
    outputs = 0.3 * PERIOD + np.arange(45) * 2 * trim.RATIO * PERIOD
    assert trim.input_count(inputs, outputs) > trim.RATIO * 20


def test_divider_that_stops_is_behind():
    inputs = np.arange(400) * PERIOD
    assert trim.input_count(inputs, np.arange(10) * 4 * PERIOD) > 0
    assert trim.input_count(inputs, [3 * PERIOD]) > 0


def test_run_too_short_for_a_locked_divider_fails():
    inputs, outputs = trains(trim.RATIO * PERIOD, cycles=60)
    inputs = inputs[inputs < outputs[-1] + PERIOD]
    with pytest.raises(trim.ShortRun) as caught:
        trim.input_count(inputs, outputs)
    assert caught.value.missing == trim.SETTLE_CYCLES + trim.COUNT_CYCLES + 1 - 60


def test_run_whose_last_window_edge_passes_the_input_is_one_edge_short():
    # All 85 output edges come, the last just after the last input edge (seen at ff on code 9)
    inputs, outputs = trains(trim.RATIO * PERIOD, cycles=trim.SETTLE_CYCLES + trim.COUNT_CYCLES + 1)
    inputs = inputs[inputs < outputs[-1] - 0.2 * PERIOD]
    with pytest.raises(trim.ShortRun) as caught:
        trim.input_count(inputs, outputs)
    assert caught.value.missing == 1
    assert trim.longer_run(caught.value.missing) > trim.LONGER_RUN


def waves_of(time, outputs, period):
    """A lock test's waves: ip high for the first half of each output cycle from the output edges, and
    inj a square wave of period."""
    phase = np.interp(time, outputs, np.arange(len(outputs)), left=-0.5)
    ip = np.where(phase % 1 < 0.5, 0.7, 0.0)
    inj = np.where((time / period) % 1 < 0.5, 0.7, 0.0)
    vb = 0.3 + 0.004 * np.sin(2 * np.pi * time / period)
    return {"time": time, "ip": ip, "in": 0.7 - ip, "inj": inj,
            "vdiv": np.full_like(time, 0.7), "idiv": np.full_like(time, 1e-4), "vb": vb}


LOOK = 300


def watched_runs(monkeypatch, make_waves, sample):
    """spice.run_watched fed from make_waves(time), sampled at sample to the deck's stop, LOOK samples
    at a time, recording each run as (deck stop, [the last time of each look])."""
    runs = []

    def fake(deck, folder, name, vectors, watch):
        stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
        assert list(vectors) == trim.WAVES and ".control" not in deck
        assert f".save {' '.join(trim.VECTORS.values())}" in deck.splitlines()
        waves = make_waves(np.arange(0, stop, sample))
        runs.append((stop, []))
        for made in range(LOOK, len(waves["time"]) + LOOK, LOOK):
            data = {key: values[:made] for key, values in waves.items()}
            runs[-1][1].append(data["time"][-1])
            if watch(data, made >= len(waves["time"])):
                return ""
        raise spice.SimulationError("the run ended before it was judged")

    monkeypatch.setattr(spice, "run_watched", fake)
    return runs


def _late_divider(monkeypatch, tmp_path, delay, **options):
    """A Divider whose locked output starts delay output cycles late, recording each watched run."""
    outputs = (delay * trim.RATIO + 0.3) * PERIOD + np.arange(delay + 200) * trim.RATIO * PERIOD
    runs = watched_runs(monkeypatch, lambda time: waves_of(time, outputs, PERIOD), PERIOD / 64)
    return trim.Divider("", CELLS, tmp_path, F_IN, converters="none", **options), runs


PLANNED = (trim.SETTLE_CYCLES + trim.COUNT_CYCLES + trim.SPARE_CYCLES) * trim.RATIO / F_IN


def test_short_lock_test_goes_on_longer(monkeypatch, tmp_path):
    # The first output edge comes ten output cycles late, past the spare cycles, so at its planned end
    # the run goes on, with no second run, and is judged once the input covers edge 84
    divider, runs = _late_divider(monkeypatch, tmp_path, delay=10)
    assert divider.locked(7)
    assert len(runs) == 1 and runs[0][0] == pytest.approx(trim.WATCHED_LENGTH * PLANNED, rel=1e-3)
    looks = runs[0][1]
    last_edge = ((10 + trim.SETTLE_CYCLES + trim.COUNT_CYCLES) * trim.RATIO + 0.3) * PERIOD
    assert looks[-2] < last_edge + PERIOD / 2 < looks[-1]
    assert "goes on to" in (tmp_path / "trim.log").read_text()
    assert divider.counts[7] == 0


def test_locked_test_ends_with_its_window(monkeypatch, tmp_path):
    # The run ends at the first look after edge 84 and the next input edge, short of its spare cycles
    divider, runs = _late_divider(monkeypatch, tmp_path, delay=0)
    assert divider.locked(7)
    looks = runs[0][1]
    last_edge = ((trim.SETTLE_CYCLES + trim.COUNT_CYCLES) * trim.RATIO + 0.3) * PERIOD
    assert looks[-2] < last_edge + PERIOD / 2 < looks[-1] < PLANNED
    assert divider.counts[7] == 0 and divider.wander[7] < 0.05
    assert divider.power[7] == pytest.approx(-0.7e-4)
    assert divider.ripple[7] == pytest.approx(0.008, rel=1e-3)


def test_longer_run_grows_with_the_missing_edges():
    # 85 edges needed: one missing gives 1.25 * 85 / 84, 34 missing 1.25 * 85 / 51
    assert trim.longer_run(1) == pytest.approx(1.25 * 85 / 84)
    assert trim.longer_run(34) == pytest.approx(1.25 * 85 / 51)
    for missing in (0, 85, -3):
        with pytest.raises(measure.MeasureError):
            trim.longer_run(missing)


def _parked_divider(monkeypatch, tmp_path, frequency):
    """A Divider whose parked output runs at frequency, recording each run's stop."""
    stops = []

    def fake(header, netlist, folder, name, f_in, code, switched, stop, **options):
        stops.append(stop)
        time = np.arange(0, stop, 1 / (64 * frequency))
        ip = np.where((time * frequency + 0.3) % 1 < 0.5, 0.7, 0.0)
        return {"time": time, "ip": ip, "in": 0.7 - ip, "inj": np.zeros_like(time),
                "vdiv": np.full_like(time, 0.7), "idiv": np.full_like(time, 1e-4), "vb": np.full_like(time, 0.3)}

    monkeypatch.setattr(trim, "simulate", fake)
    return trim.Divider("", CELLS, tmp_path, F_IN), stops


@pytest.mark.parametrize("ratio, runs", [(1.0, 1), (1.3, 1), (0.7, 1), (0.35, 2), (0.2, 2)])
def test_parked_frequency_of_fast_and_slow_codes(monkeypatch, tmp_path, ratio, runs):
    # ratio is the parked frequency over the coarse target
    frequency = ratio * trim.TRIM_TARGET * F_IN / trim.RATIO
    divider, stops = _parked_divider(monkeypatch, tmp_path, frequency)
    assert divider.free_running(5) == pytest.approx(frequency, rel=1e-3)
    assert len(stops) == runs


def test_parked_code_that_barely_runs_fails(monkeypatch, tmp_path):
    divider, stops = _parked_divider(monkeypatch, tmp_path, 0.02 * trim.TRIM_TARGET * F_IN / trim.RATIO)
    with pytest.raises(measure.MeasureError):
        divider.free_running(5)


def test_short_lock_test_fails_after_its_longer_runs(monkeypatch, tmp_path):
    # Runs that grow by 1 % never catch up with a start 60 output cycles late
    divider, runs = _late_divider(monkeypatch, tmp_path, delay=60)
    monkeypatch.setattr(trim, "longer_run", lambda missing: 1.01)
    with pytest.raises(trim.ShortRun):
        divider.locked(7)
    assert len(runs) == 1
    assert (tmp_path / "trim.log").read_text().count("goes on to") == trim.LONGER_RUNS
    assert runs[0][1][-1] >= float(f"{1.01 ** trim.LONGER_RUNS * PLANNED:.4g}")


def test_lock_test_past_its_deck_fails(monkeypatch, tmp_path):
    # A run that would go on past WATCHED_LENGTH times its length is an error, not a verdict
    divider, runs = _late_divider(monkeypatch, tmp_path, delay=60)
    monkeypatch.setattr(trim, "WATCHED_LENGTH", 1.2)
    monkeypatch.setattr(trim, "longer_run", lambda missing: 2.0)
    with pytest.raises(trim.TrimError, match="before its"):
        divider.locked(7)


@pytest.mark.parametrize("inputs, outputs", [
    ([], np.arange(100) * 4 * PERIOD),
    (np.arange(400) * PERIOD, []),
    (np.arange(100, 400) * PERIOD, np.arange(100) * 4 * PERIOD),
    (np.arange(200) * PERIOD, np.arange(100) * 4 * PERIOD),
])
def test_missing_or_garbled_trains_fail(inputs, outputs):
    with pytest.raises(measure.MeasureError):
        trim.input_count(inputs, outputs)


def test_nearest_code_on_a_rising_curve():
    def value(code):
        return 1.0 + 0.1 * code

    assert trim.nearest_code(value, 2.26) == 13
    assert trim.nearest_code(value, 2.24) == 12
    assert trim.nearest_code(value, 0.2) == 0
    assert trim.nearest_code(value, 9.0) == 31


def test_nearest_code_takes_few_runs():
    asked = []

    def value(code):
        asked.append(code)
        return float(code)

    assert trim.nearest_code(value, 20.4) == 20
    assert len(set(asked)) <= 7


@pytest.mark.parametrize("low, high, sixteenths, code", [
    (9, 17, 4, 11),    # 9 + (32 + 8) >> 4 = 9 + 2
    (9, 17, 8, 13),    # the middle
    (10, 20, 4, 13),   # (40 + 8) >> 4 = 3
    (10, 20, 6, 14),   # (60 + 8) >> 4 = 4
    (5, 5, 9, 5),
    (0, 31, 15, 29),   # (465 + 8) >> 4 = 29
    (3, 4, 8, 4),      # (8 + 8) >> 4 = 1
    (3, 4, 7, 3),      # (7 + 8) >> 4 = 0
])
def test_place_against_hand_computed_codes(low, high, sixteenths, code):
    assert trim.place(low, high, sixteenths) == code


def test_host_sixteenths_at_each_reference():
    # 350 and 370 MHz take the window's middle, 375 and 400 MHz the reset value
    assert trim.sixteenths(16 * 350e6) == trim.sixteenths(16 * 370e6) == 8
    assert trim.sixteenths(16 * 375e6) == trim.sixteenths(16 * 400e6) == trim.PLACE_SIXTEENTHS == 4
    # the windows of the ss divider at 5.6 and 6.4 GHz (ilfd bench on commit cd04827) both place a code
    # that holds 5.3 to 6.8 GHz there, 8 or 9
    assert trim.place(5, 11, trim.sixteenths(5.6e9)) == 8
    assert trim.place(7, 14, trim.sixteenths(6.4e9)) == 9
    for bad in (0.0, -6.4e9, float("nan")):
        with pytest.raises(trim.TrimError):
            trim.sixteenths(bad)


def test_place_default_and_bad_input():
    assert trim.place(8, 24) == 8 + ((16 * trim.PLACE_SIXTEENTHS + 8) >> 4)
    with pytest.raises(trim.TrimError):
        trim.place(12, 10)
    with pytest.raises(trim.TrimError):
        trim.place(3, 9, 16)


def test_contract_constants():
    assert (trim.SETTLE_CYCLES, trim.COUNT_CYCLES, trim.BITS, trim.RATIO) == (20, 64, 5, 4)
    assert isinstance(trim.PLACE_SIXTEENTHS, int) and 0 <= trim.PLACE_SIXTEENTHS < 16
    assert 0 < round(trim.TRIM_TARGET * 128) < 256


def test_chirp_phase():
    hold, rate = 1e-9, 1e17
    assert trim.chirp_phase(0.5e-9, F_IN, rate, hold) == pytest.approx(F_IN * 0.5e-9)
    assert trim.chirp_phase(3e-9, F_IN, rate, hold) == pytest.approx(F_IN * 3e-9 + 0.5 * rate * 4e-18)


def test_code_bits():
    assert trim.code_bits(19) == [1, 1, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.code_bits(32)


# A converter of the qbuf's shape: input pair, first inverters, keeper and driver
QBUF = """.subckt qbuf inp inn outp outn vdd vss
M1 a inp tail vss nmos_slvt l=20n nfin=48 $ input pair
NM2 b inn tail vss nmos_slvt l=20n nfin=48
Rt tail vss 900
Rla a vdd 2.7k
Rlb b vdd 2.7k
M3 c a vss vss nmos_lvt l=20n nfin=8
M4 c a vdd vdd pmos_lvt l=20n nfin=16
M5 d b vss vss nmos_lvt l=20n nfin=8
M6 d b vdd vdd pmos_lvt l=20n nfin=16
M7 c d vss vss nmos_lvt l=20n nfin=6
M8 d c vss vss nmos_lvt l=20n nfin=5
M9 outp c vss vss nmos_lvt l=20n nfin=14
M10 outn d vdd vdd pmos_lvt l=20n nfin=17
Cw_c c vss 0.15f
Cw_out outp vss 0.15f
.ends qbuf
"""


# The lock deck's cells: the converter above with the bias cell and the DAC as designed
CELLS = QBUF + kit.cell_netlist(["bias", "trimdac"])


def test_converter_load_keeps_two_gates_of_the_inputs():
    text = trim.converter_load(QBUF)
    lines = text.splitlines()
    assert lines[0] == ".subckt qbuf_load inp inn vdd vss" and lines[-1] == ".ends qbuf_load"
    names = [line.split()[0] for line in lines[1:-1] if not line.startswith("*")]
    assert names[:6] == ["M1", "NM2", "M3", "M4", "M5", "M6"]
    assert {"Rt", "Rla", "Rlb", "Cw_c"} <= set(names)
    assert not {"M7", "M8", "M9", "M10", "Cw_out"} & set(names)
    # c carries the gates of M8 (5 fins) and M9 (14); d those of M7 (6) and M10 (17)
    assert f"Cgates_c c vss {19 * trim.GATE_FF_PER_FIN:.4g}f $ 19 fins of later gates" in lines
    assert f"Cgates_d d vss {23 * trim.GATE_FF_PER_FIN:.4g}f $ 23 fins of later gates" in lines


def test_converter_load_refuses_a_missing_or_garbled_converter():
    with pytest.raises(trim.TrimError, match="no subcircuit"):
        trim.converter_load("* netlist")
    with pytest.raises(trim.TrimError, match="no .ends"):
        trim.converter_load(QBUF.replace(".ends qbuf", ""))
    with pytest.raises(trim.TrimError, match="fin count"):
        trim.converter_load(QBUF.replace("nfin=48 $ input pair", "$ input pair"))
    with pytest.raises(trim.TrimError, match="ports"):
        trim.converter_load(QBUF.replace("inp inn outp outn vdd vss", "inp inn outp vdd vss"))
    with pytest.raises(trim.TrimError, match="unknown line"):
        trim.converter_load(QBUF.replace("Rt tail vss 900", "Xt tail vss res"))
    # A first stage that drives an output directly would put the outputs in the stand-in
    with pytest.raises(trim.TrimError, match="outputs"):
        trim.converter_load(QBUF.replace("M3 c a vss", "M3 outp a vss"))


def test_deck_converters_inputs_whole_or_none():
    inputs = trim.deck("* header", CELLS, F_IN, 11, True, 1e-8, "out.txt")
    whole = trim.deck("* header", CELLS, F_IN, 11, True, 1e-8, "out.txt", converters="whole")
    none = trim.deck("* header", kit.cell_netlist(["bias", "trimdac"]), F_IN, 11, True, 1e-8, "out.txt", converters="none")
    assert _lines(inputs, "Xqbuf") == ["Xqbufi ip in vdd 0 qbuf_load", "Xqbufq qp qn vdd 0 qbuf_load"]
    assert ".subckt qbuf_load inp inn vdd vss" in inputs and not _lines(inputs, "Cload")
    assert _lines(whole, "Xqbuf") == ["Xqbufi ip in clk0 clk180 vdd 0 qbuf", "Xqbufq qp qn clk90 clk270 vdd 0 qbuf"]
    assert "qbuf_load" not in whole
    assert not _lines(none, "Xqbuf") and "Xilfd" in none
    with pytest.raises(trim.TrimError):
        trim.deck("* header", CELLS, F_IN, 11, True, 1e-8, "out.txt", converters="half")


def test_divider_follows_the_whole_converters_switch(monkeypatch, tmp_path):
    monkeypatch.delenv("ELVQUAD_WHOLE_CONVERTERS", raising=False)
    assert trim.Divider("* header", CELLS, tmp_path, F_IN).converters == "inputs"
    monkeypatch.setenv("ELVQUAD_WHOLE_CONVERTERS", "1")
    assert trim.Divider("* header", CELLS, tmp_path, F_IN).converters == "whole"
    assert trim.Divider("* header", CELLS, tmp_path, F_IN, converters="none").converters == "none"


def _lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_deck_loads_every_whole_converter_output():
    bare = trim.deck("* header", CELLS, F_IN, 11, True, 1e-8, "out.txt", converters="whole")
    spine = trim.deck("* header", CELLS, F_IN, 11, True, 1e-8, "out.txt", converters="whole", spine=True)
    expected = [f"Cload{index} {phase} 0 20f" for index, phase in enumerate(("clk0", "clk90", "clk180", "clk270"))]
    assert _lines(bare, "Cload") == expected and _lines(spine, "Cload") == expected
    assert not _lines(bare, "Xload") and len(_lines(spine, "Xload")) == 4


def test_deck_trim_bits_and_enable():
    # Code 19 is 10011: t0, t1 and t4 high. One ideal level holds the set bits, and the clear bits'
    # ports are grounded.
    text = trim.deck("* header", CELLS, F_IN, 19, True, 1e-8, "out.txt", cells="conducting")
    assert not _lines(text, "Vt") and _lines(text, "Xtrimdac") == ["Xtrimdac set set 0 0 set vb idac vdiv 0 trimdac_lock"]
    assert _lines(text, "Vset") == ["Vset set 0 {vdd}"]
    assert _lines(text, "Venable") == ["Venable enable_b 0 0"]
    assert _lines(text, "Xenable") == ["Xenable 0 vdd enable_b inj_en INVx2_ASAP7_75t_R"]
    assert _lines(text, "Xbias") == ["Xbias iref vdd vdd idac vdd 0 bias_dac"] and not _lines(text, "Vicp")
    assert ".subckt trimdac_lock t0 t1 t2 t3 t4 vb ibias vdd vss" in text and ".subckt bias_dac " in text
    # parked, only the enable moves
    parked = trim.deck("* header", CELLS, F_IN, 19, False, 1e-8, "out.txt", cells="conducting")
    assert _lines(parked, "Venable") == ["Venable enable_b 0 {vdd}"] and _lines(parked, "Vset") == ["Vset set 0 {vdd}"]
    assert _lines(parked, "Xtrimdac") == ["Xtrimdac set set 0 0 set vb idac vdiv 0 trimdac_lock"]
    # the whole cells, with the trim bits as levels
    whole = trim.deck("* header", CELLS, F_IN, 19, True, 1e-8, "out.txt", cells="whole")
    assert _lines(whole, "Vt") == ["Vt0 t0 0 {vdd}", "Vt1 t1 0 {vdd}", "Vt2 t2 0 0", "Vt3 t3 0 0", "Vt4 t4 0 {vdd}"]
    assert _lines(whole, "Xtrimdac") == ["Xtrimdac t0 t1 t2 t3 t4 vb idac vdiv 0 trimdac"]
    assert _lines(whole, "Xbias") == ["Xbias iref icp ireg idac vdd 0 bias"] and "trimdac_lock" not in whole
    with pytest.raises(trim.TrimError):
        trim.deck("* header", CELLS, F_IN, 19, True, 1e-8, "out.txt", cells="some")


def test_divider_takes_the_whole_cells_unless_told(tmp_path):
    assert trim.Divider("* header", CELLS, tmp_path, F_IN).cells == "whole"
    assert trim.deck("* header", CELLS, F_IN, 19, True, 1e-8, "out.txt") == trim.deck(
        "* header", CELLS, F_IN, 19, True, 1e-8, "out.txt", cells="whole")
    assert trim.Divider("* header", CELLS, tmp_path, F_IN, cells="conducting").cells == "conducting"


def _devices(text):
    return [line.split()[0] for line in text.splitlines()[2:-1]]


def test_conducting_dac_branches_by_code():
    netlist = kit.cell_netlist(["trimdac"])
    always = ["NMreference", "NMkick", "NMfloor", "NMreplica", "Ckick", "Rkick", "Cbypass", "Cw_vb", "Cw_kick"]
    found = {}
    for code in (0, 10, 20, 31):
        found[code] = _devices(trim.conducting_cells(netlist + kit.cell_netlist(["bias"]), code)[1])
        assert set(always) <= set(found[code])
    assert sorted(found[0]) == sorted(always)
    # 01010: source1 and unit1 through t3; unit2 and unit3 reach vdd alone once t4 is clear
    assert sorted(set(found[10]) - set(always)) == ["Cw_drain1", "Cw_unit1", "NMsource1", "NMswitch1", "NMunit1",
                                                    "NMunit1_t3"]
    # 10100: source2, unit1 through t4, and unit2 through the upper switch
    assert sorted(set(found[20]) - set(always)) == ["Cw_drain2", "Cw_unit1", "Cw_upper", "NMsource2", "NMswitch2",
                                                    "NMunit1", "NMunit1_t4", "NMunit2", "NMupper_t4"]
    assert len([name for name in found[31] if name.startswith("NM")]) == 17


def test_conducting_bias_keeps_the_reference_and_dac_branches():
    text = trim.conducting(kit.cell_netlist(["bias"]), "bias", "bias_dac", {"iref", "idac", "vdd", "vss"})
    assert text.splitlines()[0] == ".subckt bias_dac iref icp ireg idac vdd vss"
    assert [name for name in _devices(text) if name.startswith("NM")] == ["NMref_top", "NMref_bottom", "NMdac_top",
                                                                          "NMdac_bottom"]
    assert "Cw_cp_mid" not in text and "Cw_dac_mid" in text and "Cw_icp" in text


def test_conducting_pmos_gated_high_is_off():
    # an NMOS and a PMOS from a to b on one gate, and a series pair through mid
    cell = "\n".join([".subckt pair a b en vdd vss", "Mn a en b vss nmos_lvt l=20n nfin=2",
                      "Mp a en b vdd pmos_lvt l=20n nfin=2", "Mseries a vdd mid vss nmos_lvt l=20n nfin=2",
                      "Mseries2 mid en b vss nmos_lvt l=20n nfin=2", "Cw_mid mid vss 0.15f", ".ends pair"])
    assert _devices(trim.conducting(cell, "pair", "low", {"a", "b"}, {"en": 0})) == ["Mp"]
    assert _devices(trim.conducting(cell, "pair", "high", {"a", "b"}, {"en": 1})) == ["Mn", "Mseries", "Mseries2",
                                                                                     "Cw_mid"]
    with pytest.raises(trim.TrimError, match="no transistor conducts"):
        trim.conducting(cell.replace("Mp a en b", "Mp a en a"), "pair", "none", {"a", "b"}, {"en": 0})


def test_conducting_refuses_a_missing_or_garbled_cell():
    netlist = kit.cell_netlist(["trimdac"])
    with pytest.raises(trim.TrimError, match="no subcircuit"):
        trim.conducting("* netlist", "trimdac", "copy", {"vb"})
    with pytest.raises(trim.TrimError, match="no .ends"):
        trim.conducting(netlist.replace(".ends trimdac", ""), "trimdac", "copy", {"vb", "vdd"})
    with pytest.raises(trim.TrimError, match="ports"):
        trim.conducting(netlist, "trimdac", "copy", {"vb", "nowhere"})
    with pytest.raises(trim.TrimError, match="ports"):
        trim.conducting(netlist, "trimdac", "copy", {"vb", "vdd"}, {"t0": 2})
    with pytest.raises(trim.TrimError, match="unknown line"):
        trim.conducting(netlist.replace("Cbypass vb", "Xbypass vb"), "trimdac", "copy", {"vb", "vdd"})


def test_lock_tests_start_at_the_lock_step_and_fall_back(monkeypatch, tmp_path):
    steps = []

    def fake_run(deck, folder, name, outputs):
        tran = _lines(deck, ".tran")[0].split()
        steps.append((float(tran[1]), ".option method=gear" in deck))
        if len(steps) < 3:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.4e-09")
        (tmp_path / outputs[0]).write_text("".join(f"{t} 1 {t} 2 {t} 3 {t} 4 {t} 5 {t} 6\n" for t in (0, 1e-12)))

    monkeypatch.setattr(spice, "run", fake_run)
    trim.simulate("* header", CELLS, tmp_path, "case", F_IN, 8, True, 1e-8)
    assert steps == [(4e-12, False), (2e-12, False), (1.5e-12, False)]
    assert "run again at 2 ps" in (tmp_path / "trim.log").read_text()

    # A run that starts at 2 ps has the old ladder
    steps.clear()
    trim.simulate("* header", CELLS, tmp_path, "case", F_IN, 8, True, 1e-8, step=2e-12)
    assert steps == [(2e-12, False), (1.5e-12, False), (1.5e-12, True)]


def test_failed_operating_point_takes_the_next_solver(monkeypatch, tmp_path):
    decks = []
    failure = ("Error: Transient op failed, timestep too small; "
               "Error: The operating point could not be simulated successfully.")

    def fake_run(deck, folder, name, outputs):
        decks.append(deck)
        if len(decks) < 2:
            raise spice.SimulationError(failure)
        (tmp_path / outputs[0]).write_text("".join(f"{t} 1 {t} 2 {t} 3 {t} 4 {t} 5 {t} 6\n" for t in (0, 1e-12)))

    monkeypatch.setattr(spice, "run", fake_run)
    trim.simulate("* header", CELLS, tmp_path, "case", F_IN, 8, True, 1e-8)
    assert len(decks) == 2
    assert ".option noopiter" not in decks[0]
    assert "\n.option noopiter\n.tran 4e-12 " in decks[1]
    assert "run again with .option noopiter" in (tmp_path / "trim.log").read_text()

    # Every solver failing at every step is an error, and a run never skips a step's solvers
    decks.clear()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, outputs: (decks.append(deck), _raise(failure)))
    with pytest.raises(spice.SimulationError, match="operating point"):
        trim.simulate("* header", CELLS, tmp_path, "case", F_IN, 8, True, 1e-8)
    assert len(decks) == len(spice.SOLVER_OPTIONS) * len(trim.ladder(trim.LOCK_STEP))

    # Any other error is not retried with another solver
    decks.clear()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, outputs: (decks.append(deck), _raise("no such vector")))
    with pytest.raises(spice.SimulationError, match="no such vector"):
        trim.simulate("* header", CELLS, tmp_path, "case", F_IN, 8, True, 1e-8)
    assert len(decks) == 1


def _raise(message):
    raise spice.SimulationError(message)


def test_ladder():
    assert trim.ladder(4e-12) == [(4e-12, "trap"), (2e-12, "trap"), (1.5e-12, "trap"), (1.5e-12, "gear")]
    assert trim.ladder(2e-12) == trim.RETRIES
    assert trim.ladder(1.5e-12) == [(1.5e-12, "trap"), (1.5e-12, "gear")]


def test_divider_runs_at_its_own_step(monkeypatch, tmp_path):
    steps = []

    def fake(header, netlist, folder, name, f_in, code, switched, stop, step=None, **options):
        steps.append(step)
        raise measure.MeasureError("stop here")

    def fake_lock(header, netlist, folder, name, f_in, code, stop, step=None, **options):
        steps.append(step)
        raise measure.MeasureError("stop here")

    monkeypatch.setattr(trim, "simulate", fake)
    monkeypatch.setattr(trim, "simulate_lock", fake_lock)
    for divider in (trim.Divider("", CELLS, tmp_path, F_IN), trim.Divider("", "", tmp_path, F_IN, step=2e-12)):
        with pytest.raises(measure.MeasureError):
            divider.locked(8)
        with pytest.raises(measure.MeasureError):
            divider.chirp(8, 1e17, 1e9)
    assert steps == [trim.LOCK_STEP, trim.LOCK_STEP, 2e-12, 2e-12]


def test_watched_lock_test_falls_back_down_the_ladder(monkeypatch, tmp_path):
    # A watched run that stops on its time step runs again at the next step, with a fresh judge
    steps = []
    outputs = 0.3 * PERIOD + np.arange(200) * trim.RATIO * PERIOD

    def fake(deck, folder, name, vectors, watch):
        steps.append(float(_lines(deck, ".tran")[0].split()[1]))
        if len(steps) < 2:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.4e-09")
        waves = waves_of(np.arange(0, 2 * PLANNED, PERIOD / 64), outputs, PERIOD)
        for made in range(LOOK, len(waves["time"]), LOOK):
            if watch({key: values[:made] for key, values in waves.items()}, False):
                return ""
        raise spice.SimulationError("the run ended before it was judged")

    monkeypatch.setattr(spice, "run_watched", fake)
    judge = trim.simulate_lock("* header", CELLS, tmp_path, "case", F_IN, 8, PLANNED)
    assert steps == [4e-12, 2e-12]
    assert judge.difference == 0 and judge.longer == 0
    assert "run again at 2 ps" in (tmp_path / "trim.log").read_text()


# Ideal divide-by-4 by Adler's equation, with four lock states a cycle, so a slip is one input edge

def adler(f_free, half_range, f_start, rate=0.0, hold=0.0, cycles=90, offset=0.1, steps=16):
    """Input and output edge times of an ideal divider whose input-referred lock edges are 4 (f_free -+ half_range)."""
    f_end = f_start + rate * max(cycles * 4 / f_start - hold, 0.0)
    dt = 1 / (max(f_start, f_end) * steps)
    count = int(cycles * 4 / min(f_start, f_end) / dt)
    time = np.arange(count + 1) * dt
    phase_in = trim.chirp_phase(time, f_start, rate, hold)
    f_in = f_start + rate * np.maximum(time - hold, 0.0)
    lag = np.empty(count + 1)
    lag[0] = offset
    value = offset
    for index in range(count):
        now, half, after = (f_free - f_in[index] / 4, f_free - (f_in[index] + f_in[index + 1]) / 8,
                            f_free - f_in[index + 1] / 4)
        k1 = now - half_range * np.sin(8 * np.pi * value)
        k2 = half - half_range * np.sin(8 * np.pi * (value + 0.5 * dt * k1))
        k3 = half - half_range * np.sin(8 * np.pi * (value + 0.5 * dt * k2))
        k4 = after - half_range * np.sin(8 * np.pi * (value + dt * k3))
        value += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        lag[index + 1] = value

    def edges(phase):
        whole = np.floor(phase)
        index = np.flatnonzero(whole[1:] > whole[:-1])
        share = (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index])
        return time[index] + share * dt

    return edges(phase_in), edges(lag + phase_in / 4)


def adler_locks(f_free, half_range):
    def locked(frequency):
        return trim.input_count(*adler(f_free, half_range, frequency)) == 0
    return locked


def test_adler_counts_around_its_edges():
    # Edges at 5.4 and 7.0 GHz
    locked = adler_locks(1.55e9, 0.2e9)
    assert locked(6.05e9) and locked(6.98e9) and locked(5.42e9)
    assert trim.input_count(*adler(1.55e9, 0.2e9, 7.05e9)) > 0
    assert trim.input_count(*adler(1.55e9, 0.2e9, 5.35e9)) < 0


@pytest.mark.parametrize("f_free, half_range", [(1.55e9, 0.2e9), (1.5e9, 0.15e9)])
@pytest.mark.parametrize("upward", [True, False])
def test_edge_between_finds_known_adler_edges(f_free, half_range, upward):
    edge = 4 * (f_free + half_range) if upward else 4 * (f_free - half_range)
    limit = 6.05e9 + (3e9 if upward else -2e9)
    inside, outside = trim.edge_between(adler_locks(f_free, half_range), 6.05e9, 6.05e9, limit, 10e6, limit)
    assert abs(outside - inside) <= 10e6
    assert (inside < outside) == upward
    # The 64-cycle test may still call a frequency just past the edge locked, never one well inside
    assert abs(inside - edge) / edge < 0.002


@pytest.mark.parametrize("inside, outside", [(6.9e9, 6.95e9), (7.1e9, 7.2e9), (6.2e9, 8.5e9), (6.05e9, 6.06e9)])
def test_edge_between_recovers_from_wrong_guesses(inside, outside):
    asked = []

    def locked(frequency):
        asked.append(frequency)
        return frequency <= 7.0e9

    found = trim.edge_between(locked, 6.05e9, inside, outside, 10e6, 9e9)
    assert found[0] <= 7.0e9 < found[1] and found[1] - found[0] <= 10e6
    assert 6.05e9 not in asked


def test_edge_between_downward_and_few_tests():
    asked = []

    def locked(frequency):
        asked.append(frequency)
        return frequency >= 5.237e9

    found = trim.edge_between(locked, 6.05e9, 5.35e9, 5.23e9, 10e6, 4e9)
    assert found[1] < 5.237e9 <= found[0] and found[0] - found[1] <= 10e6
    assert len(asked) <= 6


def test_edge_between_failures():
    with pytest.raises(trim.TrimError):
        trim.edge_between(lambda frequency: True, 6.05e9, 6.5e9, 7e9, 10e6, 8e9)
    with pytest.raises(trim.TrimError):
        trim.edge_between(lambda frequency: True, 6.05e9, 7e9, 6.5e9, 10e6, 8e9)
    with pytest.raises(trim.TrimError):
        trim.edge_between(lambda frequency: True, 6.05e9, 6.5e9, 7e9, 0, 8e9)


@pytest.mark.parametrize("f_free, half_range", [(1.55e9, 0.2e9), (1.5e9, 0.15e9), (1.6e9, 0.3e9)])
@pytest.mark.parametrize("sign", [1, -1])
def test_chirp_slip_lands_just_past_a_known_edge(f_free, half_range, sign):
    rate, hold = sign * 1e17, 24 * 4 / 6.05e9
    edge = 4 * (f_free + sign * half_range)
    cycles = int((hold + (abs(edge - 6.05e9) + 0.4e9) / 1e17) * 6.05e9 / 4) + 5
    slip = trim.chirp_slip(*adler(f_free, half_range, 6.05e9, rate, hold, cycles), 6.05e9, rate, hold)
    # Past the edge on the chirp's side, by less than the bench's margin of 2 %
    assert 0 < sign * (slip - edge) / edge < 0.02


@pytest.mark.parametrize("late", [True, False])
def test_chirp_runs_again_after_a_late_start(monkeypatch, tmp_path, late):
    runs = []

    def fake(header, netlist, folder, name, f_in, code, switched, stop, step=None, rate=0.0, hold=0.0, **options):
        runs.append((name, hold))
        inputs, outputs = adler(1.55e9, 0.2e9, f_in, rate, hold, int(stop * f_in / 4) + 5)
        if late and len(runs) == 1:
            # the divider's first output edge comes only as the hold ends
            outputs = outputs[outputs > 0.9 * hold]
        return {"inputs": inputs, "outputs": outputs}

    monkeypatch.setattr(trim, "simulate", fake)
    monkeypatch.setattr(trim, "input_edges", lambda waves: waves["inputs"])
    monkeypatch.setattr(trim, "output_edges", lambda waves: waves["outputs"])
    slip = trim.Divider("", "", tmp_path, 6.05e9).chirp(8, 1e17, 1.5e9)
    if late:
        assert [name for name, _ in runs] == ["chirp_up_6050_8", "chirp_up_longer_6050_8"]
        assert runs[1][1] == pytest.approx(2 * runs[0][1])
    else:
        assert [name for name, _ in runs] == ["chirp_up_6050_8"]
    # just past the known upper edge, 4 (1.55 + 0.2) GHz
    assert 0 < (slip - 7.0e9) / 7.0e9 < 0.02


def test_chirp_slip_none_when_it_stays_locked():
    # 10 MHz/ns for 50 ns ends at 6.55 GHz, inside the 7.0 GHz edge
    rate, hold = 1e16, 24 * 4 / 6.05e9
    inputs, outputs = adler(1.55e9, 0.2e9, 6.05e9, rate, hold, 100)
    assert trim.chirp_slip(inputs, outputs, 6.05e9, rate, hold) is None


def test_chirp_slip_garbled_input_fails():
    inputs, outputs = adler(1.55e9, 0.2e9, 6.05e9, 1e17, 1e-8, 60)
    with pytest.raises(measure.MeasureError):
        trim.chirp_slip(inputs[:40], outputs, 6.05e9, 1e17, 1e-8)
    with pytest.raises(measure.MeasureError):
        trim.chirp_slip(inputs, outputs[:10], 6.05e9, 1e17, 1e-8)


# Anchored window search

def window_of(low, high, calls=None):
    def locked(code):
        if calls is not None:
            calls.append(code)
        return low <= code <= high
    return locked


@pytest.mark.parametrize("start, found", [(9, 9), (14, 14), (20, 20), (8, 9), (21, 20), (3, 9), (27, 20)])
def test_anchor_is_the_nearest_locked_code(start, found):
    assert trim.anchor(window_of(9, 20), start) == found


def test_anchor_tries_the_upper_neighbour_first():
    calls = []
    assert trim.anchor(window_of(13, 13, calls), 12) == 13
    assert calls == [12, 13]
    calls.clear()
    assert trim.anchor(window_of(11, 11, calls), 12) == 11
    assert calls == [12, 13, 11]


def test_anchor_skips_codes_outside_the_range():
    calls = []
    assert trim.anchor(window_of(4, 4, calls), 0) == 4
    assert calls == [0, 1, 2, 3, 4]
    calls.clear()
    assert trim.anchor(window_of(29, 29, calls), 31) == 29
    assert calls == [31, 30, 29]


def test_anchor_fails_when_no_code_locks():
    calls = []
    with pytest.raises(trim.TrimError):
        trim.anchor(lambda code: calls.append(code) or False, 12)
    assert sorted(calls) == list(range(32))
    with pytest.raises(trim.TrimError):
        trim.anchor(window_of(9, 20), 32)


@pytest.mark.parametrize("start", [9, 14, 20])
def test_window_from_any_anchor_in_the_window(start):
    calls = []
    assert trim.window_from(window_of(9, 20, calls), start) == (9, 20)
    # Each code once, and no code beyond the first failing one on either side
    assert sorted(set(calls)) == list(range(8, 22))


def test_window_from_stops_at_a_hole():
    # Codes 4 to 11 and 16 to 18 lock, with a hole between
    def locked(code):
        return 4 <= code <= 11 or 16 <= code <= 18

    assert trim.window_from(locked, 11) == (4, 11)
    assert trim.window_from(locked, 4) == (4, 11)
    assert trim.window_from(locked, 17) == (16, 18)


@pytest.mark.parametrize("low, high, start", [(0, 12, 5), (20, 31, 25), (0, 31, 16), (0, 0, 0), (31, 31, 31)])
def test_window_from_reaching_a_code_range_end_fails(low, high, start):
    with pytest.raises(trim.TrimError):
        trim.window_from(window_of(low, high), start)


def test_window_from_an_anchor_that_does_not_lock_fails():
    with pytest.raises(trim.TrimError):
        trim.window_from(window_of(9, 20), 21)


@pytest.mark.parametrize("guess", [(9, 20), (11, 17), (7, 22), (15, 15), (12, 25), (4, 10), (3, 12), (19, 28)])
def test_window_near_finds_the_window_from_any_guess(guess):
    assert trim.window_near(window_of(9, 20), *guess) == (9, 20)


def test_window_near_scans_from_each_guessed_end():
    calls = []
    assert trim.window_near(window_of(9, 20, calls), 10, 19) == (9, 20)
    assert calls == [10, 9, 8, 19, 20, 21]


def test_window_near_failures():
    with pytest.raises(trim.TrimError):
        trim.window_near(window_of(0, 12), 3, 10)
    with pytest.raises(trim.TrimError):
        trim.window_near(window_of(20, 31), 22, 28)
    with pytest.raises(trim.TrimError):
        trim.window_near(lambda code: False, 10, 14)
    with pytest.raises(trim.TrimError):
        trim.window_near(window_of(9, 20), 12, 40)
    with pytest.raises(trim.TrimError):
        trim.window_near(window_of(9, 20), 14, 12)
    # A guess wholly to one side finds no locked code from one of its ends
    for guess in ((3, 5), (24, 28)):
        with pytest.raises(trim.TrimError):
            trim.window_near(window_of(9, 20), *guess)


# Edge phase against the input

PERIOD_6G4 = 1 / 6.4e9


def pattern_trains(periods, offset=0.3, cycles=100, start=0):
    """Input edges at 6.4 GHz and output edges that repeat periods (in seconds) from its entry start."""
    repeated = np.resize(np.roll(np.asarray(periods, dtype=float), -start), cycles)
    outputs = offset * PERIOD_6G4 + np.concatenate([[0.0], np.cumsum(repeated)])
    inputs = np.arange(int(outputs[-1] / PERIOD_6G4) + trim.RATIO * 3) * PERIOD_6G4
    return inputs, outputs


FIVE_PERIODS = [642e-12, 493e-12, 729e-12, 557e-12, 704e-12]
THREE_PERIODS = [594e-12, 505e-12, 774e-12]


@pytest.mark.parametrize("start", range(5))
def test_five_period_pattern_counts_zero_and_wanders(start):
    inputs, outputs = pattern_trains(FIVE_PERIODS, start=start)
    assert abs(trim.input_count(inputs, outputs)) <= 1
    # Phases of 0, +0.11, -0.74, -0.07 and -0.51 input periods about a mean of -0.24
    assert trim.edge_wander(inputs, outputs) == pytest.approx(0.50, abs=0.01)
    assert trim.edge_wander(inputs, outputs) > trim.WANDER_LIMIT


@pytest.mark.parametrize("start", range(3))
def test_three_period_pattern_wanders(start):
    inputs, outputs = pattern_trains(THREE_PERIODS, start=start)
    assert trim.edge_wander(inputs, outputs) > trim.WANDER_LIMIT


@pytest.mark.parametrize("offset", [0.0, 0.3, 0.97])
def test_clean_train_holds_its_phase(offset):
    inputs, outputs = pattern_trains([trim.RATIO * PERIOD_6G4], offset)
    assert trim.input_count(inputs, outputs) == 0
    assert trim.edge_wander(inputs, outputs) == pytest.approx(0.0, abs=1e-9)


def test_slowly_moving_phase_passes_with_its_own_size():
    # The phase moves 0.2 input periods over the 64 counted cycles, so 0.1 either side of its mean
    periods = np.full(100, trim.RATIO * PERIOD_6G4)
    periods[trim.SETTLE_CYCLES:trim.SETTLE_CYCLES + trim.COUNT_CYCLES] += 0.2 * PERIOD_6G4 / trim.COUNT_CYCLES
    outputs = 0.4 * PERIOD_6G4 + np.concatenate([[0.0], np.cumsum(periods)])
    inputs = np.arange(int(outputs[-1] / PERIOD_6G4) + 12) * PERIOD_6G4
    assert trim.input_count(inputs, outputs) == 0
    assert trim.edge_wander(inputs, outputs) == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("size, wander", [(0.6, 0.3), (-0.6, 0.3), (0.3, 0.15)])
def test_phase_step_inside_the_window(size, wander):
    # A step of the phase by size input periods halfway through the counted edges
    periods = np.full(100, trim.RATIO * PERIOD_6G4)
    periods[trim.SETTLE_CYCLES + trim.COUNT_CYCLES // 2] += size * PERIOD_6G4
    outputs = 0.5 * PERIOD_6G4 + np.concatenate([[0.0], np.cumsum(periods)])
    inputs = np.arange(int(outputs[-1] / PERIOD_6G4) + 12) * PERIOD_6G4
    assert trim.edge_wander(inputs, outputs) == pytest.approx(wander, rel=0.05)


@pytest.mark.parametrize("inputs, outputs", [
    ([], np.arange(100) * 4 * PERIOD_6G4),
    (np.arange(400) * PERIOD_6G4, []),
    (np.arange(400) * PERIOD_6G4, np.arange(60) * 4 * PERIOD_6G4),
    (np.arange(100, 400) * PERIOD_6G4, np.arange(100) * 4 * PERIOD_6G4),
    (np.arange(200) * PERIOD_6G4, np.arange(100) * 4 * PERIOD_6G4),
    (np.repeat(np.arange(400), 2) * PERIOD_6G4, np.arange(90) * 4 * PERIOD_6G4),
])
def test_wander_of_missing_or_garbled_trains_fails(inputs, outputs):
    with pytest.raises(measure.MeasureError):
        trim.edge_wander(inputs, outputs)


def _divider_with_outputs(monkeypatch, tmp_path, outputs, **options):
    """A Divider whose every run gives these output edges against input edges at 6.4 GHz."""
    runs = watched_runs(monkeypatch, lambda time: waves_of(time, outputs, PERIOD_6G4), PERIOD_6G4 / 64)
    divider = trim.Divider("", CELLS, tmp_path, 6.4e9, converters="none", **options)
    divider.runs = runs
    return divider


def test_divider_rejects_a_pattern_that_counts_zero(monkeypatch, tmp_path):
    # Started where its 64 counted cycles hold 493 to 704 ps and the count comes out zero
    outputs = pattern_trains(FIVE_PERIODS, cycles=1000, start=1)[1]
    divider = _divider_with_outputs(monkeypatch, tmp_path, outputs, exact_counts=True)
    assert not divider.locked(16)
    assert divider.counts[16] == 0 and divider.wander[16] > trim.WANDER_LIMIT
    assert divider.pattern(16)
    assert 16 not in divider.power
    assert "not locked" in (tmp_path / "trim.log").read_text()


def test_pattern_ends_its_test_early_without_a_count(monkeypatch, tmp_path):
    # The five periods' phases spread over 0.85 input periods, more than twice WANDER_LIMIT, from the
    # second counted edge on, so the test ends at the first look that holds it
    outputs = pattern_trains(FIVE_PERIODS, cycles=1000, start=1)[1]
    divider = _divider_with_outputs(monkeypatch, tmp_path, outputs)
    assert not divider.locked(16)
    looks = divider.runs[0][1]
    assert looks[-2] < outputs[trim.SETTLE_CYCLES + 1] + PERIOD_6G4 and outputs[trim.SETTLE_CYCLES + 1] < looks[-1]
    assert 16 not in divider.counts and 16 not in divider.power
    assert "spread over 0.8" in (tmp_path / "trim.log").read_text()
    with pytest.raises(trim.TrimError, match="no count"):
        divider.pattern(16)


def test_divider_locks_on_a_clean_train(monkeypatch, tmp_path):
    outputs = pattern_trains([trim.RATIO * PERIOD_6G4], cycles=1000)[1]
    divider = _divider_with_outputs(monkeypatch, tmp_path, outputs)
    assert divider.locked(9)
    assert divider.wander[9] < 0.05
    assert abs(divider.power[9]) == pytest.approx(0.7e-4)
    with pytest.raises(trim.TrimError):
        divider.pattern(9)


def test_divider_calls_a_large_count_a_slip(monkeypatch, tmp_path):
    outputs = pattern_trains([1.05 * trim.RATIO * PERIOD_6G4], cycles=1000)[1]
    divider = _divider_with_outputs(monkeypatch, tmp_path, outputs, exact_counts=True)
    assert not divider.locked(13)
    assert divider.counts[13] > trim.PATTERN_COUNT
    assert not divider.pattern(13)


def test_slip_ends_its_test_once_the_edges_spread(monkeypatch, tmp_path):
    # 5 % slow: the counted phases move 0.2 input periods a cycle, past 0.5 at edge 23
    outputs = pattern_trains([1.05 * trim.RATIO * PERIOD_6G4], cycles=1000)[1]
    divider = _divider_with_outputs(monkeypatch, tmp_path, outputs)
    assert not divider.locked(13)
    assert 13 not in divider.counts
    looks = divider.runs[0][1]
    assert looks[-2] < outputs[trim.SETTLE_CYCLES + 3] < looks[-1]


def test_slow_phase_drift_is_judged_on_the_whole_window(monkeypatch, tmp_path):
    # 0.1 % slow: 0.26 input periods over the window, never 0.5 at a look, so the whole window is
    # counted and the count (+0) and the wander (0.13) decide
    outputs = pattern_trains([1.001 * trim.RATIO * PERIOD_6G4], cycles=1000)[1]
    divider = _divider_with_outputs(monkeypatch, tmp_path, outputs)
    assert divider.locked(13)
    assert divider.counts[13] == 0
    assert divider.wander[13] == pytest.approx(0.128, abs=0.005)
    assert divider.runs[0][1][-1] > outputs[trim.SETTLE_CYCLES + trim.COUNT_CYCLES]


def test_trim_logs_each_step(monkeypatch, tmp_path):
    divider_class = trim.Divider

    class Known(divider_class):
        def free_running(self, code):
            return 2.0e9 + 0.1e9 * code

        def locked(self, code):
            return 4 <= code <= 11

    monkeypatch.setattr(trim, "Divider", Known)
    # Target 1.65 * 1.6 GHz = 2.64 GHz, nearest code 6
    assert trim.trim("", "", tmp_path, 6.4e9) == 4 + ((7 * trim.PLACE_SIXTEENTHS + 8) >> 4)
    assert (tmp_path / "trim.log").read_text().splitlines()[-1] == \
        f"coarse 6, anchor 6, lock window 4 to 11, placed {trim.place(4, 11)}"


# Recorded ff codes

CASES = Path(__file__).parent / "cases" / "ff_trim_codes.toml"


def recorded_frequencies():
    return tomllib.loads(CASES.read_text())


def states(case):
    found = {}
    for state in ("locked", "behind", "pattern", "ahead"):
        for code in case.get(state, []):
            assert code not in found, f"code {code} recorded twice"
            found[code] = state
    return found


def recorded_lock(case, calls=None):
    """locked(code) from the record. An unrecorded code raises, so a search cannot lean on a guess."""
    known = states(case)

    def locked(code):
        if calls is not None:
            calls.append(code)
        return known[code] == "locked"
    return locked


@pytest.mark.parametrize("name", sorted(recorded_frequencies()))
def test_recorded_counts_agree_with_their_states(name):
    case = recorded_frequencies()[name]
    known = states(case)
    for table in ("recorded", "sweep"):
        for code, count in case.get(table, {}).items():
            state = known[int(code)]
            assert {"locked": count == 0, "behind": count > 0, "ahead": count < 0,
                    "pattern": abs(count) <= trim.PATTERN_COUNT}[state], (table, code, count)
    # The pattern counts within one, as a lock would, and its periods average about four input periods
    for code, periods in case.get("periods_ps", {}).items():
        assert known[int(code)] == "pattern"
        assert np.mean(periods) * 1e-12 * case["frequency_ghz"] * 1e9 == pytest.approx(trim.RATIO, abs=0.02)


@pytest.mark.parametrize("name", sorted(recorded_frequencies()))
def test_recorded_window_from_every_coarse_code(name):
    case = recorded_frequencies()[name]
    window = tuple(case["window"])
    for coarse in case["coarse"]:
        found = trim.anchor(recorded_lock(case), coarse)
        assert window[0] <= found <= window[1]
        assert trim.window_from(recorded_lock(case), found) == window


def test_recorded_window_from_any_start():
    # At 6.4 GHz every code is recorded, and every start finds the same window whichever sign the
    # codes around it count
    case = recorded_frequencies()["ghz_6_4"]
    known = states(case)
    assert sorted(known) == list(range(32))
    for coarse in range(32):
        low, high = trim.window_from(recorded_lock(case), trim.anchor(recorded_lock(case), coarse))
        assert (low, high) == tuple(case["window"])
        assert all(known[code] == "locked" for code in range(low, high + 1))


def test_recorded_ff_anchors_at_both_window_ends():
    case = recorded_frequencies()["ghz_6_4"]
    # Coarse 12 counts behind, 13 too, and the anchor is the window's top code
    calls = []
    assert trim.anchor(recorded_lock(case, calls), 12) == 11
    assert calls == [12, 13, 11]
    # Coarse 16 runs the pattern, and the search passes codes that count both ways before code 11
    calls = []
    assert trim.anchor(recorded_lock(case, calls), 16) == 11
    assert calls == [16, 17, 15, 18, 14, 19, 13, 20, 12, 21, 11]
    # From below, the anchor is the window's bottom code
    assert trim.anchor(recorded_lock(case), 2) == 4
    assert trim.window_from(recorded_lock(case), 4) == (4, 11)


def test_recorded_ff_anchor_at_6_05_ghz():
    # Codes 10 to 14 count behind, and the coarse code 10 anchors at the window's top code
    case = recorded_frequencies()["ghz_6_05"]
    calls = []
    assert trim.anchor(recorded_lock(case, calls), 10) == 9
    assert calls == [10, 11, 9]
    assert trim.window_from(recorded_lock(case), 9) == (4, 9)
    assert trim.place(4, 9) == 5


def test_recorded_ff_window_near_from_the_old_window():
    # The binary search's ff window at 6.05 GHz, 4 to 16, as a mismatch seed's guess at 6.4 GHz
    case = recorded_frequencies()["ghz_6_4"]
    assert trim.window_near(recorded_lock(case), 4, 16) == (4, 11)
    assert trim.window_near(recorded_lock(case), 6, 9) == (4, 11)


def test_recorded_ff_hole_never_joins_the_window():
    # Were code 16's pattern taken for lock, the window from code 11 still ends at 11, and from 16 it is
    # 16 alone, so no window spans codes 12 to 15
    case = dict(recorded_frequencies()["ghz_6_4"])
    case["locked"] = case["locked"] + case["pattern"]
    case["pattern"] = []
    assert trim.window_from(recorded_lock(case), 11) == (4, 11)
    assert trim.window_from(recorded_lock(case), 16) == (16, 16)


def test_window_near_following_the_lower_end():
    # The window sits three codes above the guess at both ends: the upper scan starts at 23
    calls = []
    assert trim.window_near(window_of(12, 23, calls), 9, 20, follow=True) == (12, 23)
    assert calls == [9, 10, 11, 12, 23, 24]
    # and three codes below it
    calls = []
    assert trim.window_near(window_of(6, 17, calls), 9, 20, follow=True) == (6, 17)
    assert calls == [9, 8, 7, 6, 5, 17, 18]
    # without follow the upper scan starts at its own guess
    calls = []
    assert trim.window_near(window_of(12, 23, calls), 9, 20) == (12, 23)
    assert calls[4:] == [20, 21, 22, 23, 24]


# Staged lock tests

def test_counted_spread_of_a_five_period_pattern():
    # Phases 0, +0.11, -0.74, -0.07, -0.51 input periods: 0.85 over the first five counted edges,
    # and no more over the rest
    inputs, outputs = pattern_trains(FIVE_PERIODS, start=1)
    assert trim.counted_spread(inputs, outputs) == pytest.approx(0.85, abs=0.01)
    assert trim.edge_wander(inputs, outputs) >= trim.counted_spread(inputs, outputs) / 2
    assert trim.counted_spread(inputs, outputs[:trim.SETTLE_CYCLES + 3]) < trim.counted_spread(inputs, outputs)
    # A clean train and too few counted edges spread over nothing
    clean_inputs, clean_outputs = pattern_trains([trim.RATIO * PERIOD_6G4])
    assert trim.counted_spread(clean_inputs, clean_outputs) == pytest.approx(0.0, abs=1e-9)
    assert trim.counted_spread(inputs, outputs[:trim.SETTLE_CYCLES + 1]) == 0.0


def test_counted_spread_bounds_the_wander_in_both_directions():
    # A phase step of +-0.6 input periods inside the window spreads over 0.6, wander 0.3
    for size in (0.6, -0.6):
        periods = np.full(100, trim.RATIO * PERIOD_6G4)
        periods[trim.SETTLE_CYCLES + 10] += size * PERIOD_6G4
        outputs = 0.5 * PERIOD_6G4 + np.concatenate([[0.0], np.cumsum(periods)])
        inputs = np.arange(int(outputs[-1] / PERIOD_6G4) + 12) * PERIOD_6G4
        partial = outputs[:trim.SETTLE_CYCLES + 13]
        assert trim.counted_spread(inputs, partial) == pytest.approx(0.6, rel=0.02)
        assert trim.edge_wander(inputs, outputs) >= trim.counted_spread(inputs, partial) / 2


def test_counted_spread_garbled_input_fails():
    inputs, outputs = pattern_trains([trim.RATIO * PERIOD_6G4])
    with pytest.raises(measure.MeasureError):
        trim.counted_spread(np.repeat(inputs, 2), outputs)


def test_window_complete_only_when_the_input_covers_edge_84():
    inputs, outputs = pattern_trains([trim.RATIO * PERIOD_6G4], cycles=100)
    last = outputs[trim.SETTLE_CYCLES + trim.COUNT_CYCLES]
    assert trim.window_complete(inputs, outputs)
    assert not trim.window_complete(inputs[inputs < last], outputs)
    assert not trim.window_complete(inputs, outputs[:trim.SETTLE_CYCLES + trim.COUNT_CYCLES])
    assert not trim.window_complete([], outputs) and not trim.window_complete(inputs, [])
    # Where it is complete, the count is the whole run's
    assert trim.input_count(inputs[inputs < last + PERIOD_6G4], outputs) == trim.input_count(inputs, outputs) == 0


def test_cut_interpolates_its_last_sample():
    waves = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v": np.array([0.0, 10.0, 20.0, 40.0])}
    cut = trim.cut(waves, 2.5)
    assert list(cut["time"]) == [0.0, 1.0, 2.0, 2.5] and list(cut["v"]) == [0.0, 10.0, 20.0, 30.0]
    exact = trim.cut(waves, 2.0)
    assert list(exact["time"]) == [0.0, 1.0, 2.0] and list(exact["v"]) == [0.0, 10.0, 20.0]
    for outside in (0.0, 3.5):
        with pytest.raises(measure.MeasureError):
            trim.cut(waves, outside)


def test_judge_cuts_at_the_deck_stop_of_four_digits():
    # The planned end of a lock test at 6.05 GHz is 59.504 ns, which a deck writes as 5.95e-08
    judge = trim.LockJudge(F_IN, PLANNED, early=False)
    outputs = np.concatenate([[0.3 * PERIOD], 0.3 * PERIOD + 25 * trim.RATIO * PERIOD + np.arange(10) * trim.RATIO * PERIOD])
    time = np.arange(0, 6.2e-8, PERIOD / 64)
    waves = waves_of(time, outputs, PERIOD)
    # far too few output cycles for the window, so the count is the deficit up to the cut
    assert judge.advance(waves, False)
    end = float(f"{PLANNED:.4g}")
    assert judge.waves["time"][-1] == end != PLANNED
    assert judge.difference == trim.input_count(trim.input_edges(trim.cut(waves, end)),
                                                trim.output_edges(trim.cut(waves, end)))
    assert judge.difference > trim.RATIO


# vb's ripple over the counted cycles

def _ripple_case(kick=0.013, output_period=trim.RATIO * PERIOD):
    """vb at 0.3 V with a kick of kick volts at every input edge, decaying in 20 ps, and output edges from 1 ns."""
    time = np.arange(0, 120 * output_period, PERIOD / 32)
    since = (time % PERIOD)
    vb = 0.3 + kick * np.exp(-since / 20e-12)
    outputs = 1e-9 + np.arange(100) * output_period
    return time, vb, outputs


def test_ripple_of_known_kicks():
    time, vb, outputs = _ripple_case()
    assert trim.bias_ripple(time, vb, outputs) == pytest.approx(0.013 * (1 - np.exp(-PERIOD / 20e-12)), rel=1e-3)
    # A kick downward reads the same size
    assert trim.bias_ripple(time, 0.6 - vb, outputs) == pytest.approx(trim.bias_ripple(time, vb, outputs))
    # Twice the kick reads twice the ripple
    assert trim.bias_ripple(*_ripple_case(0.026)) == pytest.approx(2 * trim.bias_ripple(time, vb, outputs))


def test_ripple_counts_only_the_counted_cycles():
    # A 50 mV step during the settle cycles, or after the window, is no ripple
    time, vb, outputs = _ripple_case(kick=0.0)
    start, stop = outputs[trim.SETTLE_CYCLES], outputs[trim.SETTLE_CYCLES + trim.COUNT_CYCLES]
    settling = vb + 0.05 * (time < start - PERIOD)
    assert trim.bias_ripple(time, settling, outputs) == pytest.approx(0.0, abs=1e-12)
    later = vb + 0.05 * (time > stop + PERIOD)
    assert trim.bias_ripple(time, later, outputs) == pytest.approx(0.0, abs=1e-12)
    inside = vb + 0.05 * ((time > start + PERIOD) & (time < start + 2 * PERIOD))
    assert trim.bias_ripple(time, inside, outputs) == pytest.approx(0.05)


def test_ripple_rejects_garbled_waves():
    time, vb, outputs = _ripple_case()
    with pytest.raises(measure.MeasureError):
        trim.bias_ripple(time, vb[:-1], outputs)
    with pytest.raises(measure.MeasureError):
        trim.bias_ripple(time, np.where(time > 5e-9, np.nan, vb), outputs)
    with pytest.raises(measure.MeasureError):
        trim.bias_ripple(time[::-1], vb, outputs)
    # Too few output edges for the window, and a window past the run's end
    with pytest.raises(measure.MeasureError):
        trim.bias_ripple(time, vb, outputs[:trim.SETTLE_CYCLES + trim.COUNT_CYCLES])
    with pytest.raises(measure.MeasureError):
        trim.bias_ripple(time, vb, outputs + time[-1])
    # Samples too sparse to show a kick
    sparse = np.linspace(time[0], time[-1], 40)
    with pytest.raises(measure.MeasureError):
        trim.bias_ripple(sparse, np.interp(sparse, time, vb), outputs)


def test_bypass_is_set_in_the_dac_alone():
    netlist = "\n".join([".subckt ilfd a b", "Cbypass vb vss {1p*cscale}", ".ends ilfd",
                          ".subckt trimdac t0 vb vdd vss", "Mreplica vb vb vss vss nmos_lvt l=20n nfin=16",
                          "Cbypass vb vss {500f*cscale} $ 500 fF: a reason", "Cw_vb vb vss {cwire}", ".ends trimdac"])
    lines = trim.with_bypass(netlist, 20e-12).splitlines()
    assert lines[1] == "Cbypass vb vss {1p*cscale}"
    assert lines[5] == "Cbypass vb vss {2e-11*cscale}"
    assert lines[6] == "Cw_vb vb vss {cwire}"


def test_bypass_without_its_line_fails():
    with pytest.raises(trim.TrimError):
        trim.with_bypass(".subckt trimdac vb vss\nCw_vb vb vss {cwire}\n.ends trimdac\n", 20e-12)
    with pytest.raises(trim.TrimError):
        trim.with_bypass(".subckt ilfd vb vss\nCbypass vb vss {500f*cscale}\n.ends ilfd\n", 20e-12)
    with pytest.raises(trim.TrimError):
        trim.with_bypass(".subckt trimdac vb vss\nCbypass vb vss {500f*cscale}\n.ends trimdac\n", 0.0)
