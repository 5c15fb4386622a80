"""ilfd bench: trim at 6.05 GHz as the logic does, then lock edges by bisection on held frequencies.

Every lock decision is the trim's own test (trim.Divider.direction): 20 settle and 64 counted output
cycles at one held input frequency. The edges' slopes per code come without extra runs, because at
the window's ends the held 6.05 GHz sits on one lock edge each, so the lower edge moves
(lock_min - F_IN) / (code - low) a code and the upper edge (lock_max - F_IN) / (code - high).
"""

import os
import re

from elvquad import measure, spice, trim

F_IN = 6.05e9
RESOLUTION = 10e6
REACH = 2.0e9


def far_temperature(header):
    found = re.search(r"(?im)^\.temp\s+(\S+)", header)
    temperature = float(found[1]) if found else float(os.environ["SIGNOFF_TEMP"])
    return 0.0 if temperature > 50 else 105.0


def lock_edge(header, netlist, folder, code, upward, temperature=None):
    """Outermost held input frequency at which code still locks, to RESOLUTION, by bisection from F_IN."""
    def locked(frequency):
        divider = trim.Divider(header, netlist, folder, frequency, temperature)
        return divider.direction(code) == 0

    inside = F_IN
    if not locked(inside):
        raise measure.MeasureError(f"code {code} does not lock at {F_IN / 1e9:.3f} GHz")
    outside = F_IN + REACH if upward else F_IN - REACH
    if locked(outside):
        raise measure.MeasureError(f"code {code} still locks at {outside / 1e9:.3f} GHz")
    while abs(outside - inside) > RESOLUTION:
        middle = 0.5 * (inside + outside)
        if locked(middle):
            inside = middle
        else:
            outside = middle
    return inside


def main():
    header, netlist, folder = spice.bench_context()

    # Coarse and fine trim, then placement
    divider = trim.Divider(header, netlist, folder, F_IN)
    coarse = divider.coarse()
    low, high = divider.window()
    code = trim.place(low, high)
    with open(folder / "trim.log", "a") as log:
        log.write(f"coarse {coarse}, lock window {low} to {high}, placed {code}\n")

    # Lock edges and power at the placed code
    if divider.direction(code) != 0:
        raise measure.MeasureError(f"placed code {code} does not lock at {F_IN / 1e9:.3f} GHz")
    power = divider.power[code]
    lock_max = lock_edge(header, netlist, folder, code, True)
    lock_min = lock_edge(header, netlist, folder, code, False)
    span = lock_max - lock_min
    centre = 0.5 * (lock_max + lock_min)
    parked_ratio = divider.free_running(code) / (centre / trim.RATIO)

    # Slopes per code from the window's ends
    if code in (low, high):
        raise measure.MeasureError(f"placed code {code} is a window end ({low} to {high}), no slope")
    lower_slope = (lock_min - F_IN) / (code - low)
    upper_slope = (lock_max - F_IN) / (code - high)
    slope_ratio = lower_slope / upper_slope

    # Same trim at the far end of the temperature range
    far = far_temperature(header)
    drift_max = lock_edge(header, netlist, folder, code, True, far)
    drift_min = lock_edge(header, netlist, folder, code, False, far)

    print(f"lock_min_ghz = {lock_min / 1e9:.4f}")
    print(f"lock_max_ghz = {lock_max / 1e9:.4f}")
    print(f"range_pct = {100 * span / centre:.2f}")
    print(f"fom_ghz_per_mw = {(span / 1e9) / (power * 1e3):.2f}")
    print(f"parked_ratio = {parked_ratio:.4f}")
    print(f"trim_code = {code}")
    print(f"window_low = {low}")
    print(f"window_high = {high}")
    print(f"slope_ratio = {slope_ratio:.4f}")
    print(f"drift_lock_min_ghz = {drift_min / 1e9:.4f}")
    print(f"drift_lock_max_ghz = {drift_max / 1e9:.4f}")


if __name__ == "__main__":
    main()
