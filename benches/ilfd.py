"""ilfd bench: trim at 6.05 GHz as the logic does, then lock edges by bisection on held frequencies."""

import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from elvquad import measure, spice, trim

F_IN = 6.05e9
RESOLUTION = 10e6
DRIFT_RESOLUTION = 40e6
DEBUG_RESOLUTION = 50e6
REACH_UP = 3.0e9
REACH_DOWN = 2.0e9

# The chirp only seeds the bisection, whose first guesses are these fractions of the chirp's slip.
# On an ideal Adler divider the slip lands up to 1.5 % past the edge. On the divider at tt the held
# upper edge was 0.977 of the slip at 25 C and 0.980 at 105 C, and the lower edge 0.975 and 1.005.
# The upper bracket spans 4.5 % of the slip, so that it halves to 10 MHz in five tests.
CHIRP_RATE = 100e6 / 1e-9
GUESSES = {True: (0.955, 1.0), False: (1.02, 0.96)}

# The nominal edges' held tests and chirps stay at 2 ps, because at the trim's 4 ps the upper edge
# came 10 to 20 MHz lower at tt and ss, more than its resolution. The drift edges are found to 40 MHz
# and lay more than 300 MHz inside their limits at tt and ss, so they take the 4 ps step.
EDGE_STEP = 2e-12
DRIFT_STEP = trim.LOCK_STEP

# Searches that run side by side, one ngspice process each (ELVQUAD_WORKERS sets another count)
WORKERS = int(os.environ.get("ELVQUAD_WORKERS", "2"))


def far_temperature(header):
    found = re.search(r"(?im)^\.temp\s+(\S+)", header)
    temperature = float(found[1]) if found else float(os.environ["SIGNOFF_TEMP"])
    return 0.0 if temperature > 50 else 105.0


def slopes(lock_min, lock_max, code, low, high):
    """Lower and upper lock edges' rise per code, from the edges at code and the window at F_IN.

    Both edges rise with code, so the upper edge meets F_IN at the window's low end and the lower
    edge at its high end, each somewhere within a code, taken as half a code.
    """
    if not low <= code <= high or not lock_min < F_IN < lock_max:
        raise measure.MeasureError(f"no slopes from {lock_min} to {lock_max} at code {code} in {low} to {high}")
    return (F_IN - lock_min) / (high - code + 0.5), (lock_max - F_IN) / (code - low + 0.5)


class Edges:
    """Lock edges of one trim code at one temperature, from held frequencies."""

    def __init__(self, header, netlist, folder, code, temperature=None, resolution=RESOLUTION, step=EDGE_STEP):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.code, self.temperature, self.resolution, self.step = code, temperature, resolution, step
        self.start = trim.Divider(header, netlist, folder, F_IN, temperature, step=step)
        self.start_lock = threading.Lock()
        self.slips = {}

    def locked(self, frequency):
        divider = trim.Divider(self.header, self.netlist, self.folder, frequency, self.temperature, step=self.step)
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
        self.slips[upward] = slip
        if slip is None:
            inside, outside = F_IN + sign * reach / 2, limit
        else:
            inside, outside = (slip * fraction for fraction in GUESSES[upward])
            inside = F_IN + sign * max(sign * (inside - F_IN), 0.0)
            outside = F_IN + sign * min(max(sign * (outside - F_IN), 2 * self.resolution), reach)
            if sign * (outside - inside) <= 0:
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
        far = Edges(header, netlist, folder, code, far_temperature(header), DRIFT_RESOLUTION, DRIFT_STEP)
        searches += [(far, True), (far, False)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda search: search[0].edge(search[1]), searches))
    lock_max, lock_min = found[:2]
    span = lock_max - lock_min
    centre = 0.5 * (lock_max + lock_min)
    parked_ratio = divider.free_running(code) / (centre / trim.RATIO)

    lower_slope, upper_slope = slopes(lock_min, lock_max, code, low, high)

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
    print(f"centring_fraction = {lower_slope / (lower_slope + upper_slope):.4f}")
    for name, slip in (("chirp_slip_min_ghz", nominal.slips[False]), ("chirp_slip_max_ghz", nominal.slips[True])):
        if slip is not None:
            print(f"{name} = {slip / 1e9:.4f}")
    if debug:
        print("debug run: drift edges left out, edges to 50 MHz", file=sys.stderr)
    else:
        print(f"drift_lock_min_ghz = {found[3] / 1e9:.4f}")
        print(f"drift_lock_max_ghz = {found[2] / 1e9:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
