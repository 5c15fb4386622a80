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
