"""Contribution table: each device of the divider, its DAC and buffer and both converters at +1 sigma alone.

The nominal divider is trimmed by the anchored rule, and the code is then held at its placed code
(the long form adds two codes either side). At each held code every device gets its own phases run
with one sigma on its threshold and every other device nominal, and its move is the run's phase
spacings and duties less the nominal run's at that code. The root sum of squares of the moves over
the devices of a group, component by component, is that group's spread for one sigma.
"""

import csv
import json
import os
import sys
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from elvquad import measure, phases, spice, trim

Device = namedtuple("Device", "group cell instance name fins")

# cell, instance in the phases deck, group
PLACES = (("ilfd", "ilfd", "core"), ("injbuf", "injbuf", "core"), ("trimdac", "trimdac", "core"),
          ("qbuf", "qbuf_i", "converters"), ("qbuf", "qbuf_q", "converters"))
GROUPS = ("core", "converters")

# instances and codes from the placed one
FORMS = {"short": (("ilfd", "injbuf"), (0,)),
         "long": (tuple(instance for _, instance, _ in PLACES), (-2, -1, 0, 1, 2))}

SPACINGS = ("spacing_0_90_deg", "spacing_90_180_deg", "spacing_180_270_deg", "spacing_270_0_deg")
DUTIES = tuple(f"duty_{phase}_pct" for phase in phases.PHASES)
COMPONENTS = SPACINGS + DUTIES
NOMINAL = "nominal"
TABLE = "contributions.txt"
STATUS = "contributions.json"
RUN = ("settle_ns", "cpu_s")


# Devices and codes

def form(name):
    """Instances and code offsets of the short or long form."""
    if name not in FORMS:
        raise ValueError(f"ELVQUAD_CONTRIBUTIONS={name}: short or long")
    return FORMS[name]


def label(device):
    return f"{device.instance}.{device.name}"


def device_list(netlist, instances, only=None):
    """Devices of the named instances in netlist order, or those of them that only names.

    only is a comma list of instances (ilfd) and devices (ilfd.NMtail). A name that matches nothing
    is an error.
    """
    found = [Device(group, cell, instance, name, fins)
             for cell, instance, group in PLACES if instance in instances
             for name, fins in phases.devices(netlist, cell)]
    if not only:
        return found
    wanted = {word.strip().lower() for word in only.split(",") if word.strip()}
    kept = [device for device in found if {device.instance.lower(), label(device).lower()} & wanted]
    unknown = wanted - {label(device).lower() for device in found} - {device.instance.lower() for device in found}
    if unknown or not kept:
        raise ValueError(f"ELVQUAD_CONTRIBUTIONS_DEVICES: no device {sorted(unknown) or sorted(wanted)} in this form")
    return kept


def held_codes(placed, steps):
    codes = [placed + step for step in steps]
    if not all(0 <= code < 1 << trim.BITS for code in codes):
        raise trim.TrimError(f"codes {codes} around placed code {placed} leave the code range")
    return codes


def offsets(netlist, device):
    """Offsets for offset_netlist with one sigma on device and none on the rest of its cell; none for the nominal run."""
    if device is None:
        return {}
    values = {name: 0.0 for name, _ in phases.devices(netlist, device.cell)}
    values[device.name] = phases.sigma(device.fins)
    return {(device.cell, device.instance): values}


# One run

def components(data, vdd, settle_ns):
    """Phase spacings and duties of a phases run that passes the mismatch bench's lock and settling checks."""
    phases.phase_figures(data, vdd, settle_ns)
    start = settle_ns * 1e-9
    clocks = [data[name] for name in phases.PHASES]
    spacing, _ = measure.spacings(data["time"], clocks, vdd / 2, start)
    duty = measure.duties(data["time"], clocks, vdd / 2, start)
    return dict(zip(COMPONENTS, (float(value) for value in (*spacing, *duty))))


