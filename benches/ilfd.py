"""ilfd bench: trims at 6.05, 5.6 and 6.4 GHz as the logic does, then each placed code's lock edges by bisection
on held frequencies."""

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
    """The logic's trim at f_in: the divider's runs there, the window and the placed code, which must lock."""
    # The codes beyond the window print their counts, so this divider's lock tests all run to their count
    divider = trim.Divider(header, netlist, folder, f_in, exact_counts=True)
    low, high = divider.window()
    code = trim.place(low, high)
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
    # The drift edges feed stretch rows only and cost about a quarter of the bench, so the sign-off
    # leaves them out and make ilfd-drift runs them (ELVQUAD_DRIFT)
    drift = bool(os.environ.get("ELVQUAD_DRIFT")) and not debug
    # ELVQUAD_VB_BYPASS_FF puts another bypass on vb, to see what its ripple does to the edges (make ilfd-bypass)
    bypass = os.environ.get("ELVQUAD_VB_BYPASS_FF")
    if bypass:
        netlist = trim.with_bypass(netlist, float(bypass) * 1e-15)

    # Coarse trim, anchor, window and placement at 6.05 GHz and at both ends of the reference range
    frequencies = [lock_edges.F_IN] + list(REFERENCE_ENDS.values())
    with ThreadPoolExecutor(max_workers=lock_edges.WORKERS) as pool:
        trims = dict(zip(frequencies, pool.map(lambda f_in: trimmed(header, netlist, folder, f_in), frequencies)))
    divider, low, high, code = trims[lock_edges.F_IN]
    power = divider.power[code]

    # The window search already tested the first failing code on each side
    beyond = {"low": divider.pattern(low - 1), "high": divider.pattern(high + 1)}

    # Lock edges of each placed code, searched from the first trim frequency that placed it, and with
    # the 6.05 GHz code at the far temperature. The short debug run takes the edges to 50 MHz at the
    # trim's step alone.
    codes = {}
    for f_in in frequencies:
        placed = trims[f_in][3]
        if placed not in codes:
            codes[placed] = lock_edges.Edges(header, netlist, folder, placed, resolution=resolution,
                                             finish_step=None if debug else lock_edges.EDGE_STEP, f_in=f_in)
            codes[placed].start = trims[f_in][0]
    searches = [(edges, upward) for edges in codes.values() for upward in (True, False)]
    if drift:
        far = lock_edges.Edges(header, netlist, folder, code, lock_edges.far_temperature(header), DRIFT_RESOLUTION,
                               DRIFT_STEP, None)
        searches += [(far, True), (far, False)]
    with ThreadPoolExecutor(max_workers=lock_edges.WORKERS) as pool:
        found = list(pool.map(lambda search: search[0].edge(search[1]), searches))
    edges = {(search[0].code, search[0].temperature, search[1]): frequency for search, frequency in zip(searches, found)}
    lock_max, lock_min = edges[code, None, True], edges[code, None, False]
    nominal = codes[code]
    span = lock_max - lock_min
    centre = 0.5 * (lock_max + lock_min)
    parked_ratio = divider.free_running(code) / (centre / trim.RATIO)

    lower_slope, upper_slope = lock_edges.slopes(lock_min, lock_max, code, low, high)

    print(f"lock_min_ghz = {lock_min / 1e9:.4f}")
    print(f"lock_max_ghz = {lock_max / 1e9:.4f}")
    print(f"range_pct = {100 * span / centre:.2f}")
    print(f"fom_ghz_per_mw = {(span / 1e9) / (power * 1e3):.2f}")
    print(f"vb_ripple_mv = {divider.ripple[code] * 1e3:.2f}")
    print(f"parked_ratio = {parked_ratio:.4f}")
    print(f"spare_low_ghz = {(row_limit('ilfd_low', 'max') - lock_min) / 1e9:.4f}")
    print(f"spare_high_ghz = {(lock_max - row_limit('ilfd_high', 'min')) / 1e9:.4f}")
    print(f"trim_code = {code}")
    print(f"window_low = {low}")
    print(f"window_high = {high}")
    print(f"lower_slope_ghz = {lower_slope / 1e9:.4f}")
    print(f"upper_slope_ghz = {upper_slope / 1e9:.4f}")
    print(f"slope_ratio = {lower_slope / upper_slope:.4f}")
    print(f"centring_fraction = {lower_slope / (lower_slope + upper_slope):.4f}")
    for side, end in (("low", low - 1), ("high", high + 1)):
        print(f"beyond_{side}_pattern = {int(beyond[side])}")
        print(f"beyond_{side}_count = {divider.counts[end]}")
    for name, slip in (("chirp_slip_min_ghz", nominal.slips[False]), ("chirp_slip_max_ghz", nominal.slips[True])):
        if slip is not None:
            print(f"{name} = {slip / 1e9:.4f}")

    # The placed code at each end of the reference range
    for name, f_in in REFERENCE_ENDS.items():
        _, end_low, end_high, end_code = trims[f_in]
        print(f"lock_min_{name}_ghz = {edges[end_code, None, False] / 1e9:.4f}")
        print(f"lock_max_{name}_ghz = {edges[end_code, None, True] / 1e9:.4f}")
        print(f"trim_code_{name} = {end_code}")
        print(f"window_low_{name} = {end_low}")
        print(f"window_high_{name} = {end_high}")

    if bypass:
        print(f"vb_bypass_ff = {float(bypass):g}")
    if debug:
        print("debug run: drift edges left out, edges to 50 MHz at the trim's step", file=sys.stderr)
    if drift:
        print(f"drift_lock_min_ghz = {edges[code, far.temperature, False] / 1e9:.4f}")
        print(f"drift_lock_max_ghz = {edges[code, far.temperature, True] / 1e9:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
