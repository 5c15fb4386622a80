"""Jitter budget: noise spectra carried through the linear loop and integrated over the offset band.

Every spectrum here is one-sided. Sources become timing spectra S_t(f) in s^2/Hz at the ring's edges,
each through its own transfer function, and the jitter is the root of their integral from 1 to 100 MHz.
A source on the ring or on its supply goes through the error function 1/(1 + G), which peaks above 1
between about 8 and 50 MHz, so the band is never cut at the loop's bandwidth.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError

BAND = (1e6, 100e6)
BOLTZMANN = 1.380649e-23


@dataclass
class Loop:
    """Linear phase-domain loop. kvco is the ring's gain from vctrl through the regulator, in Hz/V."""

    icp: float
    r: float
    cz: float
    cp: float
    kvco: float
    divide: float
    fref: float
    reg_gain: float = 1.0
    reg_pole: float = 300e6
    delay: float | None = None

    def __post_init__(self):
        values = {name: getattr(self, name) for name in ("icp", "r", "cz", "cp", "kvco", "divide", "fref",
                                                          "reg_gain", "reg_pole")}
        bad = [name for name, value in values.items() if not (np.isfinite(value) and value > 0)]
        if bad:
            raise MeasureError(f"loop: bad {', '.join(bad)}")
        # The detector samples once a reference cycle, which we take as half a period of delay
        if self.delay is None:
            self.delay = 0.5 / self.fref

    def regulator(self, f):
        """vreg over vctrl."""
        return self.reg_gain / (1 + 1j * np.asarray(f, dtype=float) / self.reg_pole)

    def impedance(self, f):
        """Filter impedance seen by the pump, in ohms."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        series = self.cz * self.cp / (self.cz + self.cp)
        return (1 + s * self.r * self.cz) / (s * (self.cz + self.cp) * (1 + s * self.r * series))

    def open_loop(self, f):
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        ring = self.kvco / self.reg_gain * self.regulator(f)
        return self.icp * self.impedance(f) * ring / (self.divide * s) * np.exp(-s * self.delay)

    def error(self, f):
        """Ring or supply noise to output: 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(f))

    def closed(self, f):
        """Reference-side noise to output: G / (1 + G)."""
        gain = self.open_loop(f)
        return gain / (1 + gain)


