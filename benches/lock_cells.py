"""Lock tests on the conducting cells against the whole cells, decision by decision.

At the run's corner the trims at 6.05 and 6.4 GHz run on the whole cells, and every lock test they made
runs again on the conducting cells. At tt the trims of the mismatch seeds in SEEDS do the same. The
bench exits 1 when any decision, pattern reading or window differs, after printing them all. Each
decision is in decisions.csv. The edge searches are not compared, because they stay on the whole cells.
"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elvquad import divider as lock_edges
from elvquad import measure, phases, spice, trim

# the worst quadrature seed of the sign-off, and the seed that settles latest in the phases run
SEEDS = (27, 17)
FIELDS = ("part", "frequency_ghz", "step_ps", "code", "whole", "conducting", "whole_count", "conducting_count")


def replay(divider, code):
    """The lock decision and count of one code on a divider, with no count where its test ended early."""
    return divider.locked(code), divider.counts.get(code)


def compare_trim(part, whole, conducting, search):
    """Rows of every lock test that search(divider) made on the whole cells, and then on the conducting ones,
    and both windows. search runs on each divider, and a code it tests on the conducting cells only is
    run on the whole cells too."""
    found = {"whole": search(whole)}
    # the parked runs are on the whole cells in both
    conducting.parked.update(whole.parked)
    found["conducting"] = search(conducting)
    rows = []
    for code in sorted(set(whole.switched) | set(conducting.switched)):
        first, second = replay(whole, code), replay(conducting, code)
        rows.append(row(part, whole.f_in, whole.step, code, first, second))
    return rows, found


def row(part, frequency, step, code, whole, conducting):
    return {"part": part, "frequency_ghz": f"{frequency / 1e9:.4f}", "step_ps": f"{step * 1e12:g}", "code": code,
            "whole": int(whole[0]), "conducting": int(conducting[0]), "whole_count": whole[1],
            "conducting_count": conducting[1]}


def compare_seed(header, netlist, folder, vdd, seed, window, nominal_currents):
    """Rows and windows of one mismatch seed's trim, as the mismatch bench makes it, on both cells."""
    varied = phases.offset_netlist(netlist, phases.seed_offsets(netlist, seed, (*phases.CORE_CELLS, "qbuf")))
    held = trim.dac_start(header, varied, vdd, trim.place(*window, trim.sixteenths(phases.RING_HZ)), folder, f"held{seed}")
    guess = phases.guessed_window(phases.held_currents(header, varied, vdd, held, folder / f"seed{seed}"),
                                    nominal_currents, window)
    dividers = [trim.Divider(header, varied, folder / f"seed{seed}" / cells, phases.RING_HZ, exact_counts=True,
                             cells=cells) for cells in ("whole", "conducting")]
    return compare_trim(f"seed {seed}", *dividers, lambda divider: divider.window_near(*guess, follow=True))


def pattern(count):
    return count is not None and abs(count) <= trim.PATTERN_COUNT


def reading(decision, count):
    if decision:
        return "locked"
    return f"not locked, count {count}" + (", a pattern" if pattern(count) else "")


def changed(rows):
    """The rows whose lock decision, or for a code that locks on neither, whose pattern reading differs."""
    for entry in rows:
        if entry["whole"] not in (0, 1) or entry["conducting"] not in (0, 1):
            raise measure.MeasureError(f"row {entry}: a decision is not 0 or 1")
    return [entry for entry in rows if entry["whole"] != entry["conducting"]
            or (not entry["whole"] and pattern(entry["whole_count"]) != pattern(entry["conducting_count"]))]


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows, windows, lines = [], {}, []

    def window_of(divider):
        return divider.window()

    # The trims at both frequencies side by side
    trims = {f_in: [trim.Divider(header, netlist, folder / f"{f_in / 1e6:.0f}" / cells, f_in, exact_counts=True,
                                 cells=cells) for cells in ("whole", "conducting")]
             for f_in in (lock_edges.F_IN, phases.RING_HZ)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda f_in: compare_trim(f"trim {f_in / 1e9:.2f}", *trims[f_in], window_of), trims))
    for f_in, (found, pair) in zip(trims, done):
        rows += found
        windows[f"trim {f_in / 1e9:.2f}"] = pair

    if os.environ.get("SIGNOFF_CORNER") == "tt":
        window = windows[f"trim {phases.RING_HZ / 1e9:.2f}"]["whole"]
        nominal = folder / "nominal"
        held = trim.dac_start(header, netlist, vdd, trim.place(*window, trim.sixteenths(phases.RING_HZ)), nominal, "held")
        currents = phases.held_currents(header, netlist, vdd, held, nominal)
        with ThreadPoolExecutor(max_workers=2) as pool:
            done = list(pool.map(lambda seed: compare_seed(header, netlist, folder / "seeds", vdd, seed, window,
                                                           currents), SEEDS))
        for seed, (found, pair) in zip(SEEDS, done):
            rows += found
            windows[f"seed {seed}"] = pair

    with open(folder / "decisions.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    moved = changed(rows)
    differing = [part for part, pair in windows.items() if pair["whole"] != pair["conducting"]]
    for part, pair in windows.items():
        lines.append(f"{part}: window {pair['whole']} whole, {pair['conducting']} conducting")
    for entry in moved:
        lines.append(f"{entry['part']} at {entry['frequency_ghz']} GHz and {entry['step_ps']} ps, code {entry['code']}: "
                     f"{reading(entry['whole'], entry['whole_count'])} on the whole cells, "
                     f"{reading(entry['conducting'], entry['conducting_count'])} on the conducting cells")
    counted = [entry for entry in rows if entry["whole_count"] is not None and entry["conducting_count"] is not None]
    lines += [f"decisions = {len(rows)}", f"decisions_changed = {len(moved)}", f"windows_changed = {len(differing)}",
              f"counts_compared = {len(counted)}",
              f"counts_changed = {sum(entry['whole_count'] != entry['conducting_count'] for entry in counted)}",
              f"cpu_min = {spice.cpu_minutes():.2f}"]
    print("\n".join(lines))
    return 1 if moved or differing else 0


if __name__ == "__main__":
    sys.exit(main())
