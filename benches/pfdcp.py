"""Testbench for the detector, charge pump and loop filter."""

import os

import numpy as np

from elvquad import measure, pump, spice

PERIOD = 2.5e-9
MARGIN = 0.15

# Window sweep: one pump per vctrl point and direction, so that each starts from its own
# operating point, and the mean current after up or dn has settled
WINDOW_POINTS = 9
WINDOW_START = 1.2e-9
WINDOW_STOP = 1.6e-9

# Static error: fb delay against ref at 400 MHz, mean pump current over a whole cycle once
# the detector has seen one pair of edges (later cycles repeat it to 0.1 nA)
OFFSETS = (-20e-12, 0.0, 20e-12)
FIRST_EDGE = PERIOD / 2 + 0.2e-9
SETTLE_CYCLES = 1
AVERAGE_CYCLES = 1

# Preset: filter and its capacitors start at 0 V, pump disabled
PRESET_STOP = 5e-6
PRESET_STEP = 1e-9

# Enable and hold: detector idle, filter preset to VDD/2, pump enabled, disabled for the fine trim's
# search and enabled again. Each step is the largest move of vctrl within STEP_WINDOW of its edge,
# and the droop is taken over HOLD once the disable step has settled.
ENABLE_AT = 20e-9
ENABLED_FOR = 100e-9
STEP_WINDOW = 50e-9
HOLD = 2.4e-6
HOLD_STEP = 100e-12

# fb's walk over the hold is vctrl's move from its value before the disable, integrated over the
# hold and scaled by the ring's gain and the division. The gain is the top of the loop bench's Kvco
# near lock at the three corners (36 to 46 GHz/V).
KVCO_NEAR_LOCK = 46e9
DIVIDE = 16


def window(header, netlist, folder, vdd):
    """Up and down currents over the control window, from pumps whose detectors are held in one state."""
    levels = np.linspace(MARGIN, vdd - MARGIN, WINDOW_POINTS)

    # ref makes one rising edge in the up pumps, fb in the down pumps, and the other input stays high
    once = (f"pwl(0 0 {pump.ARM:.4e} 0 {pump.ARM + pump.EDGE:.4e} {{vdd}} {pump.RISE:.4e} {{vdd}} "
            f"{pump.RISE + pump.EDGE:.4e} 0)")
    body = pump.driver("en", "0") + pump.driver("edge", once) + pump.driver("still", "0")
    tags = []
    for index, level in enumerate(levels):
        for direction, ref, fb in (("up", "edge", "still"), ("dn", "still", "edge")):
            tag = f"{direction}{index}"
            tags.append(tag)
            body += pump.pump(tag, ref, fb, f"{level:.4f}")
    pump.run(pump.deck("window", header, netlist, body, WINDOW_STOP, pump.STEP, [f"i(v{tag})" for tag in tags]),
              folder, "window", ["window.dat"])
    data = spice.read_wrdata(folder / "window.dat", tags)

    def mean(tag):
        return measure.mean_value(data["time"], data[tag], WINDOW_START, WINDOW_STOP)

    iup = np.array([mean(f"up{index}") for index in range(WINDOW_POINTS)])
    idn = np.array([-mean(f"dn{index}") for index in range(WINDOW_POINTS)])
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise measure.MeasureError(f"pump current of the wrong sign: up {iup}, down {idn}")
    mismatch = 100 * np.abs(iup - idn) / (0.5 * (iup + idn))
    with open(folder / "window.txt", "w") as table:
        table.write("vctrl_v iup_ua idn_ua mismatch_pct\n")
        for row in zip(levels, iup * 1e6, idn * 1e6, mismatch):
            table.write(" ".join(f"{value:.4f}" for value in row) + "\n")
    centre = WINDOW_POINTS // 2
    return float(mismatch.max()), iup[centre], idn[centre]


