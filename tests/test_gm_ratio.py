import pytest

from elvquad import measure
from sizing import gm_ratio


def log(pair_gm=5.2e-3, load_gm=3.1e-3, current=216e-6, outputs=(0.362, 0.362, 0.362, 0.362), skip=None):
    values = {"vb": 0.308, "ip": outputs[0], "in": outputs[1], "qp": outputs[2], "qn": outputs[3], "common": 0.08,
              "pair_gm": pair_gm, "load_gm": load_gm, "pair_id": current, "load_id": -current, "tail_id": 4 * current}
    return "".join(f"{gm_ratio.PROBES[name]} = {value:.6e}\n" for name, value in values.items() if name != skip)


def test_ratio_is_load_over_pair():
    found = gm_ratio.figures(log())
    assert found["ratio"] == pytest.approx(3.1 / 5.2)
    assert found["pair_gm_id"] == pytest.approx(5.2e-3 / 216e-6)
    assert found["load_gm_id"] == pytest.approx(3.1e-3 / 216e-6)
    assert found["tail_ua"] == pytest.approx(864.0)
    # Swapping the devices inverts the ratio
    assert gm_ratio.figures(log(pair_gm=3.1e-3, load_gm=5.2e-3))["ratio"] == pytest.approx(5.2 / 3.1)


def test_latched_core_fails():
    with pytest.raises(measure.MeasureError, match="latched"):
        gm_ratio.figures(log(outputs=(0.6, 0.1, 0.35, 0.35)))


@pytest.mark.parametrize("skip", ["pair_gm", "load_gm", "tail_id", "qn"])
def test_missing_probe_fails(skip):
    with pytest.raises(measure.MeasureError):
        gm_ratio.figures(log(skip=skip))


def test_garbled_or_unphysical_values_fail():
    text = log().replace(f"{gm_ratio.PROBES['load_gm']} = ", f"{gm_ratio.PROBES['load_gm']} = nan ")
    with pytest.raises(measure.MeasureError):
        gm_ratio.figures(text)
    with pytest.raises(measure.MeasureError):
        gm_ratio.figures(log(pair_gm=-5.2e-3))
    with pytest.raises(measure.MeasureError):
        gm_ratio.figures(log(current=0.0))
    # A load current that is not the pair's means a wrong probe
    with pytest.raises(measure.MeasureError):
        gm_ratio.figures(log().replace("@n.xilfd.nmi_load_left[ids] = -2.16", "@n.xilfd.nmi_load_left[ids] = -1.16"))


def test_deck_holds_the_code_and_the_tail_on():
    text = gm_ratio.deck("* header", "* cells", 6)
    assert "vinj inj 0 0" in text.splitlines()
    levels = [line.split()[3] for line in text.splitlines() if line.startswith("vt")]
    assert levels == ["0", "{vdd}", "{vdd}", "0", "0"]
    assert all(f"print {probe}" in text for probe in gm_ratio.PROBES.values())
