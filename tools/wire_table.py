"""Margin tables for doubled wire loads and for the range crossings, from signoff's values.csv files."""

import argparse
import csv
import itertools
import math
import sys
import textwrap
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
# benches whose rows no transistor sweep bears on
SKIPPED_BENCHES = {"logic", "flow"}
# a row that gives up more than this share of its margin is flagged
LOST_SHARE = 1 / 3
CROSSINGS = {
    "ss-cold": ("ss", {"temp": 0.0}, "ss at 0 °C"),
    "ff-hot-low": ("ff", {"temp": 105.0, "vdd": 0.665}, "ff at 105 °C and 0.665 V"),
    "ss-passives-low": ("ss", {"rscale": 0.85, "cscale": 0.85}, "ss, R and C at 0.85"),
    "ff-passives-high": ("ff", {"rscale": 1.15, "cscale": 1.15}, "ff, R and C at 1.15"),
}


ROOT = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def specification(path, seen=()):
    """(corners, spec entries) of a configuration and of every file it includes, the included ones first.

    An include is a path from the project's root, as signoff reads it. A file read twice, or a row or
    corner named twice, raises.
    """
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = data.get("include", [])
    corners, specs = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_specs = specification(ROOT / name, (*seen, path.resolve()))
        corners += more_corners
        specs += more_specs
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    for kind, entries in (("corner", corners), ("row", specs)):
        names = [entry.get("name") for entry in entries]
        twice = sorted({name for name in names if names.count(name) > 1}, key=str)
        if twice:
            raise TableError(f"{path}: {kind} {', '.join(map(str, twice))} named twice")
    return corners, specs