def loop_from_parameters(parameters, kvco, fref, rscale=1.0, cscale=1.0):
    """Loop from a parameter table of the form of model/first_cut.toml, with the ring's gain given apart.

    rscale and cscale scale the filter, for a table of typical values run at another corner.
    """
    try:
        pump, loop_filter, regulator = parameters["pump"], parameters["filter"], parameters["regulator"]
        divide = parameters["divider"]["ratio"] * parameters["feedback"]["ratio"]
        return Loop(icp=float(pump["current_a"]), r=float(loop_filter["r_ohm"]) * rscale,
                    cz=float(loop_filter["cz_f"]) * cscale, cp=float(loop_filter["cp_f"]) * cscale,
                    kvco=float(kvco), divide=float(divide), fref=float(fref),
                    reg_gain=float(regulator["gain"]), reg_pole=float(regulator["pole_hz"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"loop parameters: {error!r}") from None


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no parameter file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def offsets(points=2001, band=BAND):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def _spectrum(f, psd, what):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or psd.shape != f.shape or f.size < 2:
        raise MeasureError(f"{what}: frequencies and spectrum differ in shape")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise MeasureError(f"{what}: a value is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError(f"{what}: frequencies must be positive and rise")
    if np.any(psd < 0):
        raise MeasureError(f"{what}: a negative density")
    return f, psd


def resample(f, psd, grid, what="spectrum"):
    """psd on the grid by interpolation in log-log. The spectrum must cover the grid."""
    f, psd = _spectrum(f, psd, what)
    grid = np.asarray(grid, dtype=float)
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise MeasureError(f"{what}: {f[0]:.3g} to {f[-1]:.3g} Hz does not cover {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    if np.any(psd <= 0):
        raise MeasureError(f"{what}: a zero density cannot be interpolated in log")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(psd)))


def rms(f, timing, band=BAND):
    """Root of the integral of a timing spectrum over the band, in seconds."""
    f, timing = _spectrum(f, timing, "timing spectrum")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise MeasureError(f"timing spectrum: {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the band")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return float(math.sqrt(np.trapezoid(timing[inside], f[inside])))


def supply_timing(f, psd_vreg, loop, f0):
    """Timing spectrum at the ring from a voltage density on vreg, in V^2/Hz."""
    f, psd_vreg = _spectrum(f, psd_vreg, "vreg noise")
    gain = loop.kvco / loop.reg_gain / f0
    return gain ** 2 * psd_vreg / (2 * math.pi * f) ** 2 * np.abs(loop.error(f)) ** 2


def control_timing(f, psd_vctrl, loop, f0):
    """Timing spectrum at the ring from an open-loop voltage density on vctrl, as the filter's resistor gives."""
    f, psd_vctrl = _spectrum(f, psd_vctrl, "vctrl noise")
    gain = loop.kvco / loop.reg_gain * np.abs(loop.regulator(f)) / f0
    return gain ** 2 * psd_vctrl / (2 * math.pi * f) ** 2 * np.abs(loop.error(f)) ** 2


def pump_timing(f, psd_current, loop):
    """Timing spectrum at the ring from the pump's cycle-averaged current density into vctrl, in A^2/Hz.

    A current i stands for a timing error of i / (icp * fref) at the detector, which the loop passes below
    its bandwidth.
    """
    f, psd_current = _spectrum(f, psd_current, "pump noise")
    return psd_current / (loop.icp * loop.fref) ** 2 * np.abs(loop.closed(f)) ** 2


def ring_timing(f, white, flicker, loop):
    """Timing spectrum at the ring from its own devices, given the free ring's cycle averages.

    white is the sum over devices of <h^2 W> and flicker the sum of <h sqrt(F)>^2, with h the impulse
    sensitivity in s/C and the device's drain current density W + F/f in A^2/Hz.
    """
    f = np.asarray(f, dtype=float)
    if not (np.isfinite(white) and np.isfinite(flicker) and white >= 0 and flicker >= 0):
        raise MeasureError(f"ring noise: bad cycle averages {white}, {flicker}")
    free = (white + flicker / f) / (2 * math.pi * f) ** 2
    return free * np.abs(loop.error(f)) ** 2


def phase_noise_dbc(f, timing, f0):
    """Single-sideband phase noise in dBc/Hz at the ring's frequency f0 from a timing spectrum."""
    timing = np.asarray(timing, dtype=float)
    return 10 * np.log10((2 * math.pi * f0) ** 2 * timing / 2)


def resistor_density(r, temp_c):
    """Thermal voltage density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


# Ring: impulse sensitivity from charge kicks, device noise at points over the cycle

def white_flicker(f, psd):
    """(W, F) of psd ~ W + F/f, by least squares on the relative error. Both must come out non-negative."""
    f, psd = _spectrum(f, psd, "device noise")
    if np.any(psd <= 0):
        raise MeasureError("device noise: a zero density")
    rows = np.column_stack([1 / psd, 1 / (f * psd)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    # a part below a thousandth of the density is rounding, and counts as zero
    if white < -1e-3 * np.min(psd) or flicker < -1e-3 * np.min(psd * f):
        raise MeasureError(f"device noise: no white and flicker fit ({white:.3g}, {flicker:.3g})")
    white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
    worst = np.max(np.abs((white + flicker / f) / psd - 1))
    if worst > 0.5:
        raise MeasureError(f"device noise: white and flicker miss the spectrum by {100 * worst:.0f} %")
    return white, flicker


def gated(white, flicker, duty):
    """Density of a source switched on for duty of each cycle, averaged: duty W for the white part, duty^2 F for flicker."""
    if not 0 < duty <= 1:
        raise MeasureError(f"gated noise: duty {duty} outside (0, 1]")
    return duty * white, duty ** 2 * flicker


def kick_shifts(edges, kicks, fit=3, skip=2):
    """Edge delay caused by each kick, and the kick's phase after the last edge before it, in cycles.

    edges are the rising edges of the reference node and kicks the kick times. For each kick a line
    through fit edges before it and fit edges after skip further edges, with one slope and a step at the
    kick, gives the step. The kicks must lie far enough apart that no window holds another kick.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size == 0 or not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise MeasureError("kicks: edges and kick times must be finite lists")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("kicks: edges must rise")
    shifts, phases = [], []
    for number, kick in enumerate(kicks):
        last = np.searchsorted(edges, kick) - 1
        before = np.arange(last - fit + 1, last + 1)
        after = np.arange(last + 1 + skip, last + 1 + skip + fit)
        if before[0] < 0 or after[-1] >= len(edges):
            raise MeasureError(f"kick {number} at {kick:.4g} s has too few edges around it")
        window = (edges[before[0]], edges[after[-1]])
        others = kicks[(kicks > window[0]) & (kicks < window[1])]
        if len(others) != 1:
            raise MeasureError(f"kick {number}: {len(others)} kicks inside its fit window")
        index = np.concatenate([before, after]).astype(float)
        rows = np.column_stack([np.ones_like(index), index, (index > last).astype(float)])
        (_, period, step), *_ = np.linalg.lstsq(rows, edges[np.concatenate([before, after])], rcond=None)
        shifts.append(step)
        phases.append((kick - edges[last]) / period)
    phases = np.array(phases)
    if np.any(phases < 0) or np.any(phases >= 1):
        raise MeasureError("kicks: a kick phase outside one cycle")
    return np.array(shifts), phases


def periodic(phases, values, grid):
    """values at phases (cycles), interpolated linearly and periodically onto grid."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise MeasureError("periodic: needs three or more points")
    order = np.argsort(phases)
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phases[order], values[order], period=1.0)


def cycle_terms(isf_phases, isf, noise_phases, white, flicker, points=720):
    """<h^2 W> and <h sqrt(F)>^2 over one cycle, h in s/C and W, F at noise_phases in A^2/Hz and A^2."""
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0) or not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasureError("cycle terms: densities must be finite and non-negative")
    grid = (np.arange(points) + 0.5) / points
    h = periodic(isf_phases, isf, grid)
    w = periodic(noise_phases, white, grid)
    root = periodic(noise_phases, np.sqrt(flicker), grid)
    return float(np.mean(h * h * w)), float(np.mean(h * root) ** 2)
