import pytest

from benches import startup
from elvquad import fits, kit
from model import plant, run_loop

HEADER = "* ss\n.param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n.param cwire=1.5e-16\n"


def test_preset_resistance_is_read_from_the_netlist():
    # 2.32k, 13.95k and 2k in parallel, at the corner's rscale
    expected = 1.15e3 / (1 / 2.32 + 1 / 13.95 + 1 / 2)
    assert fits.loop_filter(kit.cell_netlist(["lpf"]), HEADER)["preset_r_ohm"] == pytest.approx(expected)
    assert 0.99e3 < expected / 1.15 < 1.0e3


def test_a_missing_or_garbled_preset_resistor_fails():
    netlist = kit.cell_netlist(["lpf"])
    for broken in (netlist.replace("\nRmid ", "\n* Rmid "), netlist.replace("{2k*rscale}", "{2k*rscal}"),
                   netlist.replace("{2.32k*rscale}", "{0*rscale}")):
        with pytest.raises(fits.FitError):
            fits.loop_filter(broken, HEADER)


def test_the_plant_presets_through_the_filters_resistance():
    parameters = run_loop.load_parameters()
    parameters["filter"]["preset_r_ohm"] = 1150.0
    found = startup.plant_from(parameters, 400e6)
    assert found.preset_r == 1150.0
    text = plant.deck(found, "elvquad.osdi", "ctrl.vvp", 1e-6)
    assert "(1-v(presethalf)/1.4))/1150\n" in text
    assert "/1000\n" in plant.deck(plant.Plant(), "elvquad.osdi", "ctrl.vvp", 1e-6)
    del parameters["filter"]["preset_r_ohm"]
    with pytest.raises(startup.BenchError):
        startup.plant_from(parameters, 400e6)