def static_error(header, netlist, folder, vdd):
    """fb offset at which the mean pump current is zero, at the window's edges and centre."""
    levels = {"low": MARGIN, "mid": vdd / 2, "high": vdd - MARGIN}
    clock = f"pulse(0 {{vdd}} {{delay}} {pump.EDGE} {pump.EDGE} {PERIOD / 2 - pump.EDGE:.4e} {PERIOD:.4e})"

    body = pump.driver("en", "0") + pump.driver("preset", "{vdd}")
    tags = []
    for level, voltage in levels.items():
        for index, offset in enumerate(OFFSETS):
            tag = f"{level}{index}"
            tags.append((level, offset, tag))
            body += pump.driver(f"ref_{tag}", clock.replace("{delay}", f"{FIRST_EDGE - PERIOD / 2:.4e}"))
            body += pump.driver(f"fb_{tag}", clock.replace("{delay}", f"{FIRST_EDGE - PERIOD / 2 + offset:.4e}"))
            body += pump.pump(tag, f"ref_{tag}", f"fb_{tag}", f"{voltage:.4f}", "preset")
    stop = FIRST_EDGE + (SETTLE_CYCLES + AVERAGE_CYCLES + 0.5) * PERIOD
    vectors = [f"i(v{tag})" for _, _, tag in tags]
    pump.run(pump.deck("static", header, netlist, body, stop, pump.STEP, vectors), folder, "static", ["static.dat"])
    data = spice.read_wrdata(folder / "static.dat", [tag for _, _, tag in tags])

    begin = FIRST_EDGE + (SETTLE_CYCLES - 0.5) * PERIOD
    end = begin + AVERAGE_CYCLES * PERIOD
    errors = {}
    with open(folder / "static.txt", "w") as table:
        table.write("level offset_ps current_ua\n")
        for level in levels:
            chosen = [(offset, tag) for name, offset, tag in tags if name == level]
            shifts = np.array([offset for offset, _ in chosen])
            currents = np.array([measure.mean_value(data["time"], data[tag], begin, end) for _, tag in chosen])
            for shift, current in zip(shifts, currents):
                table.write(f"{level} {shift * 1e12:.1f} {current * 1e6:.4f}\n")

            # Up current grows as fb lags, so the balance is a rising crossing of zero
            zeros = measure.crossings(shifts, currents, 0.0, rising=True)
            if len(zeros) != 1:
                raise measure.MeasureError(f"{level}: {len(zeros)} balance points in {currents}")
            errors[level] = float(zeros[0])
    return errors


def preset(header, netlist, folder, vdd):
    """vctrl after the preset has pulled the filter up from 0 V, with the pump disabled."""
    body = pump.driver("en", "{vdd}") + pump.driver("preset", "0")
    body += ["ipreset vdd iref_preset 10u",
             "xbias_preset iref_preset icp_preset vdd vdd vdd 0 bias",
             "xcp_preset 0 vdd 0 vdd vctrl en icp_preset vdd 0 cp",
             "xlpf vctrl preset 0 0 0 vdd 0 lpf",
             ".ic v(vctrl)=0 v(xlpf.nz)=0"]
    pump.run(pump.deck("preset", header, netlist, body, PRESET_STOP, PRESET_STEP, ["v(vctrl)"]),
              folder, "preset", ["preset.dat"])
    data = spice.read_wrdata(folder / "preset.dat", ["vctrl"])
    return abs(data["vctrl"][-1] - vdd / 2)


def largest_move(time, signal, moment, window, lead=1e-9):
    """Largest move of the signal within window after moment, with its sign, from its value lead before moment."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise measure.MeasureError("step: time and signal must be finite and of one length")
    if not (time[0] <= moment - lead and moment + window <= time[-1]):
        raise measure.MeasureError(f"step: {moment} to {moment + window} is not inside the run")
    start = np.interp(moment - lead, time, signal)
    inside = signal[(time > moment - lead) & (time <= moment + window)] - start
    if inside.size == 0:
        raise measure.MeasureError("step: no sample after the edge")
    return float(inside[np.argmax(np.abs(inside))])


def enable_events(time, vctrl, enable, disable, reenable, window, hold):
    """Enable step, disable step, droop over hold and re-enable step of vctrl, signed, in volts."""
    enabled = largest_move(time, vctrl, enable, window)
    disabled = largest_move(time, vctrl, disable, window)
    settled = disable + window
    if reenable < settled + hold:
        raise measure.MeasureError("droop: the hold ends before the re-enable")
    droop = float(np.interp(settled + hold, time, vctrl) - np.interp(settled, time, vctrl))
    again = largest_move(time, vctrl, reenable, window)
    return enabled, disabled, droop, again


def hold_walk(time, vctrl, disable, hold, kvco=KVCO_NEAR_LOCK, divide=DIVIDE, lead=1e-9):
    """fb's walk in reference cycles over hold after disable, signed, positive for a faster ring."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape or not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(time)):
        raise measure.MeasureError("walk: time and vctrl must be finite and of one length")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("walk: time must rise")
    if not (kvco > 0 and divide > 0 and hold > 0):
        raise measure.MeasureError("walk: gain, division and hold must be positive")
    if not (time[0] <= disable - lead and disable + hold <= time[-1]):
        raise measure.MeasureError(f"walk: {disable - lead} to {disable + hold} is not inside the run")
    start = np.interp(disable - lead, time, vctrl)
    inside = (time > disable) & (time < disable + hold)
    moments = np.concatenate(([disable], time[inside], [disable + hold]))
    moves = np.interp(moments, time, vctrl) - start
    area = float(np.sum(0.5 * (moves[1:] + moves[:-1]) * np.diff(moments)))
    return kvco / divide * area


