import copy
import math

import numpy as np
import pytest

from benches import model
from elvquad import band, fits, kit, linear, measure
from model import run_loop

HEADER = "* ss\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n.param cwire=1.5e-16\n"


def lpf_netlist():
    return kit.cell_netlist(["lpf"])


def test_numbers_and_element_values():
    assert fits.number("200p") == pytest.approx(200e-12)
    assert fits.number("1k") == pytest.approx(1e3)
    assert fits.number("2.5meg") == pytest.approx(2.5e6)
    assert fits.number("1.5e-16") == pytest.approx(1.5e-16)
    assert fits.number("10u") == pytest.approx(10e-6)
    parameters = fits.header_parameters(HEADER)
    assert fits.element_value("{200p*cscale}", parameters) == pytest.approx(230e-12)
    assert fits.element_value("{1k*rscale}", parameters) == pytest.approx(1150.0)
    for garbled in ("{200p*cscal}", "two", "{}", "{200q*cscale}"):
        with pytest.raises(fits.FitError):
            fits.element_value(garbled, parameters)


def test_filter_is_read_from_the_netlist():
    values = fits.loop_filter(lpf_netlist(), HEADER)
    assert values["r_ohm"] == pytest.approx(1150.0)
    assert values["cz_f"] == pytest.approx(230e-12)
    assert values["cp_f"] == pytest.approx(5.75e-12)


def test_a_mistyped_cz_moves_the_fit():
    netlist = lpf_netlist().replace("{200p*cscale}", "{20p*cscale}")
    assert fits.loop_filter(netlist, HEADER)["cz_f"] == pytest.approx(23e-12)


def test_missing_or_garbled_filter_fails():
    netlist = lpf_netlist()
    with pytest.raises(fits.FitError):
        fits.loop_filter(netlist.replace(".subckt lpf", ".subckt lpf2"), HEADER)
    with pytest.raises(fits.FitError):
        fits.loop_filter(netlist.replace("\nCz ", "\n* Cz "), HEADER)
    with pytest.raises(fits.FitError):
        fits.loop_filter(netlist.replace("{5p*cscale}", "{5p*cscal}"), HEADER)
    with pytest.raises(fits.FitError):
        fits.loop_filter(netlist, HEADER.replace(".param cscale=1.15\n", ""))


def test_band_search_finds_the_nearest_band():
    # slower with code: 5.6 GHz lies between bands 5 (5.7) and 6 (5.4), nearer band 5
    bands = [7.4e9, 7.1e9, 6.8e9, 6.5e9, 6.2e9, 5.7e9, 5.4e9, 5.0e9]
    calls = []

    def frequency_of(band):
        calls.append(band)
        return bands[band]

    assert fits.search_band(5.6e9, frequency_of) == 5
    assert fits.search_band(6.4e9, frequency_of) == 3
    assert len(calls) <= 8


def test_band_search_follows_the_end_band_rule(monkeypatch):
    bands = [7.4e9, 7.1e9, 6.8e9, 6.5e9, 6.2e9, 5.9e9, 5.85e9, 5.8e9]
    # 5.1 GHz: band 7 counts 146 of 128, beyond its reach of 13; 5.4 GHz: 137, within it
    with pytest.raises(band.CalibrationFailure):
        fits.search_band(5.1e9, bands.__getitem__)
    assert fits.search_band(5.4e9, bands.__getitem__) == 7
    monkeypatch.setattr(fits.ring_runs, "FASTER_WITH_CODE", True)
    with pytest.raises(fits.FitError):
        fits.search_band(5.4e9, bands.__getitem__)


def points(gain=0.98, offset=0.004, kvco=40e9, f0=6.3e9, centre=0.35, step=0.025):
    """Three ring points of a known line: vreg = offset + gain vctrl, f = f0 + kvco (vreg - centre)."""
    rows = []
    for vctrl in (centre + step, centre - step, centre):
        vreg = offset + gain * vctrl
        rows.append((vctrl, f0 + kvco * (vreg - centre), vreg, 1e-3 + 5e-3 * (vreg - centre)))
    return rows


