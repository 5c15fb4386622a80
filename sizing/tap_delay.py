"""The ring taps of ip/elvquad.sp alone: each tap's delay from inj and the second tap's lag behind the first
at the five conditions, into sizing/tables/tap_delay.csv."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elvquad import kit, measure, spice  # noqa: E402

TABLE = Path(__file__).resolve().parent / "tables" / "tap_delay.csv"
FOLDER = kit.ROOT / "build" / "sizing" / "tap_delay"
TOP = kit.ROOT / "ip" / "elvquad.sp"
KIT_NETLIST = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.sp"

# The corners, and the ring's slowest and fastest conditions
CONDITIONS = (("tt", "tt", None), ("ss", "ss", None), ("ff", "ff", None), ("ss_0", "ss", 0), ("ff_105", "ff", 105))
RING_HZ = (5.6e9, 6.4e9)
DRIVE_HZ = 6.0e9
INJ_EDGE = 10e-12
# Each logic input is taken as 1 fF, as the loop bench loads it
LOGIC_LOAD = 1e-15
CYCLES = 12
SKIP = 4
# inj low: the first inverter's output high, then alternate levels down each tap
START_LEVELS = {"ring_tap_b": "{vdd}", "ring_tap": "0", "ring_tap_1": "0", "ring_tap90": "{vdd}"}


def kit_cells(names):
    """The kit's subcircuits of the named cells and their parasitic parts, in the form of the OSDI models."""
    text = (kit.pdk_root() / KIT_NETLIST).read_text(errors="replace")
    bodies = {found[1]: found[0] for found in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    parts = []
    for name in names:
        wanted = [key for key in bodies if key == name or key.startswith(f"PM_{name}%")]
        if name not in wanted:
            raise spice.SimulationError(f"{name} is not in the kit's netlist")
        parts += [bodies[key] for key in sorted(wanted, key=lambda key: key == name)]
    text = re.sub(r"\n\+", " ", "\n".join(parts))
    text = re.sub(r"(?im)^M(\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+L=(\S+)\s+W=\S+\s+nfin=(\d+)",
                  r"NM\1 l=\2 nfin=\3", text)
    return text


def tap_lines():
    """The tap devices, capacitors and wire loads of the top level, by their names."""
    lines = [line for line in TOP.read_text().splitlines()
             if re.match(r"(?i)(xtap|ctap|cw_ring_tap)\w*\s", line)]
    if not any(line.lower().startswith("xtap") for line in lines):
        raise spice.SimulationError(f"no ring taps in {TOP.name}")
    return lines


def deck(corner, temperature):
    header = kit.header(corner)
    if temperature is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", header)
    cells = sorted(set(re.findall(r"(\w+_ASAP7_75t_R)", "\n".join(tap_lines()))))
    period = 1 / DRIVE_HZ
    lines = ["* ring taps alone", header, kit_cells(cells), "vsupply vdd 0 {vdd}", "vss vss 0 0",
             f"vinj inj 0 pulse(0 {{vdd}} {period / 2:.6g} {INJ_EDGE:.6g} {INJ_EDGE:.6g} {period / 2 - INJ_EDGE:.6g} "
             f"{period:.6g})",
             *tap_lines(),
             f"cload ring_tap 0 {LOGIC_LOAD:.6g}", f"cload90 ring_tap90 0 {LOGIC_LOAD:.6g}",
             # The operating point of the kit cells' parasitic netlists diverges here, so the run starts from
             # the logic levels that inj low gives
             ".ic " + " ".join(f"v({node})={level}" for node, level in START_LEVELS.items()),
             f".tran 0.2p {CYCLES * period:.6g} 0 0.5p uic",
             ".control", "run", "wrdata taps.dat v(inj) v(ring_tap) v(ring_tap90)", ".endc", ".end", ""]
    return "\n".join(lines)


def delays(data, vdd):
    """The first tap's delay from inj's like edges, and the lag from its rising and from its falling transitions to
    the second tap's next transition of either sense, each averaged over the later cycles, in seconds."""
    time, half = data["time"], vdd / 2
    start = SKIP / DRIVE_HZ
    period = 1 / DRIVE_HZ

    def after(sources, edges):
        return [min(edge for edge in edges if edge > source) - source for source in sources
                if source < time[-1] - period and any(edge > source for edge in edges)]

    def edges(name, rising):
        return measure.crossings(time, data[name], half, rising, start=start)

    second = np.sort(np.concatenate([edges("ring_tap90", rising) for rising in (True, False)]))
    found = {"tap": after(edges("inj", True), edges("ring_tap", True)) + after(edges("inj", False), edges("ring_tap", False)),
             "lag_rise": after(edges("ring_tap", True), second),
             "lag_fall": after(edges("ring_tap", False), second)}
    if any(len(values) < CYCLES - SKIP - 2 for values in found.values()):
        raise spice.SimulationError(f"too few edges: { {name: len(values) for name, values in found.items()} }")
    return {name: float(np.mean(values)) for name, values in found.items()}


def gap(lag, frequency):
    """The nearer distance, in ring cycles, from a transition of the first tap to one of the second."""
    folded = (lag * frequency) % 0.5
    return min(folded, 0.5 - folded)


def main():
    rows = []
    for name, corner, temperature in CONDITIONS:
        folder = FOLDER / name
        spice.run(deck(corner, temperature), folder, "taps", ["taps.dat"])
        data = spice.read_wrdata(folder / "taps.dat", ["inj", "ring_tap", "ring_tap90"])
        found = delays(data, kit.corners()[corner]["vdd"])
        row = {"condition": name, "tap_ps": 1e12 * found["tap"], "lag_rise_ps": 1e12 * found["lag_rise"],
               "lag_fall_ps": 1e12 * found["lag_fall"]}
        for frequency in RING_HZ:
            row[f"gap_cycles_{frequency / 1e9:.1f}ghz"] = min(gap(found[key], frequency) for key in ("lag_rise", "lag_fall"))
        rows.append(row)
        print(", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}" for key, value in row.items()))

    keys = list(rows[0])
    lines = ["# generated by sizing/tap_delay.py (python3 sizing/tap_delay.py from the repository root): ngspice transient "
             f"of the ring taps of ip/elvquad.sp alone, inj driven at {DRIVE_HZ / 1e9:.1f} GHz with {INJ_EDGE * 1e12:.0f} ps "
             f"edges, each tap into {LOGIC_LOAD * 1e15:.0f} fF, at vdd/2: the first tap's delay from inj, the lag from its "
             "rising and from its falling transitions to the second tap's next one, and the gap, the nearer distance "
             "in ring cycles at 5.6 and 6.4 GHz from a transition of one tap to one of the other",
             ",".join(keys)]
    lines += [",".join(row[key] if isinstance(row[key], str) else f"{row[key]:.4g}" for key in keys) for row in rows]
    TABLE.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