def run(header, netlist, folder, vdd, code, vb, device=None):
    name = NOMINAL if device is None else label(device)
    folder = Path(folder) / f"code{code:02d}" / name
    folder.mkdir(parents=True, exist_ok=True)
    spent = phases.cpu_seconds()
    varied = phases.offset_netlist(netlist, offsets(netlist, device))

    # The DAC's own devices move vb, which the deck starts at its operating point
    if device is not None and device.cell == "trimdac":
        vb = trim.dac_start(header, varied, vdd, code, folder, "bias")

    values, settle_ns = phases.settled_phases(header, varied, folder, vdd, code, vb, components)
    result = {"code": code, "device": name, **values, "settle_ns": settle_ns, "cpu_s": phases.cpu_seconds() - spent}
    (folder / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def attempt(header, netlist, folder, vdd, code, vb, device=None):
    """One run's figures, or the reason it gave none."""
    try:
        return run(header, netlist, folder, vdd, code, vb, device)
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        return {"code": code, "device": NOMINAL if device is None else label(device), "error": str(error)}


# Table

def move(nominal, result):
    """Signed move of every component of result from the nominal run's."""
    missing = [name for source in (nominal, result) for name in COMPONENTS
               if not isinstance(source.get(name), (int, float)) or not np.isfinite(source[name])]
    if missing:
        raise measure.MeasureError(f"no {', '.join(sorted(set(missing)))}")
    return {name: result[name] - nominal[name] for name in COMPONENTS}


def root_sum_square(moves):
    """Root sum of squares over the moves, component by component."""
    if not moves:
        raise measure.MeasureError("no moves to sum")
    return {name: float(np.sqrt(sum(moved[name] ** 2 for moved in moves))) for name in COMPONENTS}


def figures(sums):
    """The largest spacing and the largest duty component: a code's quadrature and duty figure."""
    return max(sums[name] for name in SPACINGS), max(sums[name] for name in DUTIES)


def table(devices, codes, results):
    """Moves by code and device, and root sums of squares by group at each code.

    results is a list of run results, each with code and device. A device without a move is kept
    with its reason and left out of its sums, which then count it as missing.
    """
    found = {(result["code"], result["device"]): result for result in results}
    rows, sums = [], {}
    for code in codes:
        nominal = found.get((code, NOMINAL), {"error": "no run"})
        rows.append({"code": code, "kind": NOMINAL, "device": NOMINAL,
                     **({"error": nominal["error"]} if "error" in nominal else
                        {name: nominal.get(name) for name in (*COMPONENTS, *RUN)})})
        moves = {group: [] for group in GROUPS}
        missing = {group: 0 for group in GROUPS}
        for device in devices:
            row = {"code": code, "kind": "move", "group": device.group, "device": label(device), "fins": device.fins,
                   "delvtrand_mv": phases.sigma(device.fins) * 1e3}
            result = found.get((code, label(device)), {"error": "no run"})
            try:
                if "error" in nominal:
                    raise measure.MeasureError(f"nominal run: {nominal['error']}")
                if "error" in result:
                    raise measure.MeasureError(result["error"])
                moved = move(nominal, result)
            except measure.MeasureError as error:
                rows.append(row | {"error": str(error)})
                missing[device.group] += 1
                continue
            moves[device.group].append(moved)
            rows.append(row | moved | {name: result.get(name) for name in RUN})

        present = [group for group in GROUPS if any(device.group == group for device in devices)]
        for group in (*present, "total"):
            members = present if group == "total" else [group]
            collected = [moved for name in members for moved in moves[name]]
            lost = sum(missing[name] for name in members)
            total = root_sum_square(collected) if collected else None
            sums[(code, group)] = {"sums": total, "devices": len(collected), "missing": lost}
            row = {"code": code, "kind": "rss", "group": group, "device": f"sum of {len(collected)}"}
            if total is None:
                rows.append(row | {"error": f"{lost} missing, no sum"})
                continue
            quad, duty = figures(total)
            rows.append(row | total | {"quad_deg": quad, "duty_pct": duty}
                        | ({"error": f"{lost} missing"} if lost else {}))
    return rows, sums


# Output

COLUMNS = ["code", "kind", "group", "device", "fins", "delvtrand_mv", *COMPONENTS, "quad_deg", "duty_pct", "settle_ns",
           "cpu_s", "error"]


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.5f}" if isinstance(value, float) else value) for name, value in row.items()})


