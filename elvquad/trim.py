"""Tail-bias trim of the divide-by-4, by the control logic's rules on short transistor runs."""

from pathlib import Path

import numpy as np

from . import measure, spice

BITS = 5
TRIM_TARGET = 1.65
RATIO = 4
SETTLE_CYCLES = 4
PARKED_SETTLE_CYCLES = 3
COUNT_CYCLES = 20
RING_RESISTANCE = 300


class TrimError(RuntimeError):
    pass


# Decision rules

def nearest_code(value, target, bits=BITS):
    """Code whose value is nearest target, by binary search on a value that rises with code."""
    code = 0
    for bit in reversed(range(bits)):
        if value(code | 1 << bit) <= target:
            code |= 1 << bit
    if value(code) > target:
        return code
    if code + 1 < 1 << bits and abs(value(code + 1) - target) < abs(value(code) - target):
        return code + 1
    return code


def highest_true(predicate, bits=BITS):
    """Highest code at which predicate holds, for a predicate that holds below some code only, else None."""
    code = 0
    for bit in reversed(range(bits)):
        if predicate(code | 1 << bit):
            code |= 1 << bit
    return code if predicate(code) else None


def lowest_true(predicate, bits=BITS):
    """Lowest code at which predicate holds, for a predicate that holds above some code only, else None."""
    below = highest_true(lambda code: not predicate(code), bits)
    if below is None:
        return 0
    return below + 1 if below + 1 < 1 << bits else None


def count_difference(input_edges, output_edges, start, stop, ratio=RATIO):
    """Output edges less input edges over ratio in the window, in output cycles. Negative when the divider is slow."""
    inputs = np.count_nonzero((np.asarray(input_edges) >= start) & (np.asarray(input_edges) < stop))
    outputs = np.count_nonzero((np.asarray(output_edges) >= start) & (np.asarray(output_edges) < stop))
    if inputs < 2 * ratio:
        raise measure.MeasureError(f"count: {inputs} input edges in the window")
    return outputs - inputs / ratio


def direction(difference):
    """-1 for a divider that falls behind, +1 for one that runs ahead, 0 within one count."""
    if abs(difference) <= 1:
        return 0
    return 1 if difference > 0 else -1


def lock_window(direction_at, bits=BITS):
    """Lowest and highest codes at which the divider holds its count, or TrimError when none does."""
    low = lowest_true(lambda code: direction_at(code) >= 0, bits)
    high = highest_true(lambda code: direction_at(code) <= 0, bits)
    if low is None or high is None or low > high:
        raise TrimError(f"no trim code locks (lowest {low}, highest {high})")
    return low, high


def chirp_phase(time, f_start, rate, hold):
    """Input phase in cycles of a chirp that holds f_start until hold and then moves at rate."""
    time = np.asarray(time, dtype=float)
    ramp = np.maximum(time - hold, 0.0)
    return f_start * time + 0.5 * rate * ramp * ramp


def lock_edge(output_edges, f_start, rate, hold, slack=0.5, step=0.05, ratio=RATIO):
    """Input frequency where the output first leaves f_in/ratio during a chirp, or None if it never does.

    The output phase is read against the input's, in input cycles, at every output edge after the hold.
    A move of more than slack from its value at the hold is a slip. The edge is then traced back to the
    last output cycle that still advanced by ratio input cycles within step, where the slip began.
    """
    edges = np.asarray(output_edges, dtype=float)
    edges = edges[edges >= hold]
    if len(edges) < 4:
        raise measure.MeasureError(f"lock edge: {len(edges)} output edges after the hold")
    offset = chirp_phase(edges, f_start, rate, hold) - ratio * np.arange(len(edges))
    slipped = np.abs(offset - offset[0]) > slack
    if not np.any(slipped):
        return None
    last = int(np.argmax(slipped))
    while last > 0 and abs(offset[last] - offset[last - 1]) > step:
        last -= 1
    return f_start + rate * max(edges[last] - hold, 0.0)


# Testbench

def code_bits(code):
    if not 0 <= code < 1 << BITS:
        raise TrimError(f"trim code {code} is out of range")
    return [(code >> bit) & 1 for bit in range(BITS)]