def test_band_line_and_model_ring_meet_the_measured_line():
    line = fits.band_line(points())
    assert line["kvco_hz_per_v"] == pytest.approx(40e9)
    assert line["gain"] == pytest.approx(0.98)
    assert line["conductance_s"] == pytest.approx(5e-3)
    other = fits.band_line(points(gain=0.96, kvco=30e9, f0=5.5e9))
    freq, kvco, gain = fits.model_ring({2: line, 6: other}, 0.35)
    assert gain == pytest.approx(0.97)
    assert math.isnan(freq[0]) and math.isnan(kvco[7])
    # the model's vreg is gain times vctrl; it must give each band's frequency and slope on vctrl
    for band, (slope, f0, own_gain) in {2: (40e9, 6.3e9, 0.98), 6: (30e9, 5.5e9, 0.96)}.items():
        for vctrl in (0.33, 0.35, 0.37):
            measured = f0 + slope * (0.004 + own_gain * vctrl - 0.35)
            assert freq[band] + kvco[band] * (gain * vctrl - 0.35) == pytest.approx(measured, abs=1e-3 * 1e9 * 0.03)


def test_band_line_fails_on_a_bad_band():
    rows = points()
    with pytest.raises(fits.FitError):
        fits.band_line(rows[:2])
    flat = [(vctrl, 6e9, vreg, current) for vctrl, _, vreg, current in rows]
    with pytest.raises(fits.FitError):
        fits.band_line(flat)
    rows[0] = (rows[0][0], float("nan"), rows[0][2], rows[0][3])
    with pytest.raises(fits.FitError):
        fits.band_line(rows)


def test_single_pole_known_answer():
    frequency = np.geomspace(1e5, 1e10, 401)
    gain = 0.97 / np.abs(1 + 1j * frequency / 250e6)
    low, pole = fits.single_pole(frequency, gain)
    assert low == pytest.approx(0.97, rel=1e-3)
    assert pole == pytest.approx(250e6, rel=0.01)
    with pytest.raises(fits.FitError):
        fits.single_pole(frequency[:100], gain[:100])
    with pytest.raises(fits.FitError):
        fits.single_pole(frequency, np.where(frequency > 1e9, np.nan, gain))


def meters(source, sink, leak, levels):
    return {"up": -np.asarray(source), "dn": np.asarray(sink), "idle": -np.asarray(leak) * np.ones(len(levels))}


def test_pump_values_known_answer():
    levels = np.linspace(0.15, 0.55, 9)
    source = np.full(9, 21e-6)
    sink = np.full(9, 19e-6)
    sink[0] = 15e-6
    result = fits.pump_values(levels, meters(source, sink, 2e-9, levels), 0.7)
    assert result["current_a"] == pytest.approx(20e-6)
    assert result["mismatch"] == pytest.approx(21 / 19 - 1)
    assert result["leakage_a"] == pytest.approx(2e-9)
    assert result["window_mismatch"] == pytest.approx(6 / 18)
    swapped = fits.pump_values(levels, meters(sink, source, -2e-9, levels), 0.7)
    assert swapped["mismatch"] == pytest.approx(19 / 21 - 1)
    assert swapped["leakage_a"] == pytest.approx(-2e-9)


def test_pump_values_fail_on_bad_currents():
    levels = np.linspace(0.15, 0.55, 9)
    good = meters(np.full(9, 20e-6), np.full(9, 20e-6), 0.0, levels)
    reversed_up = dict(good, up=-good["up"])
    with pytest.raises(fits.FitError):
        fits.pump_values(levels, reversed_up, 0.7)
    with pytest.raises(fits.FitError):
        fits.pump_values(levels[:8], good, 0.7)
    with pytest.raises(fits.FitError):
        fits.pump_values(levels + 0.01, good, 0.7)
    garbled = dict(good, idle=np.full(9, np.nan))
    with pytest.raises(fits.FitError):
        fits.pump_values(levels, garbled, 0.7)


def test_pulse_width():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.where((time > 0.3e-9) & (time < 0.335e-9), 0.7, 0.0)
    assert fits.pulse_width(time, signal, 0.35, 0.2e-9) == pytest.approx(35e-12, abs=2e-12)
    with pytest.raises(fits.FitError):
        fits.pulse_width(time, np.zeros_like(time), 0.35, 0.0)
    with pytest.raises(fits.FitError):
        fits.pulse_width(time, np.where(time > 0.3e-9, 0.7, 0.0), 0.35, 0.0)


