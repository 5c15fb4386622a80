"""ilfd bench: trims at 5.6 and 6.4 GHz as the logic and its host do, then each placed code's lock edges by
bisection on held frequencies."""

import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elvquad import divider as lock_edges
from elvquad import measure, spice, trim

# The drift edges lay 0.52 to 1.2 GHz inside their stretch limits at every corner (commit 2b6bcb6), so
# they are found to 80 MHz at the trim's own step
DRIFT_RESOLUTION = 80e6
DEBUG_RESOLUTION = 50e6
DRIFT_STEP = trim.LOCK_STEP

# The logic trims at 16 times its reference, so the placed code is judged at both ends of 350 to 400 MHz
REFERENCE_ENDS = {"350": 16 * 350e6, "400": 16 * 400e6}

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "elvquad.limits.toml"


def row_limit(name, bound):
    """A row's limit from the sign-off's limits file, in Hz."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise measure.MeasureError(f"no {bound} limit for {name} in {LIMITS.name}")
    return float(rows[0][bound]) * 1e9


def trimmed(header, netlist, folder, f_in):
    """The logic's trim at f_in: the divider's runs there, the window and the code placed as the host sets
    PLACE_SIXTEENTHS for that reference, which must lock."""
    # The codes beyond the window print their counts, so this divider's lock tests all run to their count
    divider = trim.Divider(header, netlist, folder, f_in, exact_counts=True)
    low, high = divider.window()
    code = trim.place(low, high, trim.sixteenths(f_in))
    with open(folder / "trim.log", "a") as log:
        log.write(f"{f_in / 1e9:.3f} GHz: coarse {divider.coarse_code}, anchor {divider.anchor_code}, "
                  f"lock window {low} to {high}, placed {code}\n")
    if not divider.locked(code):
        raise measure.MeasureError(f"placed code {code} does not lock at {f_in / 1e9:.3f} GHz")
    return divider, low, high, code


def main():
    header, netlist, folder = spice.bench_context()
    debug = bool(os.environ.get("ELVQUAD_DEBUG"))
    resolution = DEBUG_RESOLUTION if debug else lock_edges.RESOLUTION
    # The drift edges feed stretch rows only, so the sign-off leaves them out and make ilfd-drift runs
    # them (ELVQUAD_DRIFT)
    drift = bool(os.environ.get("ELVQUAD_DRIFT")) and not debug
    # ELVQUAD_VB_BYPASS_FF puts another bypass on vb, to see what its ripple does to the edges (make ilfd-bypass)
    bypass = os.environ.get("ELVQUAD_VB_BYPASS_FF")
    if bypass:
        netlist = trim.with_bypass(netlist, float(bypass) * 1e-15)

    # Coarse trim, anchor, window and placement at both ends of the reference range, side by side
    ends = list(REFERENCE_ENDS.items())
    with ThreadPoolExecutor(max_workers=lock_edges.WORKERS) as pool:
        trims = dict(zip(REFERENCE_ENDS, pool.map(lambda end: trimmed(header, netlist, folder, end[1]), ends)))

    # Lock edges of each placed code once, searched from a frequency where it was placed, and with the
    # code held at the far temperature. The short debug run takes the edges to 50 MHz at the trim's
    # step alone.
    codes = {}
    for name, f_in in ends:
        divider, _, _, code = trims[name]
        if code not in codes:
            codes[code] = lock_edges.Edges(header, netlist, folder, code, resolution=resolution,
                                           finish_step=None if debug else lock_edges.EDGE_STEP, f_in=f_in)
            codes[code].start = divider
    searches = [(edges, upward) for edges in codes.values() for upward in (True, False)]
    if drift:
        searches += [(lock_edges.Edges(header, netlist, folder, code, lock_edges.far_temperature(header),
                                       DRIFT_RESOLUTION, DRIFT_STEP, None, f_in=edges.f_in), upward)
                     for code, edges in codes.items() for upward in (True, False)]
    with ThreadPoolExecutor(max_workers=lock_edges.WORKERS) as pool:
        found = list(pool.map(lambda search: search[0].edge(search[1]), searches))
    edges = {(search[0].code, search[0].temperature, search[1]): frequency for search, frequency in zip(searches, found)}

    # The placed code at each end
    figures = {}
    for name, f_in in ends:
        divider, low, high, code = trims[name]
        lock_max, lock_min = edges[code, None, True], edges[code, None, False]
        span, centre = lock_max - lock_min, 0.5 * (lock_max + lock_min)
        lower_slope, upper_slope = lock_edges.slopes(lock_min, lock_max, code, low, high, f_in)
        figures[name] = {"lock_min": lock_min, "lock_max": lock_max, "range": 100 * span / centre,
                         "fom": (span / 1e9) / (divider.power[code] * 1e3)}
        print(f"lock_min_{name}_ghz = {lock_min / 1e9:.4f}")
        print(f"lock_max_{name}_ghz = {lock_max / 1e9:.4f}")
        print(f"trim_code_{name} = {code}")
        print(f"window_low_{name} = {low}")
        print(f"window_high_{name} = {high}")
        print(f"range_{name}_pct = {figures[name]['range']:.2f}")
        print(f"fom_{name}_ghz_per_mw = {figures[name]['fom']:.2f}")
        print(f"vb_ripple_{name}_mv = {divider.ripple[code] * 1e3:.2f}")
        print(f"parked_ratio_{name} = {divider.free_running(code) / (centre / trim.RATIO):.4f}")
        print(f"lower_slope_{name}_ghz = {lower_slope / 1e9:.4f}")
        print(f"upper_slope_{name}_ghz = {upper_slope / 1e9:.4f}")
        print(f"centring_fraction_{name} = {lower_slope / (lower_slope + upper_slope):.4f}")
        # The window search already tested the first failing code on each side
        for side, beyond in (("low", low - 1), ("high", high + 1)):
            print(f"beyond_{side}_{name}_pattern = {int(divider.pattern(beyond))}")
            print(f"beyond_{side}_{name}_count = {divider.counts[beyond]}")
        for side, upward in (("min", False), ("max", True)):
            slip = codes[code].slips.get(upward)
            if slip is not None:
                print(f"chirp_slip_{side}_{name}_ghz = {slip / 1e9:.4f}")

    # The rows after trim hold at both ends, so each takes the worse of the two
    lock_min = max(figure["lock_min"] for figure in figures.values())
    lock_max = min(figure["lock_max"] for figure in figures.values())
    print(f"lock_min_ghz = {lock_min / 1e9:.4f}")
    print(f"lock_max_ghz = {lock_max / 1e9:.4f}")
    print(f"range_pct = {min(figure['range'] for figure in figures.values()):.2f}")
    print(f"fom_ghz_per_mw = {min(figure['fom'] for figure in figures.values()):.2f}")
    print(f"spare_low_ghz = {(row_limit('ilfd_low', 'max') - lock_min) / 1e9:.4f}")
    print(f"spare_high_ghz = {(lock_max - row_limit('ilfd_high', 'min')) / 1e9:.4f}")

    if bypass:
        print(f"vb_bypass_ff = {float(bypass):g}")
    if debug:
        print("debug run: drift edges left out, edges to 50 MHz at the trim's step", file=sys.stderr)
    if drift:
        far = lock_edges.far_temperature(header)
        print(f"drift_lock_min_ghz = {max(edges[code, far, False] for code in codes) / 1e9:.4f}")
        print(f"drift_lock_max_ghz = {min(edges[code, far, True] for code in codes) / 1e9:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
