"""Closed loop at 400 MHz on the whole transistor deck."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from elvquad import agreement, fits, kit, linear, measure, ring, spice, trim
from elvquad import band as band_rule
from model import run_loop

REF_HZ = 400e6
DIVIDE = 16
DEBUG_RUN_NS = 70
REF_START_NS = 20.0
REF_DRIVER_DELAY = 12e-12
LOCK_TOLERANCE_V = 0.1e-3
LOCK_SPAN_V = 5e-3
STEP_PS_MAX = 3
TOP = Path(__file__).resolve().parent.parent / "ip" / "elvquad.sp"

# fb starts this far ahead of ref, so the loop first slows the ring, away from the divider's upper
# lock edge, which is the nearer one at ss. The undershoot is then about 8 to 15 % of the step. With
# 300 ps the slowest mode alone drifted 4.6 ps over ten cycles at ff, against the row's 5 ps.
STEP_PS = 150.0

# The ring's frequency over the probe's last few ns gives its error at the preset in the whole deck. An
# error beyond DECK_ERROR_MAX means the subdeck's lock voltage does not hold in the whole deck.
PROBE_MEASURE_NS = 5.0
DECK_ERROR_MAX = 3e-3

# A window whose drift stays within half the drift row's limit counts as settled
SETTLED_DRIFT = 2.5e-12

# The drift row must read the loop's slowest mode, so the run ends SETTLE_MARGIN_NS after the linear
# loop's faster modes, with the subdeck's Kvco and the corner's filter, have faded to FADED_DRIFT over
# ten cycles for good. At ff the transistor loop lagged the linear one by about 10 ns, which the
# margin covers.
FADED_DRIFT = 1e-12
SETTLE_MARGIN_NS = 10.0
SETTLE_HORIZON_CYCLES = 200
RUN_LIMIT_NS = 250.0

# Pump and filter as designed, scaled by the corner's rscale and cscale
ICP = 23.2e-6
RESISTANCE = 1e3
ZERO_CAP = 200e-12
POLE_CAP = 5e-12


def band_search(header, netlist, folder, vdd):
    """The logic's band rule on the ring's frequencies at VDD/2; no band within reach raises."""
    if ring.FASTER_WITH_CODE:
        raise spice.SimulationError("the logic's band search takes a higher band code as slower")
    tried = {}

    def frequency_of(code):
        tried[code] = ring.ring_frequency(header, netlist, folder, code, vdd / 2, f"band{code}", tap=True)
        return tried[code]

    return band_rule.search_ring(DIVIDE * REF_HZ, frequency_of).band, tried


def lock_voltage(header, netlist, folder, band, vdd):
    """vctrl at which the regulated ring makes 16 times the reference, by secant steps with the pump off.

    The ring carries its taps, whose load slows it by about 1 %, as it does in the whole deck."""
    target = DIVIDE * REF_HZ
    points = []
    for vctrl in (vdd / 2 - 0.01, vdd / 2 + 0.01):
        points.append((vctrl, ring.ring_frequency(header, netlist, folder, band, vctrl, f"lock{len(points)}",
                                                  tap=True)))
    for step in range(8):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise spice.SimulationError("the ring does not tune with vctrl")
        vnext = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        points.append((vnext, ring.ring_frequency(header, netlist, folder, band, vnext, f"lock{len(points)}",
                                                  tap=True)))
        if abs(points[-1][0] - points[-2][0]) < LOCK_TOLERANCE_V:
            return points[-1][0], lock_gain(points, points[-1][0]), points
    raise spice.SimulationError(f"no lock voltage within {LOCK_TOLERANCE_V * 1e3} mV after {len(points)} runs")


def lock_gain(points, vlock):
    """The ring's slope on vctrl at vlock, from a parabola through every point of the lock search.

    The last secant steps lie microvolts apart, where the frequency's own scatter (a few MHz in the
    vco bench's short runs) swamps their difference, so the slope comes from all the points, which
    span the first two at 10 mV either side of VDD/2.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise measure.MeasureError("lock gain: points must be finite (vctrl, frequency) pairs")
    vctrl, frequency = points.T
    if np.ptp(vctrl) < LOCK_SPAN_V:
        raise measure.MeasureError(f"lock gain: the points span {np.ptp(vctrl) * 1e3:.2f} mV, under {LOCK_SPAN_V * 1e3} mV")
    distinct = len(np.unique(np.round(vctrl / LOCK_TOLERANCE_V)))
    coefficients = np.polyfit(vctrl - vlock, frequency, 2 if distinct >= 3 else 1)
    gain = float(coefficients[-2])
    if not gain > 0:
        raise measure.MeasureError(f"lock gain: the ring does not speed up with vctrl ({gain:.3g} Hz/V)")
    return gain


