import numpy as np
import pytest

from elvquad import spice

DIVIDER = """resistive divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.op
.control
run
let mid = v(mid)
print mid
.endc
.end
"""


def test_run_reads_a_known_operating_point(tmp_path):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.measures(log)["mid"] == pytest.approx(0.75)


def test_a_deck_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("r2 mid 0 3k", "r2 mid 0 {missing}"), tmp_path, "broken")


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER, tmp_path, "divider", outputs=["never.dat"])


def test_read_wrdata_keeps_time_once(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    data = spice.read_wrdata(path, ["a", "b"])
    assert list(data["time"]) == [0, 1] and list(data["a"]) == [1, 3] and list(data["b"]) == [2, 4]
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a"])


def test_cpu_minutes_counts_this_process():
    import time
    before, start = spice.cpu_minutes(), time.process_time()
    total = 0
    for index in range(3_000_000):
        total += index * index
    spent, reference = spice.cpu_minutes() - before, (time.process_time() - start) / 60
    assert total > 0
    assert 0.6 * reference < spent < 1.4 * reference


def test_header_parameter():
    header = "* ss\n.param vdd=0.665\n.PARAM rscale = 1.15\n.param vddx=9\n"
    assert spice.header_parameter(header, "vdd") == pytest.approx(0.665)
    assert spice.header_parameter(header, "rscale") == pytest.approx(1.15)
    for missing in ("cscale", "vd"):
        with pytest.raises(spice.SimulationError, match=missing):
            spice.header_parameter(header, missing)
    with pytest.raises(spice.SimulationError):
        spice.header_parameter(".param vdd=high\n", "vdd")


def test_run_temperature_from_the_header_then_the_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert spice.run_temperature("* ss\n.temp 0\n.param vdd=0.665\n") == 0.0
    assert spice.run_temperature("* ss\n.param vdd=0.665\n") == 105.0
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(spice.SimulationError):
        spice.run_temperature("* ss\n")


RC = """rc low-pass on a sine
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 100f
.tran 2p 6n 0 2p
"""


def test_run_records_each_run_cpu(tmp_path):
    spice.run(DIVIDER, tmp_path, "divider")
    spice.run(DIVIDER, tmp_path, "again")
    rows = spice.run_cpu(tmp_path)
    assert [name for name, _, _ in rows] == ["divider", "again"]
    assert all(user >= 0 and system >= 0 for _, user, system in rows)


@pytest.mark.parametrize("text", ["divider,0.1\n", "divider,0.1,x\n", ",0.1,0.0\n", "divider,-1,0\n", "divider,nan,0\n"])
def test_garbled_cpu_rows_fail(tmp_path, text):
    (tmp_path / spice.CPU_FILE).write_text("good,0.5,0.01\n" + text)
    with pytest.raises(spice.SimulationError):
        spice.run_cpu(tmp_path)


def test_watched_run_matches_one_batch_run(tmp_path, monkeypatch):
    # The waves read from the raw file as it grows are the batch run's wrdata, digit for digit
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    batch = RC + ".control\nrun\nwrdata batch.txt v(b) v(a)\n.endc\n.end\n"
    spice.run(batch, tmp_path, "batch", ["batch.txt"])
    looks = []

    def watch(data, finished):
        looks.append((len(data["time"]), finished))
        return finished

    spice.run_watched(RC + ".save v(b) v(a)\n.end\n", tmp_path, "watched", {"b": "v(b)", "a": "V(a)"}, watch)
    whole = spice.read_wrdata(tmp_path / "batch.txt", ["b", "a"])
    assert looks[-1] == (len(whole["time"]), True)
    # Each look before the end has new points; the closing look may find none left to read
    assert all(later[0] > earlier[0] for earlier, later in zip(looks, looks[1:-1]))
    assert len(looks) < 2 or looks[-1][0] >= looks[-2][0]
    data = {}

    def keep(found, finished):
        data.update(found)
        return finished

    spice.run_watched(RC + ".save v(b) v(a)\n.end\n", tmp_path, "again", {"b": "v(b)", "a": "v(a)"}, keep)
    for name in ("time", "b", "a"):
        assert np.array_equal(whole[name], data[name])
    assert [name for name, _, _ in spice.run_cpu(tmp_path)] == ["batch", "watched", "again"]


def test_watched_run_ends_where_watch_says(tmp_path):
    seen = []

    def watch(data, finished):
        seen.append(data["time"][-1])
        return True

    deck = RC.replace(".tran 2p 6n 0 2p", ".tran 2p 60u 0 2p") + ".save v(b)\n.end\n"
    spice.run_watched(deck, tmp_path, "early", {"b": "v(b)"}, watch)
    assert len(seen) == 1 and seen[0] < 60e-6
    name, user, _ = spice.run_cpu(tmp_path)[0]
    assert name == "early" and user < 30


def test_watched_run_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    never = lambda data, finished: False  # noqa: E731
    # A deck with its own control block, an error in the deck, a vector that is not saved, a deck
    # that saves more, and a run that ends before its watch is done
    with pytest.raises(spice.SimulationError, match="control"):
        spice.run_watched(RC + ".control\nrun\n.endc\n.end\n", tmp_path, "control", {"b": "v(b)"}, never)
    with pytest.raises(spice.SimulationError):
        spice.run_watched(RC.replace("r1 a b 1k", "r1 a b {missing}") + ".save v(b)\n.end\n", tmp_path, "broken",
                          {"b": "v(b)"}, never)
    with pytest.raises(spice.SimulationError, match="raw file holds"):
        spice.run_watched(RC + ".save v(b)\n.end\n", tmp_path, "vector", {"b": "v(nowhere)"}, never)
    with pytest.raises(spice.SimulationError, match="raw file holds"):
        spice.run_watched(RC + ".end\n", tmp_path, "unsaved", {"b": "v(b)"}, never)
    with pytest.raises(spice.SimulationError, match="before it was judged"):
        spice.run_watched(RC + ".save v(b)\n.end\n", tmp_path, "unjudged", {"b": "v(b)"}, never)
    # every run that started has its CPU time recorded
    assert [name for name, _, _ in spice.run_cpu(tmp_path)] == ["broken", "vector", "unsaved", "unjudged"]
