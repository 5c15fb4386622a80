"""Trim DAC steps over the mismatch bench's seeds, and its nominal tail current per code against the binary DAC."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elvquad import kit, measure, phases, spice, trim  # noqa: E402
from elvquad.spice import agreeing, solve  # noqa: E402,F401

CORNERS = ("tt", "ss", "ff")
CODES = 1 << trim.BITS
TAIL_FINS = 64
# Every seed's DAC is held at its own vb of this code while its steps are read, as the mismatch
# bench holds it at the placed code's
HELD_CODE = 16
MAX_DEVIATION = 0.02
REFERENCE = kit.ROOT / "sizing" / "tables" / "trimdac_binary.csv"
FOLDER = kit.ROOT / "build" / "dac_steps"
# The netlist needs qbuf because offset_netlist always makes the converters' copies
CELLS = ("bias", "trimdac", "qbuf")
# Operating points of the 32-DAC decks are solved by spice.solve, two of three solvers agreeing within these
AGREE_A = 0.25e-6
AGREE_V = 0.25e-3


# Decks

def free_deck(header, netlist, vdd):
    """Every code's DAC on its own replica and supply, with a 64-fin tail stand-in at vds = vgs on each vb."""
    lines = ["elvquad trim DAC on its replica at every code", header.rstrip(), netlist.rstrip(),
             "vsupply vdd 0 {vdd}"]
    for code in range(CODES):
        lines += [f"iiref{code} vdd iref{code} 10u",
                  f"xbias{code} iref{code} vdd vdd idac{code} vdd 0 bias",
                  f"vdac{code} vdac{code} 0 {{vdd}}",
                  f"xtrimdac{code} " + " ".join(f"t{code}_{bit}" for bit in range(trim.BITS))
                  + f" vb{code} idac{code} vdac{code} 0 trimdac",
                  f"eprobe{code} probe_supply{code} 0 vb{code} 0 1",
                  f"vprobe{code} probe_supply{code} probe{code} 0",
                  f"Nprobe{code} probe{code} vb{code} 0 0 nmos_lvt l=20n nfin={TAIL_FINS}"]
        lines += [f"vt{code}_{bit} t{code}_{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(trim.BITS)]
    lines += [".control", "op"]
    for code in range(CODES):
        lines += [f"print v(vb{code})", f"print i(vprobe{code})", f"print i(vdac{code})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _values(log, pattern):
    found = {int(code): float(value) for code, value in
             re.findall(rf"(?im)^\s*{pattern}\s*=\s*([-+0-9.eE]+)\s*$", log)}
    if sorted(found) != list(range(CODES)) or not all(np.isfinite(value) for value in found.values()):
        raise measure.MeasureError(f"{pattern} for codes {sorted(found)}")
    return np.array([found[code] for code in range(CODES)])


def free_figures(log):
    """vb, the tail stand-in's current and the DAC's own supply current by code, from the log of free_deck."""
    figures = {"vb_v": _values(log, r"v\(vb(\d+)\)"),
               "tail_ua": 1e6 * _values(log, r"i\(vprobe(\d+)\)"),
               "dac_ua": -1e6 * _values(log, r"i\(vdac(\d+)\)")}
    if np.any(figures["tail_ua"] <= 0) or np.any(figures["dac_ua"] <= 0):
        raise measure.MeasureError("a tail or DAC current that is not positive")
    return figures


def vb_of(figures):
    return figures["vb_v"]


# Figures

def deviation(values, reference):
    """Largest relative deviation of values from reference by code, signed, and its code."""
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if values.shape != (CODES,) or reference.shape != (CODES,):
        raise measure.MeasureError(f"{values.shape} values against {reference.shape} reference values")
    if not np.all(np.isfinite(values)) or not np.all(reference > 0):
        raise measure.MeasureError("a value is not finite or a reference is not positive")
    ratio = values / reference - 1
    code = int(np.argmax(np.abs(ratio)))
    return float(ratio[code]), code


def worst_step(results, key):
    """The result with the smallest step under key ("step", "code") over the seeds."""
    if not results:
        raise measure.MeasureError("no seed")
    for result in results:
        value = result.get(key, (np.nan, None))[0]
        if not np.isfinite(value):
            raise measure.MeasureError(f"seed {result.get('seed')}: no {key}")
    return min(results, key=lambda result: result[key][0])


def read_reference(path=REFERENCE):
    """The binary DAC's figures by corner, each an array over the codes."""
    path = Path(path)
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        try:
            corner, code = row["corner"], int(row["code"])
            values = {name: float(row[name]) for name in ("vb_v", "tail_ua", "dac_ua")}
        except (KeyError, TypeError, ValueError) as error:
            raise measure.MeasureError(f"{path}: garbled row {row}: {error}") from None
        table.setdefault(corner, {})[code] = values
    reference = {}
    for corner, codes in table.items():
        if sorted(codes) != list(range(CODES)):
            raise measure.MeasureError(f"{path}: {corner} has codes {sorted(codes)}")
        reference[corner] = {name: np.array([codes[code][name] for code in range(CODES)])
                             for name in ("vb_v", "tail_ua", "dac_ua")}
    return reference


# Runs

def corner_context(corner, netlist):
    return kit.header(corner), netlist, float(kit.corners()[corner]["vdd"])


def run_seed(corner, netlist, seed):
    """One seed's free operating points and its held steps, at one corner."""
    header, netlist, vdd = corner_context(corner, netlist)
    folder = FOLDER / corner / f"seed{seed:02d}"
    varied = phases.offset_netlist(netlist, phases.seed_offsets(netlist, seed, ("bias", "trimdac")))
    free = solve(free_deck(header, varied, vdd), folder, "free", free_figures, vb_of, AGREE_V)
    held = solve(phases.dac_deck(header, varied, vdd, free["vb_v"][HELD_CODE]), folder, "held",
                 phases.dac_currents, np.asarray, AGREE_A)
    step, code = phases.smallest_step(held)
    vb_step, vb_code = phases.smallest_step(free["vb_v"])
    return {"seed": seed, "step": (step * 1e6, code), "vb_step": (vb_step * 1e3, vb_code)}


def run_nominal(corner, netlist):
    header, netlist, vdd = corner_context(corner, netlist)
    return solve(free_deck(header, netlist, vdd), FOLDER / corner / "nominal", "free", free_figures, vb_of, AGREE_V)


def netlist_at(commit=None):
    """The cells with the N prefix, with trimdac from commit when given."""
    netlist = kit.cell_netlist(CELLS)
    if commit is None:
        return netlist
    text = subprocess.run(["git", "show", f"{commit}:ip/trimdac.sp"], cwd=kit.ROOT, check=True,
                          capture_output=True, text=True).stdout
    text = re.sub(r"(?im)^m(?=\S)", "NM", text)
    lines, start, stop = phases.subcircuit(netlist, "trimdac")
    return "\n".join(lines[:start] + text.strip().splitlines() + lines[stop + 1:]) + "\n"


def write_reference(commit):
    netlist = netlist_at(commit)
    with ProcessPoolExecutor(max_workers=phases.jobs()) as pool:
        nominal = dict(zip(CORNERS, pool.map(run_nominal, CORNERS, [netlist] * len(CORNERS))))
    lines = [f"# generated by sizing/dac_steps.py (python3 sizing/dac_steps.py --reference {commit}): "
             f"ip/trimdac.sp of commit {commit} at every code, vb on its own replica, tail_ua a 64-fin "
             f"nmos_lvt at vds = vgs = vb, dac_ua the cell's own supply current",
             "corner,code,vb_v,tail_ua,dac_ua"]
    for corner in CORNERS:
        figures = nominal[corner]
        lines += [f"{corner},{code},{figures['vb_v'][code]:.6f},{figures['tail_ua'][code]:.4f},"
                  f"{figures['dac_ua'][code]:.4f}" for code in range(CODES)]
    REFERENCE.write_text("\n".join(lines) + "\n")
    print(f"wrote {REFERENCE.relative_to(kit.ROOT)}")


def check():
    """Print each corner's smallest steps and the tail current against the reference; False on a miss."""
    reference = read_reference()
    netlist = netlist_at()
    seeds = range(1, phases.SEEDS + 1)
    with ProcessPoolExecutor(max_workers=phases.jobs()) as pool:
        nominal = dict(zip(CORNERS, pool.map(run_nominal, CORNERS, [netlist] * len(CORNERS))))
        futures = {corner: [pool.submit(run_seed, corner, netlist, seed) for seed in seeds] for corner in CORNERS}
        results = {corner: [future.result() for future in futures[corner]] for corner in CORNERS}

    good = True
    for corner in CORNERS:
        figures, binary = nominal[corner], reference[corner]
        print(f"{corner}: code, tail stand-in uA, binary DAC's uA, ratio, vb V, binary DAC's vb V, DAC's own uA")
        for code in range(CODES):
            print(f"{corner} {code:2d} {figures['tail_ua'][code]:8.2f} {binary['tail_ua'][code]:8.2f} "
                  f"{figures['tail_ua'][code] / binary['tail_ua'][code]:6.4f} {figures['vb_v'][code]:.4f} "
                  f"{binary['vb_v'][code]:.4f} {figures['dac_ua'][code]:7.2f}")
        off, off_code = deviation(figures["tail_ua"], binary["tail_ua"])
        step = worst_step(results[corner], "step")
        vb_step = worst_step(results[corner], "vb_step")
        print(f"{corner}_tail_deviation_pct = {100 * off:.3f}")
        print(f"{corner}_tail_deviation_code = {off_code}")
        print(f"{corner}_min_step_ua = {step['step'][0]:.4f}")
        print(f"{corner}_min_step_seed = {step['seed']}")
        print(f"{corner}_min_step_code = {step['step'][1]}")
        print(f"{corner}_min_vb_step_mv = {vb_step['vb_step'][0]:.4f}")
        print(f"{corner}_min_vb_step_seed = {vb_step['seed']}")
        print(f"{corner}_min_vb_step_code = {vb_step['vb_step'][1]}")
        good &= abs(off) <= MAX_DEVIATION and step["step"][0] > 0 and vb_step["vb_step"][0] > 0
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", metavar="COMMIT",
                        help=f"write {REFERENCE.relative_to(kit.ROOT)} from ip/trimdac.sp of COMMIT")
    arguments = parser.parse_args()
    if arguments.reference:
        write_reference(arguments.reference)
    elif not check():
        sys.exit("a step is not positive or the tail current is off the binary DAC's by more than "
                 f"{100 * MAX_DEVIATION:g} %")


if __name__ == "__main__":
    main()
