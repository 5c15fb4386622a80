"""ASAP7 corners, model headers and cell netlists for decks run outside signoff."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "elvquad.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise RuntimeError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner_name, seed=1):
    """Models, temperature and corner parameters, as signoff writes them for a command bench."""
    corner = corners()[corner_name]
    lines = [f"* {corner_name}",
             f".include {pdk_root() / 'asap7' / 'models' / 'ngspice' / MODEL_FILES[corner['process']]}",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def cell_netlist(names):
    """The named ip/ cells with the N prefix that the OSDI model needs."""
    parts = []
    for name in names:
        text = (ROOT / "ip" / f"{name}.sp").read_text()
        parts.append(re.sub(r"(?im)^m(?=\S)", "NM", text))
    return "\n".join(parts)


def spiceinit_lines():
    return ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {pdk_root() / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}"]


def driven_levels(levels, vdd, supply="vdd"):
    """Deck lines that bring each named control level through a kit inverter from a source at its complement."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name}_b 0 {0 if level else vdd}")
        lines.append(f"xin_{name} 0 {supply} {name}_b {name} INVx2_ASAP7_75t_R")
    return lines