def deck(header, netlist, f_in, code, switched, stop, output, rate=0.0, hold=0.0, temperature=None):
    """Ring source through injbuf into ilfd with its DAC and qbuf loads. Writes ip, in, inj, vdiv and its current."""
    bits = code_bits(code)
    title = f"* ilfd testbench, code {code}, {'switched' if switched else 'parked'}"
    lines = [title, header.rstrip()]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [netlist.rstrip(), "",
              "* supplies and reference current",
              "Vdd vdd 0 {vdd}",
              "Vdivider vdiv 0 {vdd}",
              "Iref vdd iref 10u",
              "Xbias iref icp ireg idac vdd 0 bias",
              "Vicp vdd icp 0",
              "Vireg vdd ireg 0", "",
              "* ring stand-in, about 0 to vdd/2 through the ring's source resistance",
              f"Bring ring_source 0 V = {{vdd/4}} + {{vdd/4}}*sin(2*pi*({f_in}*time + {rate / 2}*max(time-{hold},0)*max(time-{hold},0)))",
              f"Rring ring_source ring {RING_RESISTANCE}",
              "Xinjbuf ring inj inj_en vdd 0 injbuf", "",
              "* controls through kit inverters",
              f"Venable enable_b 0 {'0' if switched else '{vdd}'}",
              "Xenable 0 vdd enable_b inj_en INVx2_ASAP7_75t_R"]
    for index, bit in enumerate(bits):
        lines += [f"Vt{index} t{index}_b 0 {'0' if bit else '{vdd}'}",
                  f"Xt{index} 0 vdd t{index}_b t{index} INVx2_ASAP7_75t_R"]
    lines += ["",
              "* divider and DAC on their own supply",
              "Xtrimdac t0 t1 t2 t3 t4 vb idac vdiv 0 trimdac",
              "Xilfd inj vb ip in qp qn vdiv 0 ilfd", "",
              "* quadrature buffers and clock-spine loads",
              "Xqbufi ip in clk0 clk180 vdd 0 qbuf",
              "Xqbufq qp qn clk90 clk270 vdd 0 qbuf"]
    for index, phase in enumerate(("clk0", "clk90", "clk180", "clk270")):
        lines += [f"Xload{index} 0 vdd {phase} spine{index} INVx8_ASAP7_75t_R",
                  f"Cload{index} {phase} 0 20f"]
    # Start the ring from one side, so that runs do not wait on the balanced operating point
    lines += ["", ".ic v(ip)={vdd} v(in)=0.2 v(qp)={vdd} v(qn)=0.2",
              f".tran 1p {stop:.4g}",
              ".control", "run",
              f"wrdata {output} v(ip) v(in) v(inj) v(vdiv) i(Vdivider)",
              ".endc", ".end", ""]
    return "\n".join(lines)


WAVES = ["ip", "in", "inj", "vdiv", "idiv"]


def simulate(header, netlist, folder, name, f_in, code, switched, stop, **options):
    output = f"{name}.txt"
    spice.run(deck(header, netlist, f_in, code, switched, stop, output, **options), folder, name, [output])
    return spice.read_wrdata(Path(folder) / output, WAVES)


def output_edges(waves, start=None, stop=None):
    return measure.differential_crossings(waves["time"], waves["ip"], waves["in"], True, start, stop)


def input_edges(waves, start=None, stop=None):
    level = 0.5 * float(np.median(waves["vdiv"]))
    return measure.crossings(waves["time"], waves["inj"], level, True, start, stop)


def _note(folder, text):
    with open(Path(folder) / "trim.log", "a") as log:
        log.write(text + "\n")


class Divider:
    """Runs of one divider at one corner and input frequency, each code simulated once."""

    def __init__(self, header, netlist, folder, f_in, temperature=None):
        self.header, self.netlist, self.folder, self.f_in = header, netlist, Path(folder), f_in
        self.temperature = temperature
        self.parked, self.switched = {}, {}

    def free_running(self, code):
        """Parked output frequency at code."""
        if code not in self.parked:
            expected = TRIM_TARGET * self.f_in / RATIO
            settle = PARKED_SETTLE_CYCLES / expected
            stop = settle + 1.2 * COUNT_CYCLES / expected
            waves = simulate(self.header, self.netlist, self.folder, f"parked_{code}", self.f_in, code, False, stop,
                             temperature=self.temperature)
            edges = output_edges(waves, settle)
            if len(edges) < COUNT_CYCLES // 2:
                frequency = 0.0
            else:
                frequency = measure.frequency(edges[:COUNT_CYCLES + 1])
            self.parked[code] = frequency
            _note(self.folder, f"parked code {code}: {frequency / 1e9:.4f} GHz")
        return self.parked[code]

    def direction(self, code):
        """Count direction with the injection switched at f_in: -1 slow, 0 locked, +1 fast."""
        if code not in self.switched:
            period = RATIO / self.f_in
            settle = SETTLE_CYCLES * period
            stop = settle + (COUNT_CYCLES + 0.5) * period
            waves = simulate(self.header, self.netlist, self.folder, f"switched_{code}", self.f_in, code, True, stop,
                             temperature=self.temperature)
            difference = count_difference(input_edges(waves), output_edges(waves), settle, settle + COUNT_CYCLES * period)
            self.switched[code] = direction(difference)
            _note(self.folder, f"switched code {code}: {difference:+.2f} output counts")
        return self.switched[code]

    def coarse(self):
        return nearest_code(self.free_running, TRIM_TARGET * self.f_in / RATIO)

    def window(self):
        return lock_window(self.direction)


def coarse_trim(header, netlist, folder, f_in):
    """Code whose parked free-running output is nearest TRIM_TARGET times f_in/4."""
    return Divider(header, netlist, folder, f_in).coarse()


def fine_window(header, netlist, folder, f_in):
    """Lowest and highest codes at which the switched divider holds f_in/4."""
    return Divider(header, netlist, folder, f_in).window()


def trim(header, netlist, folder, f_in):
    """The logic's final trim code at f_in: the middle of the fine window."""
    low, high = fine_window(header, netlist, folder, f_in)
    return (low + high) // 2