def fitted(tmp_path=None):
    """First-cut parameters with two fitted bands and their lock table, as fits.model writes them."""
    parameters = run_loop.load_parameters()
    parameters["ring"]["freq_hz"] = [math.nan] * 8
    parameters["ring"]["kvco_hz_per_v"] = [math.nan] * 8
    parameters["ring"]["freq_hz"][2], parameters["ring"]["kvco_hz_per_v"][2] = 6.5e9, 25e9
    parameters["ring"]["freq_hz"][5], parameters["ring"]["kvco_hz_per_v"][5] = 5.75e9, 25e9
    parameters["fit"] = {"first_cut": ["divider"], "lock": {
        "ref_350": {"fref_hz": 350e6, "band": 5, "frequency_hz": 5.75e9, "kvco_vctrl_hz_per_v": 25e9},
        "ref_400": {"fref_hz": 400e6, "band": 2, "frequency_hz": 6.5e9, "kvco_vctrl_hz_per_v": 25e9}}}
    return parameters


def test_written_file_reads_back_through_the_model_loader(tmp_path):
    path = tmp_path / "fitted.toml"
    written = fits.write(fitted(), path, "test")
    again = run_loop.load_parameters(path)
    assert again["pump"] == written["pump"]
    assert again["fit"]["lock"]["ref_400"]["band"] == 2
    assert math.isnan(again["ring"]["freq_hz"][0])
    assert again["ring"]["freq_hz"][2] == 6.5e9
    # the behavioural loop picks a fitted band, never a nan one
    assert run_loop.nearest_band(again, 400e6) == 2
    assert run_loop.nearest_band(again, 350e6) == 5


def test_missing_or_garbled_parameters_fail(tmp_path):
    for group, name, value in (("pump", "current_a", None), ("filter", "cz_f", "200p"), ("filter", "r_ohm", math.nan),
                               ("regulator", "pole_hz", -1.0), ("detector", "reset_delay_s", 0.0)):
        parameters = fitted()
        if value is None:
            del parameters[group][name]
        else:
            parameters[group][name] = value
        with pytest.raises(fits.FitError):
            fits.write(parameters, tmp_path / "bad.toml", "test")
    short = fitted()
    short["ring"]["kvco_hz_per_v"] = short["ring"]["kvco_hz_per_v"][:7]
    with pytest.raises(fits.FitError):
        fits.check(short)
    (tmp_path / "garbled.toml").write_text("[pump\ncurrent_a = 1\n")
    with pytest.raises(fits.FitError):
        fits.load(tmp_path / "garbled.toml")
    with pytest.raises(fits.FitError):
        fits.load(tmp_path / "absent.toml")


def test_lock_voltage_with_a_regulator_gain():
    parameters = fitted()
    parameters["regulator"]["gain"] = 0.95
    vctrl = run_loop.lock_voltage(parameters, 2, 400e6)
    ring = parameters["ring"]
    assert ring["freq_hz"][2] + ring["kvco_hz_per_v"][2] * (0.95 * vctrl - 0.35) == pytest.approx(6.4e9)


def test_model_bench_figures_from_a_fitted_file(tmp_path):
    parameters = fits.write(fitted(), tmp_path / "fitted.toml", "test")
    bandwidth, peaking, gain = model.loop_figures(parameters, 400e6)
    expected = linear.bandwidth_and_peaking(25e9, 28e-6, 1e3, 200e-12, 5e-12, 16, 400e6, 300e6)
    assert gain == pytest.approx(25e9)
    assert (bandwidth, peaking) == pytest.approx(expected)
    # a lower gain at the lock voltage moves the figures the expected way
    parameters["fit"]["lock"]["ref_400"]["kvco_vctrl_hz_per_v"] = 12.5e9
    assert model.loop_figures(parameters, 400e6)[0] < 0.7 * bandwidth


def test_model_bench_fails_without_its_fit():
    parameters = fitted()
    del parameters["fit"]["lock"]["ref_350"]
    with pytest.raises(fits.FitError):
        model.loop_figures(parameters, 350e6)
    parameters = fitted()
    parameters["fit"]["lock"]["ref_400"]["band"] = 0
    with pytest.raises(fits.FitError):
        model.loop_figures(parameters, 400e6)


