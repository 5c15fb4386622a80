import numpy as np
import pytest

from elvquad import measure, spice, trim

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


def test_half_rate_divider_is_behind():
    # Output edge 84 never comes: 90 output cycles of input, the divider at half rate
    inputs = np.arange(trim.RATIO * 90) * PERIOD
    outputs = 0.3 * PERIOD + np.arange(45) * 2 * trim.RATIO * PERIOD
    difference = trim.input_count(inputs, outputs)
    assert difference > trim.RATIO * 20
    assert trim.direction_of(difference) == -1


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


def _late_divider(monkeypatch, tmp_path, delay):
    """A Divider whose locked output starts delay output cycles late, recording each run's stop."""
    stops = []

    def fake(header, netlist, folder, name, f_in, code, switched, stop, **options):
        stops.append(stop)
        time = np.arange(0, stop, PERIOD / 16)
        outputs = (delay * trim.RATIO + 0.3) * PERIOD + np.arange(400) * trim.RATIO * PERIOD
        phase = np.interp(time, outputs, np.arange(len(outputs)), left=-0.5)
        ip = np.where(phase % 1 < 0.5, 0.7, 0.0)
        inj = np.where((time / PERIOD) % 1 < 0.5, 0.7, 0.0)
        return {"time": time, "ip": ip, "in": 0.7 - ip, "inj": inj,
                "vdiv": np.full_like(time, 0.7), "idiv": np.full_like(time, 1e-4)}

    monkeypatch.setattr(trim, "simulate", fake)
    return trim.Divider("", "", tmp_path, F_IN), stops


def test_short_lock_test_runs_again_longer(monkeypatch, tmp_path):
    # The first output edge comes ten output cycles late, past the spare cycles
    divider, stops = _late_divider(monkeypatch, tmp_path, delay=10)
    assert divider.direction(7) == 0
    assert len(stops) == 2
    assert stops[1] == pytest.approx(trim.LONGER_RUN * stops[0])
    assert "run again" in (tmp_path / "trim.log").read_text()


def test_short_lock_test_fails_after_its_longer_runs(monkeypatch, tmp_path):
    divider, stops = _late_divider(monkeypatch, tmp_path, delay=60)
    with pytest.raises(trim.ShortRun):
        divider.direction(7)
    assert len(stops) == trim.LONGER_RUNS + 1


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


def _lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_deck_loads_every_converter_output():
    bare = trim.deck("* header", "* netlist", F_IN, 11, True, 1e-8, "out.txt")
    spine = trim.deck("* header", "* netlist", F_IN, 11, True, 1e-8, "out.txt", spine=True)
    without = trim.deck("* header", "* netlist", F_IN, 11, True, 1e-8, "out.txt", converters=False)
    expected = [f"Cload{index} {phase} 0 20f" for index, phase in enumerate(("clk0", "clk90", "clk180", "clk270"))]
    assert _lines(bare, "Cload") == expected and _lines(spine, "Cload") == expected
    assert not _lines(bare, "Xload") and len(_lines(spine, "Xload")) == 4
    assert not _lines(without, "Cload")


def test_deck_trim_bits_and_enable():
    # Code 19 is 10011: t0, t1 and t4 high
    text = trim.deck("* header", "* netlist", F_IN, 19, True, 1e-8, "out.txt")
    assert _lines(text, "Vt") == ["Vt0 t0 0 {vdd}", "Vt1 t1 0 {vdd}", "Vt2 t2 0 0", "Vt3 t3 0 0", "Vt4 t4 0 {vdd}"]
    assert _lines(text, "Xtrimdac") == ["Xtrimdac t0 t1 t2 t3 t4 vb idac vdiv 0 trimdac"]
    # The enable still comes through a kit inverter, from its complement
    assert _lines(text, "Venable") == ["Venable enable_b 0 0"]
    assert _lines(text, "Xenable") == ["Xenable 0 vdd enable_b inj_en INVx2_ASAP7_75t_R"]
    parked = trim.deck("* header", "* netlist", F_IN, 19, False, 1e-8, "out.txt")
    assert _lines(parked, "Venable") == ["Venable enable_b 0 {vdd}"]


def test_lock_tests_start_at_the_lock_step_and_fall_back(monkeypatch, tmp_path):
    steps = []

    def fake_run(deck, folder, name, outputs):
        tran = _lines(deck, ".tran")[0].split()
        steps.append((float(tran[1]), ".option method=gear" in deck))
        if len(steps) < 3:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.4e-09")
        (tmp_path / outputs[0]).write_text("".join(f"{t} 1 {t} 2 {t} 3 {t} 4 {t} 5\n" for t in (0, 1e-12)))

    monkeypatch.setattr(spice, "run", fake_run)
    trim.simulate("* header", "* netlist", tmp_path, "case", F_IN, 8, True, 1e-8)
    assert steps == [(4e-12, False), (2e-12, False), (1.5e-12, False)]
    assert "run again at 2 ps" in (tmp_path / "trim.log").read_text()

    # A run that starts at 2 ps has the old ladder
    steps.clear()
    trim.simulate("* header", "* netlist", tmp_path, "case", F_IN, 8, True, 1e-8, step=2e-12)
    assert steps == [(2e-12, False), (1.5e-12, False), (1.5e-12, True)]


def test_ladder():
    assert trim.ladder(4e-12) == [(4e-12, "trap"), (2e-12, "trap"), (1.5e-12, "trap"), (1.5e-12, "gear")]
    assert trim.ladder(2e-12) == trim.RETRIES
    assert trim.ladder(1.5e-12) == [(1.5e-12, "trap"), (1.5e-12, "gear")]


def test_divider_runs_at_its_own_step(monkeypatch, tmp_path):
    steps = []

    def fake(header, netlist, folder, name, f_in, code, switched, stop, step=None, **options):
        steps.append(step)
        raise measure.MeasureError("stop here")

    monkeypatch.setattr(trim, "simulate", fake)
    for divider in (trim.Divider("", "", tmp_path, F_IN), trim.Divider("", "", tmp_path, F_IN, step=2e-12)):
        with pytest.raises(measure.MeasureError):
            divider.direction(8)
        with pytest.raises(measure.MeasureError):
            divider.chirp(8, 1e17, 1e9)
    assert steps == [trim.LOCK_STEP, trim.LOCK_STEP, 2e-12, 2e-12]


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
