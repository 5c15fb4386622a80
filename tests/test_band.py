import math

import pytest

from elvquad import band
from model import plant, run_loop

REACH = band.Reach(fast=99, slow=64, shift=9)


def counts(**given):
    """Eight counts from 200 (band 0) falling by 20 a band, with some replaced: counts(b3=130)."""
    values = [200 - 20 * code for code in range(8)]
    for name, value in given.items():
        values[int(name[1:])] = value
    return values


def search(values, window=128):
    return band.search(values, window, REACH)


# Reaches

def test_rtl_reaches_are_the_pull_figures():
    held = band.reset_reach()
    assert held == band.reach_from_pulls()
    assert held.shift == 9
    assert band.reset_window() == 128


def test_rtl_without_a_reach_fails(tmp_path):
    text = band.RTL.read_text()
    path = tmp_path / "ctrl.sv"
    path.write_text(text.replace("RESET_SLOW_REACH =", "RESET_SLOW_LIMIT ="))
    with pytest.raises(band.BandError):
        band.rtl_values(path)


def test_reach_counts_scale_with_the_window():
    assert REACH.counts(128) == (24, 16)
    assert REACH.counts(256) == (49, 32)
    assert REACH.counts(1023) == (197, 127)


def test_reach_field_known_answer():
    # 0.7828 GHz of 6.4 GHz is 62.6 in 512ths, and 0.6332 GHz of 5.6 GHz is 57.9
    assert band.reach_field(0.7828e9, 9, 6.4e9) == 62
    assert band.reach_field(0.6332e9, 9, 5.6e9) == 57
    assert band.reach_field(2 * 0.6332e9, 9, 5.6e9) == 115
    assert band.reach_field(0.6332e9, 9, 6.4e9) == 50
    for pull in (0.0, -1e9, math.nan, None, 3.3e9):
        with pytest.raises(band.BandError):
            band.reach_field(pull, 9, 6.4e9)


def test_least_pull_in_both_orders():
    pulls = {"ss at 0 C": (5.8e9, 7.0e9), "ss": (7.3e9, 8.7e9)}
    assert band.least_pull(pulls) == pytest.approx(1.2e9)
    assert band.least_pull(dict(reversed(list(pulls.items())))) == pytest.approx(1.2e9)
    assert band.least_pull({"ff at 105 C": (6.837e9, 6.028e9)}) == pytest.approx(0.809e9)
    for bad in ({}, {"tt": (6e9, 6e9)}, {"tt": (6e9, math.nan)}):
        with pytest.raises(band.BandError):
            band.least_pull(bad)


def test_least_pull_only_where_the_band_is_beyond_its_end():
    # band 7 tunes least where it runs slow, but only the conditions above 5.6 GHz count
    pulls = {"ss": (2.35e9, 2.04e9), "ff": (5.91e9, 5.08e9), "ff at 105 C": (5.93e9, 5.30e9)}
    above = lambda centre: centre > 5.6e9  # noqa: E731
    assert band.least_pull(pulls, above) == pytest.approx(0.63e9)
    assert band.least_pull(dict(reversed(list(pulls.items()))), above) == pytest.approx(0.63e9)
    assert band.least_pull(pulls) == pytest.approx(0.31e9)
    # where no condition puts the band beyond, every one counts
    assert band.least_pull(pulls, lambda centre: centre > 7e9) == pytest.approx(0.31e9)


def test_reach_from_the_ring_figures():
    # band 0 at ss (6.33 GHz, below 6.4) moves 0.783 GHz in 25 mV and its edge preset lands at +21.8 mV,
    # 0.681 GHz up; band 7 at ff at 105 C moves 0.633 GHz and its preset lands at -25.5 mV, 0.647 GHz down
    reach = band.reach_from_pulls()
    assert (reach.fast, reach.slow) == (54, 59)
    assert reach.counts(128) == (13, 14)


def test_reach_follows_the_edge_levels():
    # at the 25 mV of the pull figures the reaches are the pulls' own
    flat = {name: {condition: 0.025 for condition in band.PULLS[name]} for name in band.PULLS}
    reach = band.reach_from_pulls(levels=flat)
    assert (reach.fast, reach.slow) == (62, 57)
    # a level twice as far doubles the pull; the sign of a level does not matter
    scaled = band.edge_pulls({"ss": (6.0e9, 6.8e9)}, {"ss": -0.05})
    assert scaled["ss"] == pytest.approx((6.0e9, 7.6e9))
    assert band.edge_pulls({"ff": (6.0e9, 5.2e9)}, {"ff": 0.0125})["ff"] == pytest.approx((6.0e9, 5.6e9))
    for bad in ({}, {"ss": 0.0}, {"ss": math.nan}, {"ss": None}):
        with pytest.raises(band.BandError):
            band.edge_pulls({"ss": (6.0e9, 6.8e9)}, bad)


def test_edge_share_by_distance():
    # a limit of 16 counts: none below 4, half from 4 to 11, the whole edge from 12
    assert [band.edge_share(beyond, 16) for beyond in (1, 3, 4, 11, 12, 15)] == [0, 0, 0.5, 0.5, 1, 1]
    # 13 counts: the quarter is 3, so the half runs from 3 to 9
    assert [band.edge_share(beyond, 13) for beyond in (2, 3, 9, 10)] == [0, 0.5, 0.5, 1]