def test_worst_bandwidth_and_peaking_in_both_orders():
    assert model.worst_bandwidth([8.0, 12.0], 6, 18) == 8.0
    assert model.worst_bandwidth([12.0, 8.0], 6, 18) == 8.0
    assert model.worst_bandwidth([15.0, 9.0], 6, 18) == 15.0
    assert model.worst_bandwidth([9.0, 15.0], 6, 18) == 15.0
    assert model.worst_bandwidth([5.0, 19.0], 6, 18) == 5.0
    assert model.worst_peaking([0.4, 1.2]) == 1.2
    assert model.worst_peaking([1.2, 0.4]) == 1.2
    for bad in ([], [8.0, math.nan], [0.0]):
        with pytest.raises(Exception):
            model.worst_bandwidth(bad, 6, 18)
    with pytest.raises(Exception):
        model.worst_peaking([0.5, math.nan])


def test_bandwidth_limits_come_from_the_locked_file():
    assert model.bandwidth_limits() == (6.0, 18.0)
    assert model.bandwidth_row("ss", 0.0) == "bandwidth_ss_cold"
    assert model.bandwidth_row("ff", 105.0) == "bandwidth_ff_hot"
    for corner, temperature in (("tt", 25.0), ("ss", 105.0), ("ff", 0.0), ("ss", 50.0)):
        assert model.bandwidth_row(corner, temperature) == "bandwidth"


THREE_ROWS = """
[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 6
max = 18

[[spec]]
name = "bandwidth_ss_cold"
figure = "model.bw_mhz"
min = 5
max = 17
corners = ["ss"]
at = { temp = 0 }

[[spec]]
name = "bandwidth_ff_hot"
figure = "model.bw_mhz"
min = 7
max = 19
corners = ["ff"]
at = { temp = 105 }

[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 2
"""


def test_bandwidth_row_is_picked_by_name_among_three(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(THREE_ROWS)
    assert model.bandwidth_limits("bandwidth", path) == (6.0, 18.0)
    assert model.bandwidth_limits(model.bandwidth_row("ss", 0.0, path), path) == (5.0, 17.0)
    assert model.bandwidth_limits(model.bandwidth_row("ff", 105.0, path), path) == (7.0, 19.0)
    assert model.bandwidth_row("ff", 0.0, path) == "bandwidth"
    for name in ("peaking", "bandwidth_tt_cold"):
        with pytest.raises(measure.MeasureError):
            model.bandwidth_limits(name, path)
    path.write_text("[[spec]\nname = ")
    with pytest.raises(Exception):
        model.bandwidth_limits("bandwidth", path)


class FakeDivider:
    def __init__(self, header, netlist, folder, f_in):
        self.f_in = f_in

    def window(self):
        return 6, 13

    def locked(self, code):
        return 6 <= code <= 13

    def free_running(self, code):
        return 2.4e9 + 0.05e9 * code


def fake_edges(low, high):
    class FakeEdges:
        def __init__(self, header, netlist, folder, code, resolution, finish_step):
            self.code = code

        def edge(self, upward):
            return high if upward else low

    return FakeEdges


def test_divider_fit_from_the_trim_and_edges(monkeypatch):
    monkeypatch.setattr(fits.trim, "Divider", FakeDivider)
    monkeypatch.setattr(fits.lock_edges, "Edges", fake_edges(4.6e9, 7.2e9))
    found = fits.divider("", "", None)
    # placed at the window's low end plus 4/16 of its width
    assert found["trim_code"] == fits.trim.place(6, 13)
    assert found["free_hz"] == pytest.approx(5.9e9 / 4)
    assert found["half_range_hz"] == pytest.approx(1.3e9)
    assert found["parked_hz"] == pytest.approx(2.4e9 + 0.05e9 * found["trim_code"])
    # edges swapped or not holding the trim frequency fail
    monkeypatch.setattr(fits.lock_edges, "Edges", fake_edges(7.2e9, 4.6e9))
    with pytest.raises(fits.FitError):
        fits.divider("", "", None)
    monkeypatch.setattr(fits.lock_edges, "Edges", fake_edges(6.1e9, 7.2e9))
    with pytest.raises(fits.FitError):
        fits.divider("", "", None)
