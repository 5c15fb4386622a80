import numpy as np
import pytest

from elvquad import measure, trim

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
    assert trim.direction_of(0) == 0


def test_one_count_slow_over_the_window():
    # 257 input periods over 64 output cycles
    inputs, outputs = trains(257 / 64 * PERIOD)
    assert trim.input_count(inputs, outputs) == 1
    assert trim.direction_of(1) == -1


def test_one_count_fast_over_the_window():
    inputs, outputs = trains(255 / 64 * PERIOD)
    assert trim.input_count(inputs, outputs) == -1
    assert trim.direction_of(-1) == 1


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


def test_run_too_short_for_a_locked_divider_fails():
    inputs, outputs = trains(trim.RATIO * PERIOD, cycles=60)
    inputs = inputs[inputs < outputs[-1] + PERIOD]
    with pytest.raises(measure.MeasureError):
        trim.input_count(inputs, outputs)


@pytest.mark.parametrize("inputs, outputs", [
    ([], np.arange(100) * 4 * PERIOD),
    (np.arange(400) * PERIOD, np.arange(10) * 4 * PERIOD),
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


def window_direction(low, high):
    return lambda code: -1 if code < low else (1 if code > high else 0)


@pytest.mark.parametrize("low, high", [(9, 20), (1, 30), (14, 14), (5, 6)])
def test_lock_window_finds_both_ends(low, high):
    asked = []
    direction = window_direction(low, high)

    def counted(code):
        asked.append(code)
        return direction(code)

    assert trim.lock_window(counted) == (low, high)
    assert len(set(asked)) <= 12


@pytest.mark.parametrize("direction", [window_direction(0, 12), window_direction(20, 31), window_direction(0, 31)])
def test_lock_window_reaching_a_code_range_end_fails(direction):
    with pytest.raises(trim.TrimError):
        trim.lock_window(direction)


@pytest.mark.parametrize("direction", [lambda code: -1 if code < 12 else 1, lambda code: -1, lambda code: 1])
def test_lock_window_fails_when_no_code_locks(direction):
    with pytest.raises(trim.TrimError):
        trim.lock_window(direction)


@pytest.mark.parametrize("guess", [(9, 20), (11, 17), (7, 22), (3, 5), (24, 28), (15, 15)])
def test_window_near_matches_the_binary_search(guess):
    direction = window_direction(9, 20)
    assert trim.window_near(direction, *guess) == trim.lock_window(direction) == (9, 20)


def test_window_near_failures():
    with pytest.raises(trim.TrimError):
        trim.window_near(window_direction(0, 12), 3, 10)
    with pytest.raises(trim.TrimError):
        trim.window_near(lambda code: -1 if code < 12 else 1, 10, 14)
    with pytest.raises(trim.TrimError):
        trim.window_near(window_direction(9, 20), 12, 40)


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


def test_deck_leaves_converters_out_on_request():
    with_converters = trim.deck("* header", "* netlist", F_IN, 11, True, 1e-8, "out.txt")
    without = trim.deck("* header", "* netlist", F_IN, 11, True, 1e-8, "out.txt", converters=False)
    assert "Xqbufi" in with_converters and "Xqbufi" not in without
    assert "Xilfd" in without
