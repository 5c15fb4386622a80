import pytest

from elvquad import spice
from tools import cpu_runs


def test_run_kinds_by_name():
    trim_mhz = {6050}
    assert cpu_runs.classify("switched_6050_7", trim_mhz) == "lock test"
    assert cpu_runs.classify("switched_longer1_6050_7", trim_mhz) == "lock test"
    assert cpu_runs.classify("switched_6759_6", trim_mhz) == "edge test"
    assert cpu_runs.classify("switched_6759_2ps_6", trim_mhz) == "edge test at 2 ps"
    assert cpu_runs.classify("switched_5300_t105_6", trim_mhz) == "edge test at 105 C"
    assert cpu_runs.classify("parked_6050_16", trim_mhz) == "parked run"
    assert cpu_runs.classify("parked_longer_6050_2", trim_mhz) == "parked run"
    assert cpu_runs.classify("chirp_up_6050_6", trim_mhz) == "chirp"
    assert cpu_runs.classify("chirp_down_longer_5600_4", trim_mhz) == "chirp"
    assert cpu_runs.classify("phases_longer", trim_mhz) == "phases run"
    assert cpu_runs.classify("dac_steps2", trim_mhz) == "DAC steps (operating points)"
    assert cpu_runs.classify("held", trim_mhz) == "DAC start (operating point)"
    assert cpu_runs.classify("ring_lock_b3_350000", trim_mhz) == "other"


def test_breakdown_sums_each_kind():
    rows = [("parked_6400_8", 2.0, 0.1), ("switched_6400_8", 12.0, 0.2), ("switched_6400_9", 14.0, 0.2),
            ("switched_6500_8", 20.0, 0.0), ("phases", 30.0, 0.5)]
    table = cpu_runs.breakdown(rows)
    assert table["lock test"] == (2, pytest.approx(26.0), pytest.approx(0.4))
    assert table["edge test"] == (1, 20.0, 0.0)
    assert table["parked run"][0] == 1 and table["phases run"][1] == 30.0
    assert sum(runs for runs, _, _ in table.values()) == len(rows)


def test_folder_totals_and_printout(tmp_path, capsys):
    (tmp_path / "seed01").mkdir()
    (tmp_path / spice.CPU_FILE).write_text("parked_6400_8,6.0,0.0\n")
    (tmp_path / "seed01" / spice.CPU_FILE).write_text("switched_6400_8,54.0,0.0\n")
    assert cpu_runs.main([str(tmp_path), "--by-folder"]) == 0
    out = capsys.readouterr().out
    assert "lock test" in out and " 0.90 " in out and " 1.00 " in out and "seed01" in out


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        cpu_runs.folder_rows(tmp_path)
    (tmp_path / spice.CPU_FILE).write_text("switched_6400_8;12.0\n")
    with pytest.raises(spice.SimulationError):
        cpu_runs.folder_rows(tmp_path)
