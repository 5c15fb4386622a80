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
