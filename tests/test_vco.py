import pytest

from benches import vco


def test_overlap_of_known_spans():
    # spans 5.0-6.0 and 5.8-7.0 GHz share 0.2 GHz; centres 5.5 and 6.4 average 5.95
    slower, faster = (5.0, 5.5, 6.0), (5.8, 6.4, 7.0)
    assert vco.overlap_percent(slower, faster) == pytest.approx(100 * 0.2 / 5.95)
    assert vco.overlap_percent(faster, slower) == pytest.approx(100 * 0.2 / 5.95)


def test_gap_is_negative():
    assert vco.overlap_percent((5.0, 5.5, 6.0), (6.3, 6.6, 6.9)) == pytest.approx(-100 * 0.3 / 6.05)


def test_supply_from_header():
    assert vco.supply("* tt\n.param vdd=0.665\n") == pytest.approx(0.665)
    with pytest.raises(Exception):
        vco.supply("* no supply here\n")


def test_meter_carries_the_ring_supply_only_when_asked():
    plain = vco.deck("", "", 0.7, 2, 0.35, 8.0, "out.dat")
    assert "xvco vreg b0 b1 b2 ring 0 vco" in plain and "vring" not in plain
    metered = vco.deck("", "", 0.7, 2, 0.35, 8.0, "out.dat", meter=True)
    assert "xvco vreg_ring b0 b1 b2 ring 0 vco" in metered
    assert "vring vreg vreg_ring 0" in metered
    assert "wrdata out.dat v(inj) v(vreg) i(vring)" in metered