def enable_source(moments, edge=pump.EDGE):
    """pwl text of en's source, which starts high and toggles at each moment with an edge of its own width.

    en is the source's inverse. The times carry enough digits that no edge collapses at a microsecond.
    """
    moments = [float(moment) for moment in moments]
    if not all(np.isfinite(moments)) or any(later - earlier <= edge for earlier, later in zip(moments, moments[1:])):
        raise measure.MeasureError(f"enable source: moments {moments} must rise by more than an edge")
    points, level = ["0 {vdd}"], "{vdd}"
    for moment in moments:
        other = "0" if level == "{vdd}" else "{vdd}"
        points += [f"{moment:.9e} {level}", f"{moment + edge:.9e} {other}"]
        level = other
    return f"pwl({' '.join(points)})"


def enable(header, netlist, folder, vdd):
    """vctrl through an enable, a disable held over the fine trim and a re-enable, with the detector idle."""
    disable = ENABLE_AT + ENABLED_FOR
    reenable = disable + STEP_WINDOW + HOLD
    stop = reenable + STEP_WINDOW + 1e-9
    body = pump.driver("en", enable_source((ENABLE_AT, disable, reenable)))
    body += pump.driver("preset", "{vdd}") + pump.driver("still", "0")
    body += pump.pump("hold", "still", "still", None, "preset")
    body.append(f".ic v(vctrl_hold)={vdd / 2:.4f} v(xlpf_hold.nz)={vdd / 2:.4f}")
    vectors = ["v(vctrl_hold)", "v(xlpf_hold.nz)", "v(up_hold)", "v(dn_hold)"]
    pump.run(pump.deck("enable", header, netlist, body, stop, HOLD_STEP, vectors), folder, "enable", ["enable.dat"])
    data = spice.read_wrdata(folder / "enable.dat", ["vctrl", "nz", "up", "dn"])
    if max(np.max(data["up"]), np.max(data["dn"])) > 0.1 * vdd:
        raise measure.MeasureError("enable: the detector did not stay idle")
    events = enable_events(data["time"], data["vctrl"], ENABLE_AT, disable, reenable, STEP_WINDOW, HOLD)
    return events + (hold_walk(data["time"], data["vctrl"], disable, HOLD),)


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])

    worst, iup, idn = window(header, netlist, folder, vdd)
    print(f"window_mismatch_pct = {worst:.3f}")
    print(f"iup_ua = {iup * 1e6:.3f}")
    print(f"idn_ua = {idn * 1e6:.3f}")

    errors = static_error(header, netlist, folder, vdd)
    print(f"static_error_ps = {max(abs(value) for value in errors.values()) * 1e12:.3f}")
    print(f"static_error_signed_ps = {errors['mid'] * 1e12:.3f}")

    print(f"preset_error_mv = {preset(header, netlist, folder, vdd) * 1e3:.3f}")

    enabled, disabled, droop, again, walk = enable(header, netlist, folder, vdd)
    print(f"enable_step_mv = {max(abs(enabled), abs(again)) * 1e3:.4f}")
    print(f"disable_step_mv = {abs(disabled) * 1e3:.4f}")
    print(f"droop_mv = {abs(droop) * 1e3:.4f}")
    print(f"hold_walk_cycles = {abs(walk):.4f}")
    print(f"enable_step_signed_mv = {enabled * 1e3:.4f}")
    print(f"reenable_step_signed_mv = {again * 1e3:.4f}")
    print(f"disable_step_signed_mv = {disabled * 1e3:.4f}")
    print(f"droop_signed_mv = {droop * 1e3:.4f}")
    print(f"hold_walk_signed_cycles = {walk:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
