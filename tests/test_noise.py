import re

import numpy as np
import pytest

from benches import noise
from elvquad import fits, jitter, kit, spice
from elvquad.measure import MeasureError
from model import run_loop


@pytest.fixture
def netlist():
    return kit.cell_netlist(["vco"])


def test_ring_devices_are_the_six_inverter_transistors(netlist):
    devices = noise.ring_devices(netlist)
    assert sorted(name for name, *_ in devices) == sorted(
        f"NM{kind}_{node}" for kind in "np" for node in ("out", "ring1", "ring2"))
    drains = {name: drain for name, drain, *_ in devices}
    assert drains["NMn_ring1"] == "ring1"
    by_name = {name: (gate, source) for name, _, gate, source, *_ in devices}
    assert by_name["NMp_out"] == ("ring2", "vreg")
    assert by_name["NMn_ring2"] == ("ring1", "vss")


def test_ring_devices_fail_when_one_is_missing(netlist):
    cut = "\n".join(line for line in netlist.splitlines() if not line.startswith("NMp_ring1"))
    with pytest.raises(spice.SimulationError):
        noise.ring_devices(cut)
    with pytest.raises(spice.SimulationError):
        noise.ring_devices(kit.cell_netlist(["reg"]))


def test_ring_ports_reach_every_kicked_node(netlist):
    noise.check_ring_ports(netlist)
    closed = netlist.replace(".subckt vco vreg b0 b1 b2 out ring1 ring2 vss", ".subckt vco vreg b0 b1 b2 out vss")
    with pytest.raises(spice.SimulationError):
        noise.check_ring_ports(closed)


def test_kick_schedule_spreads_each_node_over_the_cycle():
    period = 1 / 5.6e9
    times, nodes = noise.kick_schedule(period, 48)
    assert len(times) == 48 and nodes[:4] == ["out", "ring1", "ring2", "out"]
    assert np.all(np.diff(times) > (noise.KICK_SPACING - 1) * period)
    cycles = (times - noise.SETTLE_NS * 1e-9) / period
    for node in noise.RING_NODES:
        phases = np.sort(cycles[[target == node for target in nodes]] % 1)
        assert len(phases) == 16
        assert np.max(np.diff(phases)) < 1.5 / 16


def test_kick_source_carries_the_charge():
    line = noise.kick_source("ring1", [1e-9, 2e-9], charge=1e-15, width=4e-12)
    assert line.startswith("ikick_ring1 0 ring1 pwl(")
    values = np.array([float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()])
    times, currents = values[0::2], values[1::2]
    assert np.trapezoid(currents, times) == pytest.approx(2e-15)
    assert currents.max() == pytest.approx(0.5e-3)


def test_noise_commands_read_each_analysis_from_its_own_plot():
    lines = noise.noise_commands([("a", "vin", "a.dat"), ("b", "vin", "b.dat")])
    assert lines[1] == "setplot noise1" and lines[4] == "setplot noise3"
    assert lines[3].startswith("noise v(b) vin ")


def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("1e5 2e-9\n1e6 1e-9\n")
    f, density = noise.read_spectrum(path)
    assert np.allclose(f, [1e5, 1e6])
    assert np.allclose(density, [4e-18, 1e-18])


def test_read_spectrum_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise.read_spectrum(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1e5 2e-9\n1e6 oops\n")
    with pytest.raises(spice.SimulationError):
        noise.read_spectrum(garbled)


def test_switched_pump_is_the_difference_of_the_two_states():
    f = np.logspace(5, 9, 41)
    idle, on = (f, np.full(f.shape, 1e-26)), (f, 1e-24 + 1e-18 / f)
    found_f, difference = noise.pump_switched(idle, on)
    assert found_f[-1] == pytest.approx(1e8) and len(found_f) == 31
    assert np.allclose(difference, 1e-24 + 1e-18 / found_f - 1e-26)
    with pytest.raises(MeasureError):
        noise.pump_switched(on, idle)
    with pytest.raises(MeasureError):
        noise.pump_switched((f[:-1], idle[1][:-1]), on)


def test_budget_puts_each_source_through_its_own_path():
    loop = jitter.loop_from_parameters(run_loop.load_parameters(), 25e9, noise.REF_HZ)
    f = np.logspace(5, 9, 41)
    flat = (f, np.full(f.shape, 49e-18))
    idle, on = (f, np.full(f.shape, 1e-30)), (f, np.full(f.shape, 1e-24))
    grid = jitter.offsets()
    spectra = noise.budget(loop, 5.6e9, 0.0, 0.0, flat, idle, on, 0.1, flat, grid)
    assert jitter.rms(grid, spectra["regulator"]) * 1e12 == pytest.approx(2.7, abs=0.1)
    assert jitter.rms(grid, spectra["filter"]) < jitter.rms(grid, spectra["regulator"])
    expected = (0.1 * (1e-24 - 1e-30) + 1e-30) / (loop.icp * loop.fref) ** 2
    assert spectra["pump"][0] == pytest.approx(expected * abs(loop.closed(grid[0])) ** 2, rel=1e-6)
    assert np.all(spectra["ring"] == 0)


def fitted_lock(frequency=5.5e9, kvco=40e9):
    return {"fit": {"lock": {"ref_350": {"band": 3, "frequency_hz": frequency, "kvco_vctrl_hz_per_v": kvco,
                                         "ring_conductance_s": 4e-3}}}}


def test_operating_point_on_the_fitted_line():
    band, vctrl, kvco, conductance = noise.operating_point(fitted_lock(), 0.7, 5.6e9)
    assert (band, kvco, conductance) == (3, 40e9, 4e-3)
    assert vctrl == pytest.approx(0.35 + 0.1e9 / 40e9)
    _, below, _, _ = noise.operating_point(fitted_lock(frequency=5.7e9), 0.7, 5.6e9)
    assert below == pytest.approx(0.35 - 0.1e9 / 40e9)


def test_operating_point_takes_the_fits_lock_voltage():
    parameters = fitted_lock(frequency=6.14e9)
    parameters["fit"]["lock"]["ref_350"]["lock_vctrl_v"] = 0.3363
    assert noise.operating_point(parameters, 0.7, 5.6e9)[1] == pytest.approx(0.3363)
    for bad in (None, "0.3363", 0.9, float("nan")):
        parameters["fit"]["lock"]["ref_350"]["lock_vctrl_v"] = bad
        if bad is None:
            assert noise.operating_point(parameters, 0.7, 5.6e9)[1] == pytest.approx(0.35 - 0.54e9 / 40e9)
        else:
            with pytest.raises(fits.FitError):
                noise.operating_point(parameters, 0.7, 5.6e9)


def test_operating_point_fails_without_a_fit():
    with pytest.raises(fits.FitError):
        noise.operating_point({"fit": {"lock": {"ref_400": {}}}}, 0.7, 5.6e9)
    with pytest.raises(fits.FitError):
        noise.operating_point(fitted_lock(kvco=-40e9), 0.7, 5.6e9)
