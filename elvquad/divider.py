"""Lock edges of one trim code by bisection on held input frequencies."""

import os
import threading

from elvquad import measure, spice, trim

F_IN = 6.05e9
# An edge's own uncertainty is about 20 MHz, as the 2 ps and 4 ps tests near it disagree by 10 to 35 MHz
RESOLUTION = 20e6
REACH_UP = 3.0e9
REACH_DOWN = 2.0e9

# The chirp only seeds the bisection, whose first guesses are these fractions of the chirp's slip.
# On an ideal Adler divider the slip lands up to 1.5 % past the edge. On the divider at tt the held
# upper edge was 0.977 of the slip at 25 C and 0.980 at 105 C, and the lower edge 0.975 and 1.005.
# The upper bracket spans 4.5 % of the slip, so that it halves to 20 MHz in four tests.
CHIRP_RATE = 100e6 / 1e-9
GUESSES = {True: (0.955, 1.0), False: (1.02, 0.96)}

# Held tests at the trim's 4 ps step read the upper edge 10 to 20 MHz low at tt and ss (6.531 GHz
# locked at 2 ps and counted +6 at 4 ps, ss) and 35 to 80 MHz off at ff, so each nominal edge is
# bracketed at 4 ps to SEARCH_RESOLUTION, the bracket widened by FINISH_MARGIN on each side, and the
# edge finished at 2 ps.
SEARCH_STEP = trim.LOCK_STEP
SEARCH_RESOLUTION = 20e6
FINISH_MARGIN = 50e6
EDGE_STEP = 2e-12

# Searches that run side by side, one ngspice process each (ELVQUAD_WORKERS sets another count)
WORKERS = int(os.environ.get("ELVQUAD_WORKERS", "2"))


def far_temperature(header):
    return 0.0 if spice.run_temperature(header) > 50 else 105.0


def slopes(lock_min, lock_max, code, low, high, f_in=None):
    """Lower and upper lock edges' rise per code, from the edges at code and the window at f_in (F_IN unless given).

    Both edges rise with code, so the upper edge meets f_in at the window's low end and the lower
    edge at its high end, each somewhere within a code, taken as half a code.
    """
    f_in = F_IN if f_in is None else f_in
    if not low <= code <= high or not lock_min < f_in < lock_max:
        raise measure.MeasureError(f"no slopes from {lock_min} to {lock_max} at code {code} in {low} to {high}")
    return (f_in - lock_min) / (high - code + 0.5), (lock_max - f_in) / (code - low + 0.5)


class Edges:
    """Lock edges of one trim code at one temperature, from held frequencies, searched outward from f_in
    (F_IN unless given), where the code must lock.

    The held tests run at step to resolution, and then, where finish_step is set, again at finish_step
    from that bracket widened by FINISH_MARGIN on each side. They run on the whole cells unless cells
    says otherwise, because a held test a few MHz from an edge can turn on the conducting cells.
    """

    def __init__(self, header, netlist, folder, code, temperature=None, resolution=RESOLUTION, step=SEARCH_STEP,
                 finish_step=EDGE_STEP, search_resolution=SEARCH_RESOLUTION, cells="whole", f_in=None):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.f_in = F_IN if f_in is None else f_in
        self.code, self.temperature, self.resolution, self.step = code, temperature, resolution, step
        self.finish_step, self.search_resolution, self.cells = finish_step, search_resolution, cells
        self.start = trim.Divider(header, netlist, folder, self.f_in, temperature, step=step, cells=cells)
        self.start_lock = threading.Lock()
        self.slips = {}

    def locked(self, frequency, step=None):
        divider = trim.Divider(self.header, self.netlist, self.folder, frequency, self.temperature,
                               step=step or self.step, cells=self.cells)
        return divider.locked(self.code)

    def edge(self, upward):
        """Outermost held input frequency at which the code still locks."""
        with self.start_lock:
            if not self.start.locked(self.code):
                raise measure.MeasureError(f"code {self.code} does not lock at {self.f_in / 1e9:.3f} GHz"
                                           f" ({self.temperature if self.temperature is not None else 'corner'} C)")
        sign = 1 if upward else -1
        reach = REACH_UP if upward else REACH_DOWN
        limit = self.f_in + sign * reach

        def clamp(frequency):
            return self.f_in + sign * min(max(sign * (frequency - self.f_in), 0.0), reach)

        # Chirp for a first bracket, then bisection
        slip = self.start.chirp(self.code, sign * CHIRP_RATE, reach)
        self.slips[upward] = slip
        if slip is None:
            inside, outside = self.f_in + sign * reach / 2, limit
        else:
            inside, outside = (slip * fraction for fraction in GUESSES[upward])
            inside = clamp(inside)
            outside = self.f_in + sign * min(max(sign * (outside - self.f_in), 2 * self.resolution), reach)
            if sign * (outside - inside) <= 0:
                inside = self.f_in
        if self.finish_step is None:
            return trim.edge_between(self.locked, self.f_in, inside, outside, self.resolution, limit)[0]

        inside, outside = trim.edge_between(self.locked, self.f_in, inside, outside, self.search_resolution, limit)
        inside, outside = clamp(inside - sign * FINISH_MARGIN), clamp(outside + sign * FINISH_MARGIN)
        return trim.edge_between(lambda frequency: self.locked(frequency, self.finish_step), self.f_in, inside, outside,
                                 self.resolution, limit)[0]
