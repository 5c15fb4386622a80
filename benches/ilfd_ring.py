"""The divider on the regulated ring near both lock edges, against the sine stand-in of the ilfd bench."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from elvquad import divider as lock_edges
from elvquad import kit, measure, ring, spice, trim

BANDS = range(8)

# The ring is bracketed this far either side of the sine edge, and its edge found to RESOLUTION
BRACKET = 0.02
RESOLUTION = lock_edges.RESOLUTION
TUNE_STEP_V = 0.02

# Output cycles beyond the lock test's own spare, because the ring starts slow while vreg settles
# and a test near the edge ran two output edges short
RING_SPARE_CYCLES = 10
TUNE_TOLERANCE = 0.002
VCTRL_LIMITS = (0.15, 0.55)


def deck(header, netlist, vdd, band, code, vctrl, stop, output, step=trim.MAX_STEP):
    lines = ["elvquad divider on the regulated ring", header.rstrip(), netlist.rstrip(), ""]

    # supplies, bias and the held control voltage
    lines += ["vsupply vdd 0 {vdd}", "vdivider vdiv 0 {vdd}", "iiref vdd iref 10u", f"vvctrl vctrl 0 {vctrl:.6f}",
              "xbias iref vdd ireg idac vdd 0 bias"]

    # control levels through kit inverters
    levels = ({"reg_en": 1, "inj_en": 1} | {f"b{bit}": (band >> bit) & 1 for bit in range(3)}
              | {f"t{bit}": bit_value for bit, bit_value in enumerate(trim.code_bits(code))})
    lines += kit.driven_levels(levels, vdd)

    # regulator, ring, buffer with the prescaler's first gate, divider and converters
    lines += ["xreg vctrl vreg reg_en ireg vdd 0 reg",
              "xvco vreg b0 b1 b2 ring ring1 ring2 0 vco",
              "xinjbuf ring inj inj_en vdd 0 injbuf",
              "xload 0 vdd inj prescaler_in INVx2_ASAP7_75t_R",
              "xtrimdac t0 t1 t2 t3 t4 vb idac vdiv 0 trimdac",
              "xilfd inj vb ip in qp qn vdiv 0 ilfd",
              "xqbufi ip in clk0 clk180 vdd 0 qbuf",
              "xqbufq qp qn clk90 clk270 vdd 0 qbuf"]

    lines += [f".ic {ring.BENCH_KICK} v(ip)={{vdd}} v(in)=0.2 v(qp)={{vdd}} v(qn)=0.2",
              f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              ".control", "run", f"wrdata {output} v(ip) v(in) v(inj) v(vdiv) i(vdivider) v(vb)", ".endc", ".end", ""]
    return "\n".join(lines)


def window_frequency(inputs, outputs):
    """Mean input frequency over the lock test's window, or over what the run holds of it."""
    inputs = np.sort(np.asarray(inputs, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    if len(outputs) <= trim.SETTLE_CYCLES:
        raise measure.MeasureError(f"ring: {len(outputs)} output edges, the window starts at edge {trim.SETTLE_CYCLES}")
    start = outputs[trim.SETTLE_CYCLES]
    stop = outputs[min(trim.SETTLE_CYCLES + trim.COUNT_CYCLES, len(outputs) - 1)]
    counted = inputs[(inputs >= start) & (inputs <= stop)] if stop > start else inputs[inputs >= start]
    if len(counted) < trim.RATIO * trim.COUNT_CYCLES // 2:
        counted = inputs[inputs >= start]
    return measure.frequency(counted)


class Ring:
    """Lock tests of one trim code driven by the ring at held control voltages."""

    def __init__(self, header, netlist, folder, code):
        self.header, self.netlist, self.folder, self.code = header, netlist, folder, code
        self.vdd = ring.supply(header)
        self.tuning = {}
        self.tests = {}
        self.tuning_lock = threading.Lock()

    def free_running(self, band, vctrl):
        """Ring frequency on the vco bench's deck, buffer loaded by the prescaler gate."""
        key = (band, round(vctrl, 6))
        with self.tuning_lock:
            if key not in self.tuning:
                self.tuning[key] = ring.ring_frequency(self.header, self.netlist, self.folder, band, vctrl,
                                                      f"ring_b{band}_{vctrl * 1e6:.0f}")
        return self.tuning[key]

    def band_for(self, frequency):
        return min(BANDS, key=lambda band: abs(self.free_running(band, self.vdd / 2) - frequency))

    def vctrl_for(self, band, frequency):
        """Control voltage that puts the free-running ring near frequency on band, by the secant."""
        first, second = self.vdd / 2 - TUNE_STEP_V, self.vdd / 2 + TUNE_STEP_V
        f_first, f_second = self.free_running(band, first), self.free_running(band, second)
        for _ in range(4):
            if f_second == f_first:
                break
            guess = first + (frequency - f_first) * (second - first) / (f_second - f_first)
            guess = float(np.clip(guess, *VCTRL_LIMITS))
            f_guess = self.free_running(band, guess)
            if abs(f_guess / frequency - 1) < TUNE_TOLERANCE:
                return guess
            if abs(f_first - frequency) > abs(f_second - frequency):
                first, f_first = guess, f_guess
            else:
                second, f_second = guess, f_guess
        raise measure.MeasureError(f"band {band} does not reach {frequency / 1e9:.3f} GHz on vctrl")

    def test(self, band, vctrl):
        """Lock test at a held vctrl: whether the code locks, and the ring's mean frequency over the window."""
        key = (band, round(vctrl, 7))
        if key not in self.tests:
            f_guess = self.free_running(band, vctrl)
            stop = (trim.SETTLE_CYCLES + trim.COUNT_CYCLES + trim.SPARE_CYCLES + RING_SPARE_CYCLES) * trim.RATIO / f_guess
            name = f"ring_lock_b{band}_{vctrl * 1e6:.0f}"
            output = f"{name}.txt"
            waves = trim.run_stepped(lambda step: deck(self.header, self.netlist, self.vdd, band, self.code, vctrl,
                                                       stop, output, step), self.folder, name, output)
            inputs, outputs = trim.input_edges(waves), trim.output_edges(waves)
            difference = trim.input_count(inputs, outputs)
            frequency = window_frequency(inputs, outputs)
            locked = difference == 0 and trim.edge_wander(inputs, outputs) <= trim.WANDER_LIMIT
            self.tests[key] = (locked, frequency)
            with open(self.folder / "ring.log", "a") as log:
                log.write(f"band {band} vctrl {vctrl:.6f} V: ring {frequency / 1e9:.4f} GHz, {difference:+d}\n")
        return self.tests[key]

    def edge(self, sine_edge, upward):
        """Ring frequencies either side of the lock edge nearest sine_edge: (locked, unlocked).

        The bisection runs on vctrl, from BRACKET either side of the sine edge. Its inward end, three
        brackets inside, is taken as locked, so a search that ends there raises.
        """
        sign = 1 if upward else -1
        band = self.band_for(sine_edge)
        anchor = self.vctrl_for(band, sine_edge * (1 - 3 * sign * BRACKET))
        inside = self.vctrl_for(band, sine_edge * (1 - sign * BRACKET))
        outside = self.vctrl_for(band, sine_edge * (1 + sign * BRACKET))
        slope = (self.free_running(band, outside) - self.free_running(band, inside)) / (outside - inside)
        limit = VCTRL_LIMITS[1] if outside > inside else VCTRL_LIMITS[0]
        found = trim.edge_between(lambda vctrl: self.test(band, vctrl)[0], anchor, inside, outside,
                                  RESOLUTION / slope, limit)
        if found[0] == anchor:
            raise measure.MeasureError(f"the ring's edge near {sine_edge / 1e9:.3f} GHz lies past the inward end")
        return self.test(band, found[0])[1], self.test(band, found[1])[1]


def main():
    header, netlist, folder = spice.bench_context()

    # The placed code at 6.05 GHz, by the logic's rule on the sine stand-in
    divider = trim.Divider(header, netlist, folder, lock_edges.F_IN)
    if os.environ.get("ELVQUAD_RING_CODE"):
        code = int(os.environ["ELVQUAD_RING_CODE"])
    else:
        code = trim.place(*divider.window(), trim.sixteenths(lock_edges.F_IN))
    if not divider.locked(code):
        raise measure.MeasureError(f"code {code} does not lock at {lock_edges.F_IN / 1e9:.3f} GHz")

    # Both edges on the sine stand-in, then on the ring at held control voltages. A designer who
    # already has the sine edges of this code can pass them as ELVQUAD_RING_SINE="min,max" in Hz.
    ring = Ring(header, netlist, folder, code)
    if os.environ.get("ELVQUAD_RING_SINE"):
        sine_min, sine_max = sorted(float(value) for value in os.environ["ELVQUAD_RING_SINE"].split(","))
    else:
        sine = lock_edges.Edges(header, netlist, folder, code)
        sine.start = divider
        with ThreadPoolExecutor(max_workers=lock_edges.WORKERS) as pool:
            sine_max, sine_min = pool.map(sine.edge, (True, False))
    for band in BANDS:
        ring.free_running(band, ring.vdd / 2)
    with ThreadPoolExecutor(max_workers=lock_edges.WORKERS) as pool:
        (ring_max, ring_max_out), (ring_min, ring_min_out) = pool.map(
            lambda search: ring.edge(*search), ((sine_max, True), (sine_min, False)))

    print(f"trim_code = {code}")
    print(f"sine_lock_min_ghz = {sine_min / 1e9:.4f}")
    print(f"ring_lock_min_ghz = {ring_min / 1e9:.4f}")
    print(f"ring_unlock_min_ghz = {ring_min_out / 1e9:.4f}")
    print(f"sine_lock_max_ghz = {sine_max / 1e9:.4f}")
    print(f"ring_lock_max_ghz = {ring_max / 1e9:.4f}")
    print(f"ring_unlock_max_ghz = {ring_max_out / 1e9:.4f}")
    print(f"min_gap_pct = {100 * (ring_min / sine_min - 1):.3f}")
    print(f"max_gap_pct = {100 * (ring_max / sine_max - 1):.3f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
