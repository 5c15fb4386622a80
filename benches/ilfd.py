"""ilfd bench: trim at 6.05 GHz as the logic does, then lock edges by bisection on held frequencies."""

import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from elvquad import measure, spice, trim

F_IN = 6.05e9
RESOLUTION = 10e6
DEBUG_RESOLUTION = 50e6
REACH_UP = 3.0e9
REACH_DOWN = 2.0e9

# The chirp only seeds the bisection. On an ideal Adler divider its slip lands 0.4 to 1.5 % past
# the edge at this rate, so the first inside guess sits MARGIN short of the slip.
CHIRP_RATE = 100e6 / 1e-9
MARGIN = 0.02

# Two searches run side by side, one ngspice process each
WORKERS = 2


def far_temperature(header):
    found = re.search(r"(?im)^\.temp\s+(\S+)", header)
    temperature = float(found[1]) if found else float(os.environ["SIGNOFF_TEMP"])
    return 0.0 if temperature > 50 else 105.0


class Edges:
    """Lock edges of one trim code at one temperature, from held frequencies."""

    def __init__(self, header, netlist, folder, code, temperature=None, resolution=RESOLUTION):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.code, self.temperature, self.resolution = code, temperature, resolution
        self.start = trim.Divider(header, netlist, folder, F_IN, temperature)
        self.start_lock = threading.Lock()

    def locked(self, frequency):
        divider = trim.Divider(self.header, self.netlist, self.folder, frequency, self.temperature)
        return divider.direction(self.code) == 0

    def edge(self, upward):
        """Outermost held input frequency at which the code still locks."""
        with self.start_lock:
            if self.start.direction(self.code) != 0:
                raise measure.MeasureError(f"code {self.code} does not lock at {F_IN / 1e9:.3f} GHz"
                                           f" ({self.temperature if self.temperature is not None else 'corner'} C)")
        sign = 1 if upward else -1
        reach = REACH_UP if upward else REACH_DOWN
        limit = F_IN + sign * reach

        # Chirp for a first bracket, then bisection
        slip = self.start.chirp(self.code, sign * CHIRP_RATE, reach)
        if slip is None:
            inside, outside = F_IN + sign * reach / 2, limit
        else:
            outside = slip if sign * (slip - F_IN) >= self.resolution else F_IN + sign * self.resolution
            inside = outside - sign * MARGIN * outside
            if sign * (inside - F_IN) < 0:
                inside = F_IN
        inside, outside = trim.edge_between(self.locked, F_IN, inside, outside, self.resolution, limit)
        return inside


def main():
    # ELVQUAD_REAL_RING runs the divider on the ring instead (make ilfd-real-ring, outside CI)
    if os.environ.get("ELVQUAD_REAL_RING"):
        from benches import ilfd_ring
        ilfd_ring.main()
        return

    header, netlist, folder = spice.bench_context()
    debug = bool(os.environ.get("ELVQUAD_DEBUG"))
    resolution = DEBUG_RESOLUTION if debug else RESOLUTION

    # Coarse and fine trim, then placement
    divider = trim.Divider(header, netlist, folder, F_IN)
    coarse = divider.coarse()
    low, high = divider.window()
    code = trim.place(low, high)
    with open(folder / "trim.log", "a") as log:
        log.write(f"coarse {coarse}, lock window {low} to {high}, placed {code}\n")
    if divider.direction(code) != 0:
        raise measure.MeasureError(f"placed code {code} does not lock at {F_IN / 1e9:.3f} GHz")
    power = divider.power[code]

    # Lock edges at the placed code, and with the same code at the far temperature
    nominal = Edges(header, netlist, folder, code, resolution=resolution)
    nominal.start.switched[code] = 0
    searches = [(nominal, True), (nominal, False)]
    if not debug:
        far = Edges(header, netlist, folder, code, far_temperature(header), resolution)
        searches += [(far, True), (far, False)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda search: search[0].edge(search[1]), searches))
    lock_max, lock_min = found[:2]
    span = lock_max - lock_min
    centre = 0.5 * (lock_max + lock_min)
    parked_ratio = divider.free_running(code) / (centre / trim.RATIO)

    # Slopes per code. At the window's ends F_IN lies within one code of the edge, taken as half a code.
    lower_slope = (F_IN - lock_min) / (code - low + 0.5)
    upper_slope = (lock_max - F_IN) / (high - code + 0.5)

    print(f"lock_min_ghz = {lock_min / 1e9:.4f}")
    print(f"lock_max_ghz = {lock_max / 1e9:.4f}")
    print(f"range_pct = {100 * span / centre:.2f}")
    print(f"fom_ghz_per_mw = {(span / 1e9) / (power * 1e3):.2f}")
    print(f"parked_ratio = {parked_ratio:.4f}")
    print(f"trim_code = {code}")
    print(f"window_low = {low}")
    print(f"window_high = {high}")
    print(f"lower_slope_ghz = {lower_slope / 1e9:.4f}")
    print(f"upper_slope_ghz = {upper_slope / 1e9:.4f}")
    print(f"slope_ratio = {lower_slope / upper_slope:.4f}")
    if debug:
        print("debug run: drift edges left out, edges to 50 MHz", file=sys.stderr)
    else:
        print(f"drift_lock_min_ghz = {found[3] / 1e9:.4f}")
        print(f"drift_lock_max_ghz = {found[2] / 1e9:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"cpu_min = {used / 60:.2f}")


if __name__ == "__main__":
    main()