def bits(value, width, prefix):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(width)}


def stimulus(vdd, band, code, ref_start, pump_on, ref_hz=REF_HZ):
    """Bench sources: every control input and ref through a kit inverter from a 20 ps edge.

    ref idles low until ref_start and the pump stays off until pump_on; None keeps either idle for the whole run.
    """
    period = 1 / ref_hz
    levels = {"preset": 0, "reg_en": 1, "inj_en": 1, "pre_en": 1}
    levels |= bits(band, 3, "b") | bits(code, 5, "t")
    lines = ["vsupply vdd 0 {vdd}", "vinputs vddin 0 {vdd}", "iiref vddin iref 10u"]
    lines += kit.driven_levels(levels, vdd, supply="vddin")
    if pump_on is None:
        lines.append(f"vcp_en cp_en_b 0 {vdd}")
    else:
        lines.append(f"vcp_en cp_en_b 0 pulse({vdd} 0 {pump_on} 20p 20p 1 2)")
    lines.append("xin_cp_en 0 vddin cp_en_b cp_en INVx2_ASAP7_75t_R")
    if ref_start is None:
        lines.append(f"vref ref_b 0 {vdd}")
    else:
        lines.append(f"vref ref_b 0 pulse({vdd} 0 {ref_start} 20p 20p {period / 2 - 20e-12} {period})")
    lines.append("xin_ref 0 vddin ref_b ref INVx2_ASAP7_75t_R")
    for phase in ("clk0", "clk90", "clk180", "clk270"):
        lines.append(f"xload_{phase} 0 vdd {phase} spine_{phase} INVx8_ASAP7_75t_R")
        lines.append(f"cload_{phase} {phase} 0 20f")
        lines.append(f"cspine_{phase} spine_{phase} 0 1f")
    lines.append("xdut ref iref fb pre clk0 clk90 clk180 clk270 b0 b1 b2 t0 t1 t2 t3 t4 "
                 "preset 0 0 0 cp_en reg_en inj_en pre_en ring_tap ring_tap90 vdd 0 elvquad")
    lines.append("cpre pre 0 1f")
    lines.append("cring_tap ring_tap 0 1f")
    lines.append("cring_tap90 ring_tap90 0 1f")
    return lines


def pump_start(header, netlist, folder, vctrl):
    """The disabled pump's operating point at vctrl, as .ic terms for its nodes in the whole deck."""
    lines = ["pump operating point", header, netlist, "vsupply vdd 0 {vdd}", "iiref vdd iref 10u",
             "xbias iref icp vdd vdd vdd 0 bias", "xcp 0 vdd 0 vdd vctrl 0 icp vdd 0 cp", f"vvctrl vctrl 0 {vctrl:.6f}",
             ".control", "op", "print all", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "pump_start")
    found = dict(re.findall(r"(?m)^xcp\.(\w+) = ([-+0-9.eE]+)\s*$", log))
    if not {"ng", "vrep", "dump"} <= found.keys():
        raise spice.SimulationError("pump operating point: the sink gate, vrep or dump is missing from the log")
    return [f"v(xdut.xcp.{name})={float(value):.6f}" for name, value in sorted(found.items())]