class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".")[0]
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch"))
        self.corners = entry.get("corners")
        self.at = entry.get("at", {})
        self.about = entry.get("about", self.name)

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    @property
    def limits(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        return ", ".join(words) or "no limit"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, as signoff judges it."""
        if not self.limited:
            return None
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    def worst(self, values):
        """The value with the least margin, or the first one where the row has no limit."""
        if not values:
            return None
        if not self.limited:
            return values[0]
        return min(values, key=self.margin)


class Limits:
    def __init__(self, path):
        corners, specs = specification(path)
        self.corners = {corner["name"]: corner for corner in corners}
        self.rows = [Row(entry) for entry in specs]
        if not self.corners or not self.rows:
            raise TableError(f"{path}: no corners or no spec rows")

    def defaults(self, corner):
        entry = self.corners[corner]
        return {"vdd": float(entry["vdd"]), "temp": float(entry["temp"])} | \
            {name: float(value) for name, value in entry.get("params", {}).items()}

    def condition(self, corner, changes):
        """A hashable condition: the corner and what differs from it, the wire load aside."""
        if corner not in self.corners:
            raise TableError(f"unknown corner {corner}")
        defaults = self.defaults(corner)
        moved = {name: float(value) for name, value in changes.items()
                 if name != "cwire" and not math.isclose(float(value), defaults.get(name, math.nan), rel_tol=1e-9)}
        return corner, tuple(sorted(moved.items()))

    def conditions(self, row):
        """Every condition at which signoff judges row."""
        found = []
        sweeps = {name: value if isinstance(value, list) else [value] for name, value in row.at.items()}
        for corner in row.corners or list(self.corners):
            for combination in itertools.product(*sweeps.values()):
                found.append(self.condition(corner, dict(zip(sweeps, combination))))
        return found


def describe(condition):
    corner, changes = condition
    words = [corner]
    for name, value in changes:
        words.append(f"{value:g} °C" if name == "temp" else f"{value:g} V" if name == "vdd" else f"{name} {value:g}")
    return ", ".join(words)


def parse_where(where):
    """signoff's 'ss temp=0 cwire=3e-16' as ('ss', {changes}); a sample is refused."""
    words = where.split()
    if not words:
        raise TableError("empty where")
    changes = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise TableError(f"where {where!r}: {word!r} is not NAME=VALUE")
        try:
            changes[name] = float(value)
        except ValueError:
            raise TableError(f"where {where!r}: {value!r} is not a number") from None
    return words[0], changes


def read_values(path, limits):
    """{(row, condition): [values]} and the wire loads seen, from one values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise TableError(f"{path}: header {header!r}, expected {','.join(COLUMNS)}")
    table, wires = {}, set()
    for number, line in enumerate(reader, start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(line)} fields")
        name, where, value = line[:3]
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path}:{number}: value {value!r}")
        corner, changes = parse_where(where)
        if "cwire" in changes:
            wires.add(changes["cwire"])
        table.setdefault((name, limits.condition(corner, changes)), []).append(number_value)
    return table, wires


def merge(paths, limits):
    table, wires = {}, set()
    for path in paths:
        part, seen = read_values(path, limits)
        wires |= seen
        for key, values in part.items():
            table.setdefault(key, []).extend(values)
    return table, wires


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def change_text(before, after):
    if before is None or after is None:
        return ""
    return f"{after - before:+.3g}"


def verdict(row, value):
    if value is None:
        return "not measured" + " (stretch)" * row.stretch
    if not row.limited:
        return "measured"
    word = "met" if row.margin(value) >= 0 else "missed"
    return word + " (stretch)" * row.stretch


def failed(row, status):
    """A missed row, or one that no run measured, unless it is a stretch row."""
    return not row.stretch and status.startswith(("missed", "not measured", "not run"))


def paragraph(text):
    return textwrap.fill(text, width=104, break_on_hyphens=False)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for cells in [header, *lines]:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return "\n".join(out)


def wire_lines(limits, reference, loaded):
    """Table lines and the flagged rows, one line a row and condition."""
    lines, flagged = [], []
    for row in limits.rows:
        if row.bench in SKIPPED_BENCHES:
            continue
        for condition in limits.conditions(row):
            before = row.worst(reference.get((row.name, condition), []))
            after = row.worst(loaded.get((row.name, condition), []))
            margin_before = row.margin(before) if before is not None else None
            margin_after = row.margin(after) if after is not None else None
            status = verdict(row, after)
            lost = None
            if margin_before is not None and margin_after is not None and margin_before > 0:
                lost = (margin_before - margin_after) / margin_before
                if lost > LOST_SHARE and margin_after >= 0:
                    status += f", {100 * lost:.0f} % of its margin lost"
            lines.append([f"``{row.name}``", describe(condition), f"{row.limits} {row.unit}".strip(),
                          number(before), number(margin_before), number(after), number(margin_after),
                          change_text(before, after), status])
            if failed(row, status) or (lost is not None and lost > LOST_SHARE):
                flagged.append((row, condition, before, after, status))
    return lines, flagged


def crossing_lines(limits, runs, reference, reused):
    """Table lines for the block rows at each crossing; reused names crossings read from the reference.

    Each crossing is set against the row's worst figure at the locked corners in the reference.
    """
    lines, flagged = [], []
    benches = {bench for bench, _ in runs} | {bench for bench, _ in reused}
    for row in limits.rows:
        if row.bench not in benches or row.corners or row.at:
            continue
        cornered = row.worst([value for condition in limits.conditions(row)
                              for value in reference.get((row.name, condition), [])])
        least = row.margin(cornered) if cornered is not None else None
        for key, (corner, changes, label) in CROSSINGS.items():
            condition = limits.condition(corner, changes)
            if (row.bench, key) in reused:
                source, run = reference, "reference"
            elif (row.bench, key) in runs:
                source, run = runs[(row.bench, key)], "run"
            else:
                continue
            start = [f"``{row.name}``", label, f"{row.limits} {row.unit}".strip(), number(cornered), number(least)]
            if source is None:
                lines.append([*start, "", "", "not run", ""])
                flagged.append((row, condition, cornered, None, "not run"))
                continue
            # the reference judges some figures only under a crossing row's own name
            values = [value for (name, where), found in source.items() if where == condition
                      and any(other.name == name and other.figure == row.figure for other in limits.rows)
                      for value in found]
            value = row.worst(values)
            margin = row.margin(value) if value is not None else None
            status = verdict(row, value)
            if value is None and run == "reference":
                status = "not a row in that run"
            lost = least is not None and margin is not None and least > 0 and 0 <= margin < (1 - LOST_SHARE) * least
            if lost:
                status += f", {100 * (least - margin) / least:.0f} % below the corners' least margin"
            lines.append([*start, number(value), number(margin), status, run])
            if failed(row, status) or lost:
                flagged.append((row, condition, cornered, value, status))
    return lines, flagged


def header_line(script_command):
    return f".. Generated by tools/wire_table.py ({script_command}); edit the script, not this file."


def write_wire(arguments, limits):
    reference, _ = merge([arguments.reference], limits)
    loaded, wires = merge(arguments.runs, limits)
    if not loaded:
        raise TableError("the loaded runs hold no values")
    lines, flagged = wire_lines(limits, reference, loaded)
    wire = ", ".join(f"{value * 1e15:g} fF" for value in sorted(wires)) or "the corners' own wire load"
    missed = sum(failed(entry[0], entry[4]) for entry in flagged)
    unmeasured = sorted({line[0] for line in lines if line[3] == line[5] == "" and "stretch" in line[8]})
    unmeasured = f" The stretch rows {' and '.join(unmeasured)} have no figure in either run." if unmeasured else ""
    text = [
        header_line(arguments.command), "", "Doubled wire loads", "------------------", "",
        paragraph("Nothing analog is drawn on ASAP7, so the wire load on every local net (cwire, 0.15 fF at the "
        f"locked corners) is doubled to stand in for layout. Each row is judged at its own conditions with "
        f"cwire at 0.15 fF and at {wire}. The margin is the distance inside the nearer limit, negative "
        "outside, and the change is the move of the figure. A row that loses more than a third of its "
        "margin is marked, and a row that no run measured counts as a failure."), "",
        paragraph(f"The 0.15 fF columns are from {arguments.reference_name}. The {wire} columns are from "
        f"{arguments.run_name}. Of {len(lines)} row conditions, {missed} missed or gave no figure at "
        f"{wire}, and {len(flagged) - missed} met with more than a third of their margin lost." + unmeasured), "",
        list_table(["Row", "Condition", "Limit", "0.15 fF", "Margin", wire, "Margin", "Change", "Status"], lines), ""]
    Path(arguments.output).write_text("\n".join(text))
    return flagged


def write_crossings(arguments, limits):
    runs = {}
    for item in arguments.runs:
        label, _, path = item.partition("=")
        runs[crossing_key(label)] = merge([path], limits)[0] if path else None
    reused = {crossing_key(item) for item in arguments.reuse}
    reference = merge([arguments.reference], limits)[0]
    lines, flagged = crossing_lines(limits, runs, reference, reused)
    loop_note = ""
    if not any(bench == "loop" and found is not None for (bench, _), found in runs.items()):
        loop_note = (" The loop bench ran at no crossing, so the prescaler is not judged at any of them, "
                     "and the feedback divider only as the phases bench's load.")
    text = [
        header_line(arguments.command), "", "Crossings", "---------", "",
        paragraph("The locked corners join slow process to low supply and high temperature, and fast process to "
        "high supply and low temperature, with the passives moving with the process. The block benches "
        "also run at the crossings of those ranges that the corners leave out. The ring runs near "
        "threshold, where it is slowest cold, so ss at 0 °C is its slowest case and ff at 105 °C its "
        "fastest, and the passives' crossings set R and C against the transistors. The wire load stays "
        "at the corners' 0.15 fF."), "",
        paragraph(f"A figure marked run is from {arguments.run_name}, and one marked reference is from "
        f"{arguments.reference_name}, which judges the vco bench's own rows at ss at 0 °C. A crossing "
        "marked not run has no figure yet and counts as open. The corners' worst is the row's figure "
        f"with the least margin at the locked corners in {arguments.reference_name}, and a crossing that "
        "leaves less than two thirds of that margin is marked." + loop_note), "",
        list_table(["Row", "Crossing", "Limit", "Corners' worst", "Margin", "Figure", "Margin", "Status", "Run"], lines), ""]
    Path(arguments.output).write_text("\n".join(text))
    return flagged


def crossing_key(label):
    bench, _, key = label.partition(":")
    if not bench or key not in CROSSINGS:
        raise TableError(f"{label!r} is not BENCH:CROSSING with CROSSING one of {', '.join(CROSSINGS)}")
    return bench, key


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["wire", "crossings"])
    parser.add_argument("runs", nargs="*",
                        help="wire: values.csv files; crossings: BENCH:CROSSING=values.csv, or BENCH:CROSSING= for one not run")
    parser.add_argument("--reference", required=True, help="values.csv of the run at the locked corners")
    parser.add_argument("--reference-name", required=True)
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--reuse", action="append", default=[], help="BENCH:CROSSING read from the reference")
    parser.add_argument("--limits", default="signoff/elvquad.toml",
                        help="the configuration, whose rows and those of the files it includes are judged")
    parser.add_argument("--command", required=True, help="the command that regenerates the output, for its first line")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        limits = Limits(arguments.limits)
        flagged = (write_wire if arguments.kind == "wire" else write_crossings)(arguments, limits)
    except TableError as error:
        print(f"wire_table: {error}", file=sys.stderr)
        return 2
    for row, condition, before, after, status in flagged:
        print(f"{row.name} at {describe(condition)}: {number(before)} -> {number(after)} {row.unit} "
              f"({row.limits}), {status}")

    # The table stays written, and a row missed or left without a figure fails the sweep
    return 1 if any(failed(row, status) for row, _, _, _, status in flagged) else 0


if __name__ == "__main__":
    sys.exit(main())
