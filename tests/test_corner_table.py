import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import corner_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "corner_table"
LIMITS, VALUES = CASES / "limits.toml", CASES / "values.csv"


def rows(text):
    """{row: cells} of the generated list-table."""
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = found.setdefault(line[7:], [])
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return found


def test_known_table():
    table = rows(corner_table.table(LIMITS, VALUES, "run A"))
    # From, limit, unit, tt, ss, ff, ss cold, ff hot, margin, status
    assert table["high"] == ["schematic", "at least 6.4", "GHz", "7", "6.5", "8", "", "", "0.1 (ss)", "met"]
    assert table["low"] == ["schematic", "at most 5.6", "GHz", "5", "", "5.7", "", "5.5", "-0.1 (ff)", "missed"]
    assert table["band"][-2:] == ["1 (ss)", "met"]
    assert table["range"][-1] == "stretch, printed only"
    assert table["slack"][-1] == "not measured in the run"


def test_margin_signs():
    assert corner_table.margin({"name": "r", "figure": "bench.r", "min": 6.4}, 6.0) == pytest.approx(-0.4)
    assert corner_table.margin({"name": "r", "figure": "bench.r", "max": 5.6}, 6.0) == pytest.approx(-0.4)
    assert corner_table.margin({"name": "r", "figure": "bench.r", "min": 6, "max": 18}, 17) == pytest.approx(1)
    assert corner_table.margin({"name": "r", "figure": "bench.r", "min": 6, "max": 18}, 7) == pytest.approx(1)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_least_in_both_orders(order):
    spec = {"name": "r", "figure": "bench.r", "min": 6.4}
    figures = dict(zip(order, [7.0, 6.5] if order[0] == "tt" else [6.5, 7.0]))
    assert corner_table.least(spec, figures) == (pytest.approx(0.1), "ss")


@pytest.mark.parametrize("line", ["high,tt,x,GHz,schematic", "high,tt,nan,GHz,schematic", "unknown,tt,1,GHz,schematic",
                                  "high,hot,1,GHz,schematic", "high,tt,7.0,GHz,schematic"])
def test_garbled_values_fail(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + line + "\n")
    with pytest.raises(corner_table.TableError):
        corner_table.table(LIMITS, path, "run")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(corner_table.TableError):
        corner_table.table(LIMITS, tmp_path / "none.csv", "run")
    with pytest.raises(corner_table.TableError):
        corner_table.table(tmp_path / "none.toml", VALUES, "run")
    shutil.copy(VALUES, tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nhigh,tt,7\n")
    with pytest.raises(corner_table.TableError):
        corner_table.table(LIMITS, tmp_path / "values.csv", "run")


def test_rows_of_a_configuration_and_its_include(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/corner_table/limits.toml"\n\n[[spec]]\nname = "high_350"\n'
                      'figure = "bench.high_350"\nmin = 6.8\nunit = "GHz"\nabout = "Upper edge (transistors)"\n')
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "high_350,ss,6.7,GHz,schematic\nhigh_350,tt,7.2,GHz,schematic\n")
    table = rows(corner_table.table(config, values, "run B"))
    # the included rows first, then the configuration's own, judged alike
    assert list(table)[-1] == "high_350" and table["high"] == rows(corner_table.table(LIMITS, VALUES, "A"))["high"]
    assert table["high_350"] == ["schematic", "at least 6.8", "GHz", "7.2", "6.7", "", "", "", "-0.1 (ss)", "missed"]


@pytest.mark.parametrize("text", ['include = "tests/cases/corner_table/none.toml"\n',
                                  'include = "tests/cases/corner_table/limits.toml"\n\n[[spec]]\nname = "high"\n'
                                  'figure = "bench.other"\nmin = 1\n'])
def test_configuration_with_a_missing_include_or_a_row_twice_fails(tmp_path, text):
    config = tmp_path / "config.toml"
    config.write_text(text)
    with pytest.raises(corner_table.TableError):
        corner_table.table(config, VALUES, "run")



def test_the_sign_off_configuration_holds_the_locked_rows_and_its_own():
    found = corner_table.limits(Path(__file__).parent.parent / "signoff" / "elvquad.toml")
    assert {"ilfd_low", "ilfd_high", "ilfd_low_350", "ilfd_high_350", "ilfd_low_400", "ilfd_high_400"} <= set(found)
    assert list(found).index("ilfd_high") < list(found).index("ilfd_low_350")