def test_count_known_answer():
    assert band.count(6.4e9, 6.4e9, 128) == 128
    # the design review's failing case: band 7 at 6.14 GHz counts 140 of 128 for 5.6 GHz
    assert band.count(6.14e9, 5.6e9, 128) == 140
    assert band.count(5.779e9, 6.4e9, 128) == 116
    for frequency in (0.0, -6e9, math.nan, math.inf, None, "6e9"):
        with pytest.raises(band.BandError):
            band.count(frequency, 6.4e9, 128)


# The rule

def test_bracket_takes_the_nearer_of_unequal_neighbours_in_both_orders():
    # band 3 passes and band 4 fails; the nearer wins on either side
    assert search(counts(b3=131, b4=126)).band == 4
    assert search(counts(b3=130, b4=125)).band == 3
    assert search(counts(b3=130, b4=125)).edge == 0


def test_bracket_tie_keeps_the_faster():
    assert search(counts(b3=130, b4=126)).band == 3


def test_bracket_at_band_0_and_band_6():
    low = [100, 90, 80, 70, 60, 50]
    assert search([129, 120] + low).band == 0
    assert search([135, 127] + low).band == 1
    assert search([300, 280, 260, 240, 220, 200, 129, 110]).band == 6


def test_slow_end_within_and_beyond_reach():
    high = [300, 280, 260, 240, 220, 200, 180]
    # 15 above is the last count within band 7's reach, and exactly 128 is on target
    assert (search(high + [143]).band, search(high + [143]).edge) == (7, band.LOWERED)
    assert (search(high + [128]).band, search(high + [128]).edge) == (7, 0)
    with pytest.raises(band.CalibrationFailure):
        search(high + [144])
    # 4 above keeps half the edge and 3 above none
    assert search(high + [132]).edge == band.LOWERED * band.HALF
    assert search(high + [131]).edge == 0
    # with the window doubled the reach doubles
    assert search([600] * 7 + [256 + 31], 256).edge == band.LOWERED
    with pytest.raises(band.CalibrationFailure):
        search([600] * 7 + [256 + 32], 256)


def test_fast_end_within_and_beyond_reach():
    low = [80, 70, 60, 50, 40, 30, 20]
    # 23 below is the last count within band 0's reach
    assert (search([105] + low).band, search([105] + low).edge) == (0, band.RAISED)
    assert search([111] + low).edge == band.RAISED * band.HALF
    assert search([123] + low).edge == 0
    with pytest.raises(band.CalibrationFailure) as failure:
        search([104] + low)
    assert failure.value.cause == band.CAUSE_BAND
    assert "24 below" in str(failure.value)


def test_ends_have_their_own_reach():
    # 20 counts away is within band 0's reach but beyond band 7's
    assert search([108, 80, 70, 60, 50, 40, 30, 20]).band == 0
    with pytest.raises(band.CalibrationFailure):
        search([300, 280, 260, 240, 220, 200, 180, 148])


def test_only_the_searched_bands_are_counted():
    calls = []

    def count_of(code):
        calls.append(code)
        return counts(b3=131, b4=126)[code]

    assert band.search(count_of, 128, REACH).band == 4
    assert calls == [4, 2, 3]


def test_missing_or_garbled_counts_fail():
    for bad in (None, math.nan, 130.0, "130", True, -1, 1024):
        with pytest.raises(band.BandError):
            search(counts(b4=bad))
    with pytest.raises(band.BandError):
        search(counts()[:3])

    def broken(code):
        return {4: 100}[code]

    with pytest.raises(band.BandError):
        band.search(broken, 128, REACH)


def test_search_ring_on_the_design_review_case():
    bands = [6.14e9 * 1.144 ** (7 - code) for code in range(8)]
    choice = band.search_ring(5.6e9, bands.__getitem__, 128, REACH)
    assert (choice.band, choice.edge, choice.tried[7]) == (7, band.LOWERED, 140)


# The model's choices

def test_plant_edge_frequency():
    model = plant.Plant(bands=tuple([6e9] * 8), kvco=30e9)
    assert model.preset_frequency(3) == pytest.approx(6e9)
    assert model.preset_frequency(3, band.RAISED) == pytest.approx(6e9 + 30e9 * 0.025)
    assert model.preset_frequency(3, band.LOWERED) == pytest.approx(6e9 - 30e9 * 0.025)
    assert plant.Plant(vdd=0.665).preset_frequency(0, band.LOWERED) == pytest.approx(7e9 - 25e9 * 0.02375)
    assert model.preset_frequency(3, band.RAISED * band.HALF) == pytest.approx(6e9 + 30e9 * 0.0125)


def test_plant_deck_presets_at_the_edges():
    text = plant.deck(plant.Plant(), "elvquad.osdi", "ctrl.vvp", 1e-6)
    assert "presethigh presetlow presethalf cpen" in text
    assert "(v(presethigh)-v(presetlow))*(1-v(presethalf)/1.4)" in text


def test_model_loop_band_by_the_rule():
    parameters = run_loop.load_parameters()
    assert run_loop.nearest_band(parameters, 400e6) == 2
    slow = run_loop.load_parameters()
    slow["ring"]["freq_hz"] = [5.779e9 / 1.144 ** code for code in range(8)]
    assert run_loop.nearest_band(slow, 400e6) == 0
    slow["ring"]["freq_hz"] = [4.9e9 / 1.144 ** code for code in range(8)]
    with pytest.raises(band.CalibrationFailure):
        run_loop.nearest_band(slow, 400e6)
    slow["ring"]["freq_hz"][4] = math.nan
    with pytest.raises(ValueError):
        run_loop.nearest_band(slow, 400e6)
