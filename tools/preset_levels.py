"""The filter's five preset levels and its leakage into vctrl with every preset off, at each condition."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elvquad import kit, spice  # noqa: E402

FOLDER = kit.ROOT / "build" / "preset_levels"
EDGE_V = 0.025
NOMINAL_VDD = 0.7
CONDITIONS = {"tt": ("tt", None), "ss": ("ss", None), "ff": ("ff", None), "ss at 0 C": ("ss", 0),
              "ff at 105 C": ("ff", 105)}

# preset, preset_high, preset_low and preset_half for each level
LEVELS = {"centre": (1, 0, 0, 0), "high": (1, 1, 0, 0), "low": (1, 0, 1, 0), "half_high": (1, 1, 0, 1),
          "half_low": (1, 0, 1, 1)}

# vctrl held at VDD/2 and the window's edges with every preset off, where the pump would see the leakage
HELD = {"leak_centre": 0.0, "leak_high": EDGE_V, "leak_low": -EDGE_V}


class LevelError(RuntimeError):
    pass


def header(corner, temperature=None):
    text = kit.header(corner)
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {temperature}", text)
        if count != 1:
            raise LevelError(f"the {corner} header has no single .temp line")
    return text


def deck(corner, temperature=None):
    """Five filters preset to each level and left to settle, and three with the preset off and vctrl held."""
    vdd = kit.corners()[corner]["vdd"]
    lines = ["elvquad filter preset levels", header(corner, temperature), kit.cell_netlist(["lpf"]),
             "vsupply vdd 0 {vdd}", "vhigh on 0 {vdd}"]
    for name, bits in LEVELS.items():
        ports = " ".join("on" if bit else "0" for bit in bits)
        lines.append(f"x{name} v_{name} {ports} vdd 0 lpf")
    for name, offset in HELD.items():
        lines += [f"x{name} v_{name} 0 0 0 0 vdd 0 lpf", f"vm_{name} h_{name} v_{name} 0",
                  f"vh_{name} h_{name} 0 {vdd / 2 + offset:.6f}"]
    prints = [f"v(v_{name})" for name in LEVELS] + [f"i(vm_{name})" for name in HELD]
    lines += [".control", "op", f"print {' '.join(prints)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log, vdd):
    """Each level's offset from VDD/2 in volts, and each held node's leakage into vctrl in amperes. The meter
    carries current from the holding source into vctrl, so the filter's own leakage is its negative."""
    values = {}
    for name in LEVELS:
        found = re.findall(rf"(?im)^\s*v\(v_{name}\)\s*=\s*([-+0-9.eE]+)\s*$", log)
        if len(found) != 1:
            raise LevelError(f"{len(found)} values of v(v_{name}) in the log")
        values[name] = float(found[0]) - vdd / 2
    for name in HELD:
        found = re.findall(rf"(?im)^\s*i\(vm_{name}\)\s*=\s*([-+0-9.eE]+)\s*$", log)
        if len(found) != 1:
            raise LevelError(f"{len(found)} values of i(vm_{name}) in the log")
        values[name] = -float(found[0])
    if not values["low"] < values["half_low"] < values["centre"] < values["half_high"] < values["high"]:
        raise LevelError(f"levels out of order: {values}")
    return values


def measure(condition, folder=FOLDER):
    """One condition's figures from two operating points that agree within 0.01 mV and 0.01 nA."""
    corner, temperature = CONDITIONS[condition]
    vdd = kit.corners()[corner]["vdd"]

    def key(values):
        return [values[name] * 1e3 for name in LEVELS] + [values[name] * 1e9 for name in HELD]

    return spice.solve(deck(corner, temperature), folder, condition.replace(" ", "_"), lambda log: read(log, vdd), key,
                       0.01)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    print("condition    vdd_v  centre_mv  high_mv  low_mv  half_high_mv  half_low_mv  edge_target_mv  "
          "leak_na (vctrl at -25, 0, +25 mV)")
    for condition, (corner, _) in CONDITIONS.items():
        vdd = kit.corners()[corner]["vdd"]
        values = measure(condition, arguments.folder)
        target = EDGE_V * vdd / NOMINAL_VDD
        leaks = " ".join(f"{values[name] * 1e9:+.3f}" for name in ("leak_low", "leak_centre", "leak_high"))
        print(f"{condition:12s} {vdd:.3f}  {values['centre'] * 1e3:+8.3f}  {values['high'] * 1e3:+7.3f}  "
              f"{values['low'] * 1e3:+7.3f}  {values['half_high'] * 1e3:+12.3f}  {values['half_low'] * 1e3:+11.3f}  "
              f"{target * 1e3:14.3f}  {leaks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