def text(rows, placed):
    heading = (f"{'device':<22}{'fins':>5}{'mV':>7}" + "".join(f"{name:>9}" for name in ("0-90", "90-180", "180-270", "270-0"))
               + "".join(f"{name:>9}" for name in phases.PHASES) + f"{'quad':>8}{'duty':>8}")
    lines = []
    for row in rows:
        if row["kind"] == NOMINAL:
            lines += ["", f"code {row['code']}{' (placed)' if row['code'] == placed else ''}: degrees and %, "
                          "each device's move from the nominal run", heading]
        name = row["device"] if row["kind"] != "rss" else f"rss {row['group']}"
        line = f"{name:<22}{row.get('fins', ''):>5}" + (f"{row['delvtrand_mv']:>7.2f}" if "delvtrand_mv" in row else " " * 7)
        if all(isinstance(row.get(name), (int, float)) for name in COMPONENTS):
            sign = "+" if row["kind"] == "move" else ""
            line += "".join(f"{row[name]:>{sign}9.3f}" for name in COMPONENTS)
            if "quad_deg" in row:
                line += f"{row['quad_deg']:>8.3f}{row['duty_pct']:>8.3f}"
        if row.get("error"):
            line += f"  {row['error']}"
        lines.append(line)
    return "\n".join(lines)


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])
    instances, steps = form(os.environ.get("ELVQUAD_CONTRIBUTIONS"))
    devices = device_list(netlist, instances, os.environ.get("ELVQUAD_CONTRIBUTIONS_DEVICES"))

    # Nominal placed code by the anchored trim, and vb's start at each held code
    low, high = trim.Divider(header, netlist, folder / NOMINAL, phases.RING_HZ).window()
    placed = trim.place(low, high, trim.sixteenths(phases.RING_HZ))
    codes = held_codes(placed, steps)
    vb = {code: trim.dac_start(header, netlist, vdd, code, folder / NOMINAL, f"bias_{code:02d}") for code in codes}

    tasks = [(code, None) for code in codes] + [(code, device) for code in codes for device in devices]
    with ProcessPoolExecutor(max_workers=min(phases.jobs(), len(tasks))) as pool:
        futures = [pool.submit(attempt, header, netlist, folder, vdd, code, vb[code], device) for code, device in tasks]
        results = [future.result() for future in futures]
    rows, sums = table(devices, codes, results)
    write_csv(folder / "contributions.csv", rows)
    lines = [text(rows, placed), ""]

    # Every run without figures is named with its reason, and fails the bench at its end
    failed = [row for row in rows if row["kind"] != "rss" and row.get("error")]
    lines += [f"code {row['code']} {row['device']} gave no figures: {row['error']}" for row in failed]
    lines += [f"window_low = {low}", f"window_high = {high}", f"placed_code = {placed}", f"devices = {len(devices)}",
              f"runs = {len(results)}", f"runs_failed = {sum('error' in result for result in results)}",
              f"moves_missing = {sum(row['kind'] == 'move' for row in failed)}"]

    # A sum with a device missing is no figure
    for (code, group), entry in sums.items():
        if entry["sums"] is None or entry["missing"]:
            continue
        quad, duty = figures(entry["sums"])
        where = "" if code == placed else f"_code{code}"
        prefix = "" if group == "total" else f"{group}_"
        lines += [f"{prefix}quad_rss_deg{where} = {quad:.4f}", f"{prefix}duty_rss_pct{where} = {duty:.4f}"]
    # The pool's workers have ended, so their ngspice runs count among this process's children
    lines.append(f"cpu_min = {spice.cpu_minutes():.2f}")
    print("\n".join(lines))
    (folder / TABLE).write_text("\n".join(lines) + "\n")
    (folder / STATUS).write_text(json.dumps({"failed": len(failed), "placed_code": placed}) + "\n")
    return 1 if failed else 0


def report(folder):
    """Print the table that a finished run left in folder; 0 when every device gave its move.

    make prints the table this way after the run. A run that stopped before its end left no status,
    and that fails.
    """
    folder = Path(folder)
    try:
        failed = json.loads((folder / STATUS).read_text())["failed"]
        printed = (folder / TABLE).read_text()
        if not isinstance(failed, int) or failed < 0:
            raise ValueError(f"failed = {failed}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"no finished contribution table in {folder} ({error}), see command.log there", file=sys.stderr)
        return 1
    print(printed, end="")
    if failed:
        print(f"{failed} entries gave no figures", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    # Under signoff the script runs the table, and given a run folder it prints the table left there
    if len(sys.argv) > 2:
        sys.exit("usage: python3 -m benches.contributions [RUN_FOLDER]")
    sys.exit(report(sys.argv[1]) if len(sys.argv) == 2 else main())
