import numpy as np
import pytest

from elvquad import measure, trim

F_IN = 6.05e9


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


def test_lock_window_finds_both_ends():
    def direction(code):
        return -1 if code < 9 else (1 if code > 20 else 0)

    assert trim.lock_window(direction) == (9, 20)


def test_lock_window_at_the_code_range_ends():
    assert trim.lock_window(lambda code: 0) == (0, 31)
    assert trim.lock_window(lambda code: -1 if code < 27 else 0) == (27, 31)
    assert trim.lock_window(lambda code: 0 if code < 3 else 1) == (0, 2)


def test_lock_window_fails_when_no_code_locks():
    with pytest.raises(trim.TrimError):
        trim.lock_window(lambda code: -1 if code < 12 else 1)
    with pytest.raises(trim.TrimError):
        trim.lock_window(lambda code: -1)


def test_count_difference_and_direction():
    inputs = np.arange(200) / F_IN
    locked = np.arange(0, 200, 4) / F_IN + 0.3 / F_IN
    slow = np.arange(0, 200, 5) / F_IN + 0.3 / F_IN
    fast = np.arange(0, 200, 3) / F_IN + 0.3 / F_IN
    start, stop = 20 / F_IN, 100 / F_IN
    assert trim.count_difference(inputs, locked, start, stop) == pytest.approx(0, abs=1)
    assert trim.count_difference(inputs, slow, start, stop) == pytest.approx(-4, abs=1)
    assert trim.count_difference(inputs, fast, start, stop) == pytest.approx(6.7, abs=1)
    assert [trim.direction(value) for value in (-4, -1, 0, 1, 6.7)] == [-1, 0, 0, 0, 1]


def test_count_difference_needs_input_edges():
    with pytest.raises(measure.MeasureError):
        trim.count_difference([], [1e-9, 2e-9], 0, 1e-8)


def test_chirp_phase():
    hold, rate = 1e-9, 1e17
    assert trim.chirp_phase(0.5e-9, F_IN, rate, hold) == pytest.approx(F_IN * 0.5e-9)
    assert trim.chirp_phase(3e-9, F_IN, rate, hold) == pytest.approx(F_IN * 3e-9 + 0.5 * rate * 4e-18)


def chirp_edges(f_edge, rate, hold, stop):
    """Output edges locked to f_in/4 until f_in reaches f_edge, then free at f_edge/4."""
    time = np.linspace(0, stop, 400001)
    phase = trim.chirp_phase(time, F_IN, rate, hold)
    leave = hold + (f_edge - F_IN) / rate
    after = time > leave
    phase[after] = trim.chirp_phase(leave, F_IN, rate, hold) + f_edge * (time[after] - leave)
    quarter = phase / 4
    index = np.flatnonzero(np.floor(quarter[1:]) > np.floor(quarter[:-1]))
    return time[index + 1]


@pytest.mark.parametrize("f_edge, rate", [(7.2e9, 1e17), (5.1e9, -1e17)])
def test_lock_edge_in_both_directions(f_edge, rate):
    hold = 2e-9
    edges = chirp_edges(f_edge, rate, hold, 30e-9)
    found = trim.lock_edge(edges, F_IN, rate, hold)
    assert found == pytest.approx(f_edge, rel=0.02)


def test_lock_edge_without_a_slip():
    hold, rate = 2e-9, 1e17
    edges = chirp_edges(9.9e9, rate, hold, 20e-9)
    assert trim.lock_edge(edges, F_IN, rate, hold) is None


def test_lock_edge_needs_edges():
    with pytest.raises(measure.MeasureError):
        trim.lock_edge([1e-9, 2e-9], F_IN, 1e17, 0.0)


def test_code_bits():
    assert trim.code_bits(19) == [1, 1, 0, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.code_bits(32)