def deck(header, netlist, vdd, band, code, vlock, ref_start, pump_on, stop_ns, kick, pump, output="loop.dat",
         ref_hz=REF_HZ):
    lines = ["elvquad closed loop", header, netlist, TOP.read_text()]
    lines += stimulus(vdd, band, code, ref_start, pump_on, ref_hz)
    # The TSPC dividers leave the operating point without a solution at ff, so the run starts
    # from these nodes with every other node at 0 V, at every corner alike
    lines.append(f".ic v(xdut.vctrl)={vlock} v(xdut.xlpf.nz)={vlock} v(xdut.vreg)={vlock} {kick}")

    # From 0 V the pump's replica loop sits on a rail for about 15 ns, and Rd meanwhile puts about
    # 3 uA into vctrl, so the pump starts from its own operating point
    lines += [".ic " + " ".join(pump[index:index + 8]) for index in range(0, len(pump), 8)]
    # 3 ps is 52 steps a cycle at 6.4 GHz; 1 ps moved the ring by 550 ppm and took 2.5 times as long
    lines.append(f".tran {STEP_PS_MAX}p {stop_ns}n 0 {STEP_PS_MAX}p uic")
    lines.append(".control")
    lines.append("run")
    lines.append(f"wrdata {output} v(ref) v(fb) v(xdut.vctrl) i(vsupply) v(xdut.inj)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


NAMES = ["ref", "fb", "vctrl", "isupply", "inj"]


def corner_scale(header, name):
    return spice.header_parameter(header, name)


def step_response(moments, errors, kvco, rscale, cscale, ref_hz=REF_HZ):
    """Measured and linear phase-step responses from the first counted ref edge, and their figures.

    The linear loop starts from the measured first error. Returns (linear errors, figures), with
    times in seconds and errors in seconds of fb lag.
    """
    moments = np.asarray(moments, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(moments) != len(errors) or len(errors) < 3:
        raise measure.MeasureError("step response: too few cycles")
    if not np.allclose(np.diff(moments), 1 / ref_hz, rtol=1e-3, atol=0):
        raise measure.MeasureError("step response: the counted ref edges are not consecutive")
    expected = linear.phase_step(errors[0], kvco, ICP, RESISTANCE * rscale, ZERO_CAP * cscale, POLE_CAP * cscale,
                                 DIVIDE, ref_hz, len(errors))
    times = moments - moments[0]
    figures = {"undershoot": linear.undershoot(errors), "linear_undershoot": linear.undershoot(expected),
               "first_zero": linear.first_zero(times, errors), "linear_first_zero": linear.first_zero(times, expected)}
    figures["undershoot_gap"] = linear.gap_percent(figures["undershoot"], figures["linear_undershoot"])
    figures["first_zero_gap"] = linear.gap_percent(figures["first_zero"], figures["linear_first_zero"])
    return expected, figures


def deck_error(frequency, kvco, offset, ref_hz=REF_HZ):
    """The whole deck's own fractional ring error: its measured frequency against 16 times the reference,
    less what a preset offset from the subdeck's lock voltage puts there on purpose."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(kvco) and kvco > 0 and np.isfinite(offset)):
        raise measure.MeasureError(f"deck error: bad frequency {frequency}, gain {kvco} or offset {offset}")
    target = DIVIDE * ref_hz
    error = (frequency - kvco * offset) / target - 1
    if abs(error) > DECK_ERROR_MAX:
        raise measure.MeasureError(f"deck error: the whole deck runs {error * 1e6:.0f} ppm off the subdeck")
    return float(error)


def settled_for(moments, errors, count=5, limit=SETTLED_DRIFT):
    """How long before the run's end the drift over every ten-cycle window has stayed within limit, in s.

    Zero when the last window is outside it.
    """
    moments = np.asarray(moments, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if moments.shape != errors.shape or len(errors) < 2 * count or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("settling: moments and errors must be finite, of one length and hold ten cycles")
    start = len(errors)
    while start > 2 * count and abs(measure.drift(errors[:start - 1], count)) <= limit:
        start -= 1
    if abs(measure.drift(errors, count)) > limit:
        return 0.0
    return float(moments[-1] - moments[start - 1])


def run_length(first_edge, kvco, rscale, cscale, ref_hz=REF_HZ, step=STEP_PS * 1e-12, margin=SETTLE_MARGIN_NS * 1e-9,
               limit=RUN_LIMIT_NS * 1e-9):
    """End of the main run and the moment the linear loop's faster modes have faded, in s, for a run whose
    first counted ref edge is first_edge. The run never goes beyond limit."""
    if not (np.isfinite(first_edge) and first_edge > 0):
        raise measure.MeasureError(f"run length: bad first edge {first_edge}")
    total, slowest = linear.slowest_mode(step, kvco, ICP, RESISTANCE * rscale, ZERO_CAP * cscale, POLE_CAP * cscale,
                                         DIVIDE, ref_hz, SETTLE_HORIZON_CYCLES)
    moments = first_edge + np.arange(SETTLE_HORIZON_CYCLES) / ref_hz
    faded = settled_for(moments, total - slowest, limit=FADED_DRIFT)
    if faded <= 0:
        raise measure.MeasureError(f"run length: the faster modes do not fade in {SETTLE_HORIZON_CYCLES} cycles")
    faded_at = moments[-1] - faded
    return min(faded_at + margin, limit), faded_at


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / REF_HZ
    sub = folder / "subdeck"
    # band and trim from the bench's own short fits
    band, tried = band_search(header, netlist, sub, vdd)
    # ELVQUAD_TRIM_CODE holds the divider's code for a designer's run and skips the trim (never in CI)
    held = os.environ.get("ELVQUAD_TRIM_CODE")
    if held:
        code = int(held)
        print(f"trim held at code {code}, not trimmed", file=sys.stderr)
    else:
        code = trim.trim(header, netlist, folder / "trim", DIVIDE * REF_HZ)

    # lock voltage with the pump off on regulator, ring and buffer
    vlock, kvco, points = lock_voltage(header, netlist, sub, band, vdd)
    offset = float(os.environ.get("ELVQUAD_PRESET_OFFSET_MV", "0")) * 1e-3
    vpreset = vlock + offset

    # The divider settles into one of four lock states at start-up, so the probe must match the
    # main run exactly until ref starts: ref idles and the pump stays off in both.
    kick = ring.START_KICK
    pump = pump_start(header, netlist, sub, vpreset)

    pump.append(f"v(xdut.vb)={trim.dac_start(header, netlist, vdd, code, sub):.6f}")
    probe_ns = REF_START_NS + 2 * period * 1e9
    spice.run(deck(header, netlist, vdd, band, code, vpreset, None, None, probe_ns, kick, pump, "probe.dat"), folder,
              "probe", ["probe.dat"])
    data = spice.read_wrdata(folder / "probe.dat", NAMES)
    ring_edges = measure.crossings(data["time"], data["inj"], vdd / 2, True, start=(probe_ns - PROBE_MEASURE_NS) * 1e-9)
    ring_error = deck_error(measure.frequency(ring_edges), kvco, offset)

    # The whole deck at its coarser step runs 350 to 800 ppm slow at the subdeck's lock voltage, so ref
    # follows it and the loop sees the phase step alone. Moving the preset instead would move the
    # divider's lock state and need a second probe for fb's edge.
    ref_hz = REF_HZ * (1 + ring_error)
    period = 1 / ref_hz
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, True, start=REF_START_NS * 1e-9)
    ref_start = fb_edges[0] + STEP_PS * 1e-12 - REF_DRIVER_DELAY

    # The pump starts after ref's second edge, once the detector has cleared the state that the idle ref left
    pump_on = ref_start + 1.2 * period
    stop, faded_at = run_length(ref_start + 2 * period, kvco, corner_scale(header, "rscale"),
                                corner_scale(header, "cscale"), ref_hz)
    run_ns = stop * 1e9
    # ELVQUAD_LOOP_DEBUG and ELVQUAD_LOOP_RUN_NS set a short or another length for a designer's run (never in CI)
    if os.environ.get("ELVQUAD_LOOP_DEBUG"):
        run_ns = DEBUG_RUN_NS
    if os.environ.get("ELVQUAD_LOOP_RUN_NS"):
        run_ns = float(os.environ["ELVQUAD_LOOP_RUN_NS"])
    if run_ns != stop * 1e9:
        print(f"run of {run_ns:g} ns, not {stop * 1e9:.1f} ns", file=sys.stderr)
    spice.run(deck(header, netlist, vdd, band, code, vpreset, ref_start, pump_on, run_ns, kick, pump, ref_hz=ref_hz),
              folder, "loop", ["loop.dat"])
    data = spice.read_wrdata(folder / "loop.dat", NAMES)
    time = data["time"]
    ref_edges = measure.crossings(time, data["ref"], vdd / 2, True, start=pump_on)
    fb_edges = measure.crossings(time, data["fb"], vdd / 2, True, start=pump_on - period / 2)
    moments, errors = measure.phase_errors(ref_edges, fb_edges)
    if len(errors) < len(ref_edges) - 1:
        raise measure.MeasureError(f"fb has no edge near {len(ref_edges) - len(errors)} ref edges: the loop slipped")
    last = errors[-10:]
    power = measure.mean_power(time, np.full(time.shape, vdd), data["isupply"], ref_edges[-10], time[-1])
    first = fb_edges[(fb_edges >= ref_edges[0] - period / 2)][:11]
    fb_rate = measure.frequency(first)

    expected, figures = step_response(moments, errors, kvco, corner_scale(header, "rscale"), corner_scale(header, "cscale"),
                                      ref_hz)
    np.savetxt(folder / "lock.csv", np.column_stack([moments, errors, np.interp(moments, time, data["vctrl"]), expected]),
               delimiter=",", header="time_s,phase_error_s,vctrl_v,linear_error_s", comments="")
    print(f"step_ps = {abs(errors[0]) * 1e12:.3f}")
    print(f"phase_error_ps = {np.max(np.abs(last)) * 1e12:.3f}")
    print(f"drift_ps = {abs(measure.drift(errors)) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"freq_error_ppm = {(fb_rate / ref_hz - 1) * 1e6:.1f}")
    print(f"settled_for_ns = {settled_for(moments, errors) * 1e9:.1f}")
    print(f"run_ns = {run_ns:.1f}")
    print(f"linear_faded_ns = {faded_at * 1e9:.1f}")
    print(f"undershoot_ps = {figures['undershoot'] * 1e12:.3f}")
    print(f"linear_undershoot_ps = {figures['linear_undershoot'] * 1e12:.3f}")
    print(f"undershoot_gap_pct = {figures['undershoot_gap']:.2f}")
    print(f"first_zero_ns = {figures['first_zero'] * 1e9:.3f}")
    print(f"linear_first_zero_ns = {figures['linear_first_zero'] * 1e9:.3f}")
    print(f"first_zero_gap_pct = {figures['first_zero_gap']:.2f}")
    print(f"band = {band}")
    print(f"trim = {code}")
    print(f"vlock_mv = {vlock * 1e3:.3f}")
    print(f"preset_mv = {vpreset * 1e3:.3f}")
    print(f"probe_error_ppm = {ring_error * 1e6:.1f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.2f}")
    model_step(header, netlist, folder / "model", vdd, band, vlock, kvco, offset, ref_hz, moments, errors, expected)
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


# The model runs at 1 ps because adc_bridge only sees a crossing at a time point
MODEL_MAX_STEP = 1e-12


def model_run(parameters, folder, band, offset, ref_hz, first_error, cycles):
    """The fitted model's phase errors at its first cycles ref edges, from the same preset offset and the same
    first error as the transistor run. Returns (moments, errors) from the model's first ref edge."""
    osdi = run_loop.compile_osdi(folder)
    period = 1 / ref_hz

    # run_loop puts the first ref edge at a quarter period less the step, and the pump acts on it
    stop = period / 4 - first_error + (cycles - 0.25) * period
    text = run_loop.deck(parameters, osdi, band, ref_hz, first_error, stop, offset, MODEL_MAX_STEP)
    spice.run(text, folder, "model", ["loop.txt"])
    data = spice.read_wrdata(folder / "loop.txt", run_loop.SIGNALS)
    half = parameters["supply"]["vdd"] / 2
    reference = measure.crossings(data["time"], data["ref"], half)
    feedback = measure.crossings(data["time"], data["fb"], half)
    return measure.phase_errors(reference, feedback)


def model_step(header, netlist, folder, vdd, band, vlock, kvco, offset, ref_hz, moments, errors, expected):
    """Fit the model at the bench's corner about its own lock, run it on the transistors' step, and print
    the largest gap between the two responses with the model's figures."""
    before = spice.cpu_minutes()
    parameters = fits.phase_step(header, netlist, folder / "fits", vdd, band, vlock, kvco, ref_hz)
    parameters = fits.write(parameters, folder / "fitted.toml",
                            f"Model parameters fitted by the loop bench, corner {os.environ.get('SIGNOFF_CORNER', '')}")
    model_moments, model_errors = model_run(parameters, folder, band, offset, ref_hz, errors[0], len(errors))
    period = 1 / ref_hz
    gap, at = agreement.response_gap((moments, errors), (model_moments, model_errors), period)

    shown = model_errors[:len(errors)]
    times = moments - moments[0]
    np.savetxt(folder / "agreement.csv", np.column_stack([times, errors, shown, expected]), delimiter=",",
               header="time_s,transistor_error_s,model_error_s,linear_error_s", comments="")
    pump = parameters["pump"]
    lock = parameters["fit"]["lock"][f"ref_{round(ref_hz / 1e6)}"]
    print(f"agreement_pct = {gap:.2f}")
    print(f"agreement_at_ns = {at * 1e9:.1f}")
    print(f"model_step_ps = {abs(shown[0]) * 1e12:.3f}")
    print(f"model_phase_error_ps = {np.max(np.abs(shown[-10:])) * 1e12:.3f}")
    print(f"model_undershoot_ps = {linear.undershoot(shown) * 1e12:.3f}")
    print(f"model_first_zero_ns = {linear.first_zero(times, shown) * 1e9:.3f}")
    print(f"model_icp_ua = {pump['current_a'] * 1e6:.3f}")
    print(f"model_pump_mismatch_pct = {pump['mismatch'] * 100:.3f}")
    print(f"model_reg_gain = {parameters['regulator']['gain']:.4f}")
    print(f"model_reg_pole_mhz = {lock['regulator_pole_hz'] * 1e-6:.1f}")
    print(f"model_reset_delay_ps = {parameters['detector']['reset_delay_s'] * 1e12:.2f}")
    print(f"model_cpu_min = {spice.cpu_minutes() - before:.2f}")


if __name__ == "__main__":
    main()
