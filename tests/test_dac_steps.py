import numpy as np
import pytest

from elvquad import spice, measure
from sizing import dac_steps

CODES = dac_steps.CODES


def free_log(vb, tail, supply, skip=None):
    lines = ["Circuit: elvquad trim DAC on its replica at every code"]
    for code in range(CODES):
        if code == skip:
            continue
        lines += [f"v(vb{code}) = {vb[code]:.6e}", f"i(vprobe{code}) = {tail[code]:.6e}",
                  f"i(vdac{code}) = {supply[code]:.6e}"]
    return "\n".join(lines) + "\n"


def nominal():
    codes = np.arange(CODES)
    return 0.3 + 0.005 * codes, 16e-6 * (2 + codes), -4e-6 * (2 + codes) - 10e-6


def test_free_figures_known_answer():
    vb, tail, supply = nominal()
    figures = dac_steps.free_figures(free_log(vb, tail, supply))
    assert figures["vb_v"][31] == pytest.approx(0.455)
    assert figures["tail_ua"][10] == pytest.approx(192.0)
    # the supply source's current flows out of it, so the DAC's own current is its negative
    assert figures["dac_ua"][0] == pytest.approx(18.0)


def test_free_figures_missing_code_fails():
    with pytest.raises(measure.MeasureError):
        dac_steps.free_figures(free_log(*nominal(), skip=17))


def test_free_figures_garbled_value_fails():
    text = free_log(*nominal()).replace("i(vprobe5) = ", "i(vprobe5) = nan ")
    with pytest.raises(measure.MeasureError):
        dac_steps.free_figures(text)


def test_free_figures_reversed_supply_fails():
    vb, tail, supply = nominal()
    with pytest.raises(measure.MeasureError):
        dac_steps.free_figures(free_log(vb, tail, -supply))


def test_deviation_picks_the_larger_either_way():
    reference = np.full(CODES, 100.0)
    values = reference.copy()
    values[5], values[20] = 103.0, 96.0
    assert dac_steps.deviation(values, reference) == pytest.approx((-0.04, 20))
    values[5], values[20] = 96.0, 103.0
    assert dac_steps.deviation(values, reference) == pytest.approx((-0.04, 5))
    values[5], values[20] = 104.0, 97.0
    assert dac_steps.deviation(values, reference) == pytest.approx((0.04, 5))


def test_deviation_of_a_halved_value():
    reference = 16.0 * (2 + np.arange(CODES))
    values = reference.copy()
    values[9] /= 2
    assert dac_steps.deviation(values, reference) == pytest.approx((-0.5, 9))


def test_deviation_of_wrong_or_garbled_input_fails():
    reference = np.full(CODES, 100.0)
    with pytest.raises(measure.MeasureError):
        dac_steps.deviation(reference[:-1], reference)
    garbled = reference.copy()
    garbled[3] = np.nan
    with pytest.raises(measure.MeasureError):
        dac_steps.deviation(garbled, reference)
    with pytest.raises(measure.MeasureError):
        dac_steps.deviation(reference, np.zeros(CODES))


def test_worst_step_either_order():
    first = {"seed": 4, "step": (0.8, 15)}
    second = {"seed": 9, "step": (-0.3, 23)}
    assert dac_steps.worst_step([first, second], "step")["seed"] == 9
    assert dac_steps.worst_step([second, first], "step")["seed"] == 9


def test_worst_step_without_figures_fails():
    with pytest.raises(measure.MeasureError):
        dac_steps.worst_step([], "step")
    with pytest.raises(measure.MeasureError):
        dac_steps.worst_step([{"seed": 2, "step": (np.nan, 7)}, {"seed": 3, "step": (1.0, 7)}], "step")
    with pytest.raises(measure.MeasureError):
        dac_steps.worst_step([{"seed": 2}], "step")


def reference_text(skip=None, garble=None):
    lines = ["# generated for a test", "corner,code,vb_v,tail_ua,dac_ua"]
    for code in range(CODES):
        if code == skip:
            continue
        tail = "x" if code == garble else f"{16 * (2 + code)}"
        lines.append(f"tt,{code},{0.3 + 0.005 * code},{tail},{12 + code}")
    return "\n".join(lines) + "\n"


def test_reference_known_answer(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(reference_text())
    table = dac_steps.read_reference(path)
    assert list(table) == ["tt"]
    assert table["tt"]["tail_ua"][10] == pytest.approx(192.0)
    assert table["tt"]["vb_v"][31] == pytest.approx(0.455)


def test_reference_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "reference.csv"
    for text in (reference_text(skip=12), reference_text(garble=3)):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            dac_steps.read_reference(path)


def test_reference_table_covers_every_corner():
    table = dac_steps.read_reference()
    assert sorted(table) == sorted(dac_steps.CORNERS)
    for figures in table.values():
        assert np.all(np.diff(figures["tail_ua"]) > 0)


def test_free_deck_sets_each_code_bits_and_probe():
    text = dac_steps.free_deck("* header", "* cells", 0.7)
    assert text.count(" trimdac\n") == CODES
    # code 21 is 10101 in binary
    levels = {bit: line.split()[-1] for bit in range(5) for line in text.splitlines()
              if line.startswith(f"vt21_{bit} ")}
    assert levels == {0: "{vdd}", 1: "0", 2: "{vdd}", 3: "0", 4: "{vdd}"}
    assert "Nprobe21 probe21 vb21 0 0 nmos_lvt l=20n nfin=64" in text
    assert "eprobe21 probe_supply21 0 vb21 0 1" in text


def test_agreeing_picks_the_matched_solution():
    assert dac_steps.agreeing([np.array([1.0, 2.0]), np.array([1.0, 2.1])], 0.2) == 0
    assert dac_steps.agreeing([np.array([1.0, 2.0]), np.array([1.0, 2.5]), np.array([1.0, 2.05])], 0.2) == 0
    assert dac_steps.agreeing([np.array([1.0, 2.5]), np.array([1.0, 2.0]), np.array([1.0, 2.05])], 0.2) == 1
    assert dac_steps.agreeing([np.array([1.0]), np.array([2.0]), np.array([3.0])], 0.2) is None


def fake_runs(monkeypatch, logs):
    decks = []

    def run(deck, folder, name, outputs=()):
        decks.append(deck)
        return logs[len(decks) - 1]
    monkeypatch.setattr(dac_steps.spice, "run", run)
    return decks


def read_value(log):
    return np.array([float(log)])


def test_solve_takes_two_agreeing_solutions(monkeypatch, tmp_path):
    deck = "title\n.control\nop\n.endc\n"
    decks = fake_runs(monkeypatch, ["1.0", "1.0"])
    assert dac_steps.solve(deck, tmp_path, "free", read_value, np.asarray, 0.1) == pytest.approx([1.0])
    assert len(decks) == 2 and ".option noopiter\n.control" in decks[1] and ".option" not in decks[0]

    # a stuck first solution is outvoted by the other two
    decks = fake_runs(monkeypatch, ["1.3", "1.0", "1.0"])
    assert dac_steps.solve(deck, tmp_path, "free", read_value, np.asarray, 0.1) == pytest.approx([1.0])
    assert len(decks) == 3 and ".option klu\n.control" in decks[2]


def test_solve_without_two_agreeing_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["1.0", "1.5", "2.0"])
    with pytest.raises(spice.SimulationError):
        dac_steps.solve("title\n.control\nop\n.endc\n", tmp_path, "free", read_value, np.asarray, 0.1)
