"""CPU time of a bench's ngspice runs by kind, from the cpu.csv files under a run folder."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from elvquad import spice  # noqa: E402

# Trim runs are named KIND_TAG_CODE, where TAG is the input frequency in MHz with an optional
# temperature (_t105) and step (_2ps)
TRIM_RUN = re.compile(r"^(?P<kind>parked|switched|chirp_up|chirp_down)(?P<longer>_longer\d*)?"
                      r"_(?P<mhz>\d+)(?:_t(?P<temp>[-\d.]+))?(?:_(?P<ps>[\d.]+)ps)?_(?P<code>\d+)$")
OTHER_RUNS = [(re.compile(pattern), kind) for pattern, kind in (
    (r"^phases(_longer)?$", "phases run"),
    (r"^dac_steps\d$", "DAC steps (operating points)"),
    (r"^(dac|held|bias)$", "DAC start (operating point)"),
)]


def classify(name, trim_mhz):
    """The kind of one run by its name; trim_mhz holds the frequencies at which the bench trims."""
    match = TRIM_RUN.match(name)
    if match:
        kind = match["kind"]
        if kind == "switched":
            kind = "lock test" if int(match["mhz"]) in trim_mhz else "edge test"
        elif kind == "parked":
            kind = "parked run"
        else:
            kind = "chirp"
        if match["temp"] is not None:
            kind += f" at {match['temp']} C"
        if match["ps"] is not None:
            kind += f" at {match['ps']} ps"
        return kind
    for pattern, kind in OTHER_RUNS:
        if pattern.match(name):
            return kind
    return "other"


def trim_frequencies(names):
    """The frequencies of the parked runs, which the trim alone makes."""
    found = {int(match["mhz"]) for match in map(TRIM_RUN.match, names) if match and match["kind"] == "parked"}
    return found


def breakdown(rows):
    """{kind: (runs, user seconds, system seconds)} of (name, user, system) rows."""
    trim_mhz = trim_frequencies([name for name, _, _ in rows])
    table = {}
    for name, user, system in rows:
        kind = classify(name, trim_mhz)
        runs, total_user, total_system = table.get(kind, (0, 0.0, 0.0))
        table[kind] = (runs + 1, total_user + user, total_system + system)
    return table


def folder_rows(folder):
    """Every recorded run under folder, each cpu.csv read whole; a folder without one is an error."""
    paths = sorted(Path(folder).rglob(spice.CPU_FILE))
    if not paths:
        raise spice.SimulationError(f"no {spice.CPU_FILE} under {folder}")
    return {path.parent: spice.run_cpu(path.parent) for path in paths}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--by-folder", action="store_true", help="also the total of each folder")
    options = parser.parse_args(arguments)
    found = folder_rows(options.folder)
    rows = [row for folder_runs in found.values() for row in folder_runs]
    table = breakdown(rows)
    total = sum(user for _, user, _ in table.values())
    print(f"{'kind':40s} {'runs':>5s} {'user min':>9s} {'share':>6s} {'s a run':>8s}")
    for kind, (runs, user, _) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{kind:40s} {runs:5d} {user / 60:9.2f} {100 * user / total:5.1f}% {user / runs:8.1f}")
    system = sum(system for _, _, system in table.values())
    print(f"{'all runs':40s} {len(rows):5d} {total / 60:9.2f}   (system {system / 60:.2f})")
    if options.by_folder:
        for folder, folder_runs in found.items():
            user = sum(user for _, user, _ in folder_runs)
            print(f"{str(Path(folder).relative_to(options.folder)):40s} {len(folder_runs):5d} {user / 60:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
