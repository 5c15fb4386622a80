"""The ring's taps (ip/ringtap.sp) on the regulated ring at 5.6 and 6.4 GHz at the five conditions: their
spacing in ring cycles against the weights of the summing capacitors and the restore's fins, into
sizing/tables/tap_spacing.csv."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elvquad import kit, measure, ring, spice, taps  # noqa: E402

TABLE = Path(__file__).resolve().parent / "tables" / "tap_spacing.csv"
FOLDER = kit.ROOT / "build" / "sizing" / "tap_spacing"
TAP = kit.ROOT / "ip" / "ringtap.sp"
KIT_NETLIST = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.sp"

# The corners, and the ring's slowest and fastest conditions
CONDITIONS = (("tt", "tt", None), ("ss", "ss", None), ("ff", "ff", None), ("ss_0", "ss", 0), ("ff_105", "ff", 105))
TARGETS_HZ = (5.6e9, 6.4e9)
# Each sum's two capacitors add up to this, and the ratio is the smaller over the larger
TOTAL_FF = 2.0
RATIOS = (0.34, 0.36, 0.38, 0.40, 0.42)
# nmos and pmos fins of every restore stage, tried at the ratio of the drawn cell
FINS = ((1, 1), (2, 3), (3, 4))
# The frequency search: vctrl moves about 3 % of the ring a 10 mV, and stops at the window's edges
SEARCH_STEP_V = 0.010
SEARCH_RUNS = 3
PROCESSES = 2


def kit_cell(name):
    """One kit cell and its parasitic parts, in the form of the OSDI models."""
    text = (kit.pdk_root() / KIT_NETLIST).read_text(errors="replace")
    bodies = {found[1]: found[0] for found in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)}
    wanted = sorted((key for key in bodies if key == name or key.startswith(f"PM_{name}%")), key=lambda key: key == name)
    if name not in wanted:
        raise spice.SimulationError(f"{name} is not in the kit's netlist")
    text = re.sub(r"\n\+", " ", "\n".join(bodies[key] for key in wanted))
    return re.sub(r"(?im)^M(\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+L=(\S+)\s+W=\S+\s+nfin=(\d+)", r"NM\1 l=\2 nfin=\3", text)


def drawn():
    """The drawn cell's ratio and its restore's nmos and pmos fins; a cell without them raises."""
    text = TAP.read_text()
    major = re.search(r"(?m)^Cmajor ring2 sum \{([\d.]+)f\*cscale\}", text)
    minor = re.search(r"(?m)^Cminor ring1 sum \{([\d.]+)f\*cscale\}", text)
    nmos = re.search(r"(?m)^M1n first sum vss vss nmos_slvt l=20n nfin=(\d+)", text)
    pmos = re.search(r"(?m)^M1p first sum vdd vdd pmos_slvt l=20n nfin=(\d+)", text)
    if not (major and minor and nmos and pmos):
        raise spice.SimulationError(f"{TAP.name} has no Cmajor, Cminor, M1n or M1p in the drawn form")
    return float(minor[1]) / float(major[1]), (int(nmos[1]), int(pmos[1]))


def tap_netlist(ratio, fins):
    """ip/ringtap.sp with its sums at ratio and every restore stage at fins."""
    major, minor = TOTAL_FF / (1 + ratio), TOTAL_FF * ratio / (1 + ratio)
    text = TAP.read_text()
    text = re.sub(r"(?m)^(Cmajor\w*\s+\S+\s+\S+\s+)\{[\d.]+f", rf"\g<1>{{{major:.4f}f", text)
    text = re.sub(r"(?m)^(Cminor\w*\s+\S+\s+\S+\s+)\{[\d.]+f", rf"\g<1>{{{minor:.4f}f", text)
    text = re.sub(r"(?m)^(M\dn\w*\s.*?nfin=)\d+", rf"\g<1>{fins[0]}", text)
    text = re.sub(r"(?m)^(M\dp\w*\s.*?nfin=)\d+", rf"\g<1>{fins[1]}", text)
    return re.sub(r"(?im)^m(?=\S)", "NM", text)


def header(corner, temperature):
    text = kit.header(corner)
    return text if temperature is None else re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)


def operating_point(head, netlist, folder, target):
    """A band and vctrl that put the ring near target: the band whose frequency at VDD/2 is nearest, then a
    secant search on vctrl inside the calibration window."""
    vdd = ring.supply(head)
    centre = vdd / 2
    found = {}

    def at_centre(band):
        if band not in found:
            found[band] = ring.ring_frequency(head, netlist, folder, band, centre, f"band{band}")
        return found[band]

    band = 4
    while True:
        step = 1 if at_centre(band) > target else -1
        if not 0 <= band + step <= 7:
            break
        if (at_centre(band + step) > target) != (step == 1):
            band = min((band, band + step), key=lambda code: abs(found[code] - target))
            break
        band += step
    points = [(centre, found[band])]
    vctrl = centre + (SEARCH_STEP_V if target > found[band] else -SEARCH_STEP_V)
    low, high = centre - ring.HALF_WINDOW_V, centre + ring.HALF_WINDOW_V
    for attempt in range(SEARCH_RUNS):
        points.append((vctrl, ring.ring_frequency(head, netlist, folder, band, vctrl, f"band{band}_{attempt}")))
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            break
        vctrl = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), low), high)
        if vctrl == v1:
            break
    return band, min(points[1:], key=lambda point: abs(point[1] - target))[0]


def metered(deck):
    """A tapped ring deck with the taps on a supply of their own, whose current is written last."""
    deck = deck.replace("xtap ring1 ring2 ring_tap ring_tap90 vdd 0 ringtap",
                        "xtap ring1 ring2 ring_tap ring_tap90 vtap 0 ringtap\nvtapmeter vdd vtap 0")
    return re.sub(r"(?m)^(wrdata .*)$", r"\1 i(vtapmeter)", deck)


def tapped(head, folder, band, vctrl, ratio, fins, name):
    """One tapped run: the ring's frequency, the taps' spacing and their mean supply current."""
    vdd = ring.supply(head)
    netlist = "\n".join([kit.cell_netlist(["bias", "reg", "vco", "injbuf"]), kit_cell("INVx2_ASAP7_75t_R"),
                         tap_netlist(ratio, fins)])
    step, stop = ring.run_plan((7.5e9, 5e9))
    deck = metered(ring.deck(head, netlist, vdd, band, vctrl, stop, f"{name}.dat", step_ps=step, tap=True))
    spice.run(deck, folder, name, [f"{name}.dat"])
    data = spice.read_wrdata(Path(folder) / f"{name}.dat", ["inj", "vreg", *ring.TAP_VECTORS, "itap"])
    start = ring.SETTLE_NS * 1e-9
    edges = measure.crossings(data["time"], data["inj"], vdd / 2, True, start=start)
    found = taps.spacing(data["time"], data["ring_tap"], data["ring_tap90"], vdd / 2, start=start)
    found["ring_ghz"] = measure.settled_frequency(edges) / 1e9
    found["tap_ua"] = 1e6 * measure.mean_value(data["time"], data["itap"], start, data["time"][-1])
    return found


def condition_rows(condition):
    name, corner, temperature = condition
    head = header(corner, temperature)
    folder = FOLDER / name
    plain = "\n".join([kit.cell_netlist(["bias", "reg", "vco", "injbuf"]), kit_cell("INVx2_ASAP7_75t_R")])
    ratio, fins = drawn()
    trials = [(ratio, pair) for pair in FINS] + [(value, fins) for value in RATIOS if abs(value - ratio) > 0.005]
    rows = []
    for target in TARGETS_HZ:
        band, vctrl = operating_point(head, plain, folder, target)
        for index, (value, pair) in enumerate(trials):
            found = tapped(head, folder, band, vctrl, value, pair, f"tap{target / 1e9:.1f}_{index}")
            rows.append({"condition": name, "target_ghz": target / 1e9, "band": band, "vctrl_v": vctrl,
                         "ring_ghz": found["ring_ghz"], "nmos_fins": pair[0], "pmos_fins": pair[1], "ratio": value,
                         "least_cycles": found["least"], "greatest_cycles": found["greatest"],
                         "widest_cycles": found["widest"], "tap_ua": found["tap_ua"]})
            print(", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                            for key, value in rows[-1].items()), flush=True)
    return rows


def main():
    with ThreadPoolExecutor(PROCESSES) as pool:
        rows = [row for found in pool.map(condition_rows, CONDITIONS) for row in found]
    keys = list(rows[0])
    lines = ["# generated by sizing/tap_spacing.py (python3 sizing/tap_spacing.py from the repository root): ngspice "
             "transient of the regulated ring with its buffer and ip/ringtap.sp, each tap into 1 fF, at a band and "
             "vctrl that put the ring near 5.6 and 6.4 GHz at each condition, with every restore stage at nmos_fins "
             "and pmos_fins and each sum's capacitors (2 fF together) at ratio, the smaller over the larger: the "
             "least and greatest gap in ring cycles from a transition of one tap to the next of the other, the "
             "widest stretch between two transitions of one tap, and both taps' mean supply current",
             ",".join(keys)]
    lines += [",".join(f"{row[key]:.4g}" if isinstance(row[key], float) else str(row[key]) for key in keys)
              for row in rows]
    TABLE.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
