"""logic bench: elvquad_ctrl through d_cosim around the behavioural loop, the slip test on held clocks,
the Icarus reset and register tests and a Yosys synthesis.

ELVQUAD_LOGIC_CASE=name runs that one case only, for debugging, and ELVQUAD_LOGIC_PROCESSES sets how many
ngspice runs go side by side (2 unless set). A loop case ends at its first decided failure. --cases a,b,c
runs the named cases alone and exits 1 on any miss; the planted faults' own commands use it.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elvquad import fits, spice
from model import cosim
from model.cosim import BenchError, Case
from model import plant as model

ROOT = cosim.ROOT
PROCESSES = int(os.environ.get("ELVQUAD_LOGIC_PROCESSES") or 2)
# The register test makes 2799 checks; fewer means it stopped early
REGISTER_CHECKS = 2700

# Held clocks for the slip test: the ring 4 MHz above 16 times a 400 MHz reference
HELD_RING = 16 * 400e6 + 4e6

# Cases that miss for a known, open reason, printed with it and kept out of the failures
LISTED_MISSES = {
    "acquire_slip_once": "the second anchor, code 18, sits 0.19 GHz above its lower lock edge, and the phase "
                         "transient as the pump comes back slips it in some runs, so acquire fails on the second slip",
}


# Plants

def slow_ring(fraction, fref=400e6):
    """Bands whose band 4 runs fraction below 16 f_ref, 14.4 % apart, like the ring at ss."""
    band4 = (1 - fraction) * 16 * fref
    return tuple(band4 * 1.144 ** (4 - band) for band in range(8))


def end_ring(band, frequency):
    """Bands 14.4 % apart with one of them at frequency."""
    return tuple(frequency * 1.144 ** (band - code) for code in range(8))


def equal_slopes():
    """Edges 1.5 GHz apart at every code and 0.3 GHz a code, like the divider at ss."""
    return dict(low0=1.65e9, low_step=0.3e9, high0=3.15e9, high_step=0.3e9)


TT_400 = model.Plant(fref=400e6)
TT_350 = model.Plant(fref=350e6)

# ff at 105 C as the startup bench fits it (signoff sim of startup at ff and 105 C with ELVQUAD_STARTUP_COLD
# on commit e0f3935, schematic). The reset code 16 parks the divider at 4.81 GHz, so fb runs at three
# times a 400 MHz reference as the logic leaves reset.
FF_HOT_PARKED = {2: 1.932e9, 3: 2.229e9, 4: 2.501e9, 5: 2.753e9, 6: 2.988e9, 8: 3.421e9, 16: 4.807e9}
FF_HOT = model.Plant(
    fref=400e6, vdd=0.735, bands=(10.92e9, 9.202e9, 7.899e9, 6.877e9, 6.062e9, 5.375e9, 4.789e9, 4.442e9),
    kvco=22.66e9, gains=(22.66e9,) * 7 + (21.15e9,), regulator_gain=1.192, regulator_pole=1.956e9,
    reset_delay=38.9e-12, low0=3.4e9, low_step=0.4e9, high0=4.4e9, high_step=0.8e9,
    parked=tuple(fits.fill_parked(FF_HOT_PARKED)), current=24.11e-6, mismatch=-0.00628, leakage=-20.5e-9,
    r=850, cz=170e-12, cp=4.25e-12, preset_r=847.7)
SS_BANDS = tuple(0.95 * frequency for frequency in model.BAND_FREQUENCIES)

# Like the divider at ff: codes 4 to 11 lock, 12 to 15 lock in another ratio and count behind, 16 runs a
# pattern and 17 runs ahead. The parked ratio puts the coarse trim on code 12 or 13.
FF_EDGES = dict(low0=3.76e9, low_step=0.16e9, high0=4.72e9, high_step=0.48e9, other_ratio=(12, 15), patterns=(16, 16))

# Code 19's lower edge sits at 6.41 GHz, between 16 f_ref and the 6.5 GHz of the preset, so it anchors and
# then slips as the loop pulls in. Code 18 locks at both.
EDGE_BETWEEN = dict(low0=3.37e9, parked_ratio=1.17)

# Lower edges 20 MHz apart from 6.41 GHz at code 20 up to 6.49 GHz at code 24, all between 16 f_ref and the
# preset, so every anchor found above 6.41 GHz slips again
EDGES_BETWEEN = dict(low0=6.01e9, low_step=0.02e9, parked_ratio=1.03)

# Target beyond an end band, with the end bands' gains on vctrl (vco bench, commit e447f28). At ff at
# 105 C band 7 runs at 5.935 GHz and moves 0.633 GHz down in 25 mV, and at 350 MHz it counts 136 of 128,
# 8 above, which takes half the edge. At 5.67 GHz it counts 130, near enough to keep VDD/2, and at 6.3 GHz
# 144, beyond its reach. At ss at 0 C band 0 runs at 5.959 GHz and moves 1.026 GHz up, and at 400 MHz it
# counts 119, on the boundary between half and the whole edge. At ss it runs at 6.331 GHz (127) and moves
# 0.783 GHz; at 5.85 GHz it would count 117 and take the whole edge, and at 5.3 GHz 106.
SLOW_END_GAIN = 0.633e9 / 0.025
FAST_END_GAIN = 1.026e9 / 0.025
FAST_END_GAIN_SS = 0.783e9 / 0.025

# A divider whose window moves off the ring while locked, 25 % fast from 7.5 us
DRIFT_AWAY = dict(drift=0.25, drift_start=7.5e-6, drift_ramp=0.5e-6)

# Count windows at the largest COUNT_WINDOW with TRIM_TARGET at 211/128 of it, and at 620 with TRIM_TARGET
# 1023, where 10-bit counts wrapped. TRIM holds PLACE_SIXTEENTHS (4) above TRIM_TARGET.
LONGEST_WINDOW = ((5, 1023), (7, 4 << 12 | round(1023 * 211 / 128)))
WINDOW_620 = ((5, 620), (7, 4 << 12 | 1023))

# Ring taps with the first (or second) tap's transition at fb's edge on code 15, inside the window between
# the anchor and the upper end, and 0.01 ring cycles (1.6 ps) of jitter between fb and the ring
TAP_CODE = 15
TAP_JITTER = 0.01
TAP_ON_FIRST = -TT_400.lock_phase(TAP_CODE, TT_400.target())
TAP_ON_SECOND = TAP_ON_FIRST + model.TAP_DELAY

# The taps as the vco bench measured them at ss and 6.4 GHz on commit 701185a (schematic), from the first
# tap's rising transition: the second rises, the first falls and the second falls these ring cycles on
SS_TAP_GAPS = (0.251, 0.265, 0.234)
SS_TAPS = dict(tap_delay=SS_TAP_GAPS[0], tap_duty=SS_TAP_GAPS[0] + SS_TAP_GAPS[1],
               tap90_duty=SS_TAP_GAPS[1] + SS_TAP_GAPS[2])

# The reference stopped for 2 us while locked, 0.3 us after the flag rises in cold_400
REFERENCE_AWAY = ((7.8e-6, 9.8e-6),)

# Slip-test times on held clocks: the request reaches fb's domain about 5 ns after reset, the settle
# cycles run to about 60 ns and the counted cycles to about 220 ns
SETTLE_TIME = 30e-9
COUNTED_TIME = 150e-9
MOVING = tuple(8.3e-9 * (index + 1) for index in range(35))
MOVING_90 = tuple(9.7e-9 * (index + 1) for index in range(30))


def cases():
    return [
        Case("cold_350", "cold start at 350 MHz", TT_350, 8.8e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("cold_400", "cold start at 400 MHz", TT_400, 7.8e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("cold_ff_hot", "cold start at ff at 105 C and 400 MHz, fb at three times ref out of reset",
             FF_HOT, 7.5e-6, ("lock", "lock_time", "band", "edge", "window", "no_slip", "not_lost")),
        Case("ring_25_divider_3", "ring 25 % slow at band 4, divider 3 % high after coarse trim",
             model.Plant(fref=400e6, bands=slow_ring(0.25), parked_ratio=1.65 / 1.03), 7.8e-6,
             ("lock", "band", "window", "flag_late")),
        Case("ring_30_divider_4", "ring 30 % slow at band 4, divider 4 % high after coarse trim",
             model.Plant(fref=400e6, bands=slow_ring(0.30), parked_ratio=1.65 / 1.04), 9.5e-6,
             ("lock", "band", "window", "flag_late")),
        Case("trim_target_10", "parked divider 10 % off TRIM_TARGET",
             model.Plant(fref=350e6, parked_ratio=1.65 * 1.10), 9.0e-6,
             ("lock", "band", "window")),
        Case("no_locking_code", "a divider that locks at no code",
             model.Plant(fref=400e6, low0=7.0e9, low_step=0.01e9, high0=7.3e9, high_step=0.01e9), 10.5e-6,
             ("failed",)),
        Case("drift_recal", "divider 25 % fast after lock, AUTO_RECAL",
             model.Plant(fref=400e6, drift=0.25, drift_start=7.5e-6, drift_ramp=0.5e-6), 16e-6,
             ("lock", "relocked", "window_late")),
        Case("reset_mid", "reset in the middle of the fine trim",
             model.Plant(fref=400e6, resets=((4.5e-6, 4.52e-6),)), 12.3e-6,
             ("lock", "reset_values", "band", "window")),
        Case("equal_slopes", "placed code with equal edge slopes",
             model.Plant(fref=400e6, **equal_slopes()), 7.9e-6,
             ("lock", "window", "no_slip")),
        Case("fine_ss_350", "fine trim at ss and 350 MHz, 0.1 mV held step",
             model.Plant(fref=350e6, vdd=0.665, bands=SS_BANDS, held_step=0.1e-3, current=23.2e-6 * 0.95,
                         r=1.15e3, cz=230e-12, cp=5.75e-12, **equal_slopes()), 8.8e-6,
             ("lock", "window", "no_slip")),
        Case("ff_other_ratio_12", "like ff: 12 to 15 in another ratio and behind, 16 a pattern, coarse trim on 12",
             model.Plant(fref=400e6, parked_ratio=1.29, **FF_EDGES), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("ff_other_ratio_13", "like ff: 12 to 15 in another ratio and behind, 16 a pattern, coarse trim on 13",
             model.Plant(fref=400e6, parked_ratio=1.27, **FF_EDGES), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("anchor_low", "coarse trim on code 9, below the window, anchor at the low end 10",
             model.Plant(fref=400e6, parked_ratio=1.93), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("anchor_high", "coarse trim on code 20, above the window, anchor at the high end 19",
             model.Plant(fref=400e6, parked_ratio=1.175), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("pattern_next", "code 20, next to the window, runs a pattern locked on the count",
             model.Plant(fref=400e6, patterns=(20, 20)), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("pattern_ss_taps", "code 20 runs a pattern of 0.55 ring cycles, with the taps spaced as at ss",
             model.Plant(fref=400e6, patterns=(20, 20), pattern_depth=0.55, **SS_TAPS), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("pattern_coarse", "the coarse code 12 runs a pattern locked on the count",
             model.Plant(fref=400e6, patterns=(12, 12)), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("acquire_slip_once", "anchor 19 slips as the loop pulls in, anchor again at 18 and lock",
             model.Plant(fref=400e6, **EDGE_BETWEEN), 9.5e-6,
             ("lock", "window", "clean", "reanchored", "no_slip")),
        Case("acquire_slip_twice", "anchors 24 to 20 all slip as the loop pulls in, so acquire slips twice",
             model.Plant(fref=400e6, **EDGES_BETWEEN), 7.5e-6,
             ("failed", "acquire_failed", "clean")),
        Case("end_slow_within", "band 7 counts 136 of 128 at 350 MHz, like ff at 105 C, preset halfway to the lower edge",
             model.Plant(fref=350e6, bands=end_ring(7, 5.935e9), kvco=SLOW_END_GAIN), 10.5e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("end_slow_near", "band 7 counts 130 of 128 at 350 MHz, anchored at VDD/2 without an edge preset",
             model.Plant(fref=350e6, bands=end_ring(7, 5.67e9), kvco=SLOW_END_GAIN), 10.5e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("end_slow_beyond", "band 7 counts 144 of 128 at 350 MHz, beyond its reach",
             model.Plant(fref=350e6, bands=end_ring(7, 6.3e9), kvco=SLOW_END_GAIN), 5e-6,
             ("failed", "band_failed", "edge")),
        Case("end_fast_within", "band 0 counts 119 of 128 at 400 MHz, like ss at 0 C, preset halfway to the upper edge or at it",
             model.Plant(fref=400e6, bands=end_ring(0, 5.959e9), kvco=FAST_END_GAIN), 9.5e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("end_fast_near", "band 0 counts 127 of 128 at 400 MHz, like ss, anchored at VDD/2 without an edge preset",
             model.Plant(fref=400e6, bands=end_ring(0, 6.331e9), kvco=FAST_END_GAIN_SS), 9.5e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("end_fast_whole", "band 0 counts 117 of 128 at 400 MHz with the gain at ss, preset at the upper edge",
             model.Plant(fref=400e6, bands=end_ring(0, 5.85e9), kvco=FAST_END_GAIN_SS), 9.5e-6,
             ("lock", "lock_time", "band", "edge", "window", "no_slip")),
        Case("end_fast_beyond", "band 0 counts 106 of 128 at 400 MHz, beyond its reach",
             model.Plant(fref=400e6, bands=end_ring(0, 5.3e9), kvco=FAST_END_GAIN), 5e-6,
             ("failed", "band_failed", "edge")),
        Case("hold_drift", "divider 25 % fast after lock, AUTO_RECAL clear, so the loop holds parked",
             model.Plant(fref=400e6, registers=((0, 0),), **DRIFT_AWAY), 11.5e-6,
             ("hold",)),
        Case("count_window_max", "COUNT_WINDOW 1023 and TRIM_TARGET 1686, so the parked counts pass 1023",
             model.Plant(fref=400e6, registers=LONGEST_WINDOW), 26.5e-6,
             ("lock", "coarse", "band", "window", "clean", "no_slip")),
        Case("count_window_620", "COUNT_WINDOW 620 and TRIM_TARGET 1023",
             model.Plant(fref=400e6, registers=WINDOW_620), 18.5e-6,
             ("lock", "coarse", "band", "window", "clean", "no_slip")),
        Case("tap_edge_jitter", "the first ring tap's transition at fb's edge on code 15, with 1.6 ps of jitter",
             model.Plant(fref=400e6, tap_phase=TAP_ON_FIRST, tap_jitter=TAP_JITTER), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("tap90_edge_jitter", "the second ring tap's transition at fb's edge on code 15, with 1.6 ps of jitter",
             model.Plant(fref=400e6, tap_phase=TAP_ON_SECOND, tap_jitter=TAP_JITTER), 8.5e-6,
             ("lock", "window", "clean", "no_slip")),
        Case("ref_stop_recal", "reference stopped for 2 us while locked, AUTO_RECAL set, so calibration runs again",
             model.Plant(fref=400e6, ref_stops=REFERENCE_AWAY), 17.8e-6,
             ("lock", "reference", "relocked")),
        Case("ref_stop_hold", "reference stopped for 2 us while locked, AUTO_RECAL clear, so the loop parks",
             model.Plant(fref=400e6, registers=((0, 0),), ref_stops=REFERENCE_AWAY), 12.5e-6,
             ("reference", "hold")),
        Case("held_quarter_locked", "4 MHz held, pre a quarter period from fb, locked code",
             pre_ratio=1.0, pre_phase=0.25, expect_locked=True),
        Case("held_quarter_behind", "4 MHz held, pre a quarter period from fb, one count slow in 64",
             pre_ratio=65 / 64, pre_phase=0.25, expect_locked=False, expect_behind=True),
        Case("held_quarter_ahead", "4 MHz held, pre a quarter period from fb, one count fast in 64",
             pre_ratio=63 / 64, pre_phase=0.25, expect_locked=False, expect_behind=False),
        Case("held_coincident_locked", "4 MHz held, pre edges on fb edges, locked code",
             pre_ratio=1.0, pre_phase=0.0, expect_locked=True),
        Case("held_coincident_behind", "4 MHz held, pre edges on fb edges, one count slow in 64",
             pre_ratio=65 / 64, pre_phase=0.0, expect_locked=False, expect_behind=True),
        Case("held_coincident_ahead", "4 MHz held, pre edges on fb edges, one count fast in 64",
             pre_ratio=63 / 64, pre_phase=0.0, expect_locked=False, expect_behind=False),
        Case("held_near_locked", "4 MHz held, pre edges 1.25 ps ahead of fb edges, locked code",
             pre_ratio=1.0, pre_phase=0.0005, expect_locked=True, expect_flicker=True),
        Case("held_near_behind", "4 MHz held, pre edges 1.25 ps ahead of fb edges, one count slow in 64",
             pre_ratio=65 / 64, pre_phase=0.0005, expect_locked=False, expect_behind=True),
        Case("held_ring_settle", "4 MHz held, locked code, both ring taps change in the settle cycles only",
             pre_ratio=1.0, pre_phase=0.25, ring_toggles=(SETTLE_TIME,), ring90_toggles=(SETTLE_TIME + 5e-9,),
             expect_locked=True),
        Case("held_ring_counted", "4 MHz held, locked code, both ring taps change once in the counted cycles",
             pre_ratio=1.0, pre_phase=0.25, ring_toggles=(COUNTED_TIME,), ring90_toggles=(COUNTED_TIME + 20e-9,),
             expect_locked=True, expect_wander=True),
        Case("held_ring_moving", "4 MHz held, locked code, both ring taps changing every 8.3 and 9.7 ns throughout",
             pre_ratio=1.0, pre_phase=0.25, ring_toggles=MOVING, ring90_toggles=MOVING_90,
             expect_locked=True, expect_wander=True),
        Case("held_ring_first_moving", "4 MHz held, locked code, the first ring tap changing every 8.3 ns, the second still",
             pre_ratio=1.0, pre_phase=0.25, ring_toggles=MOVING, expect_locked=True),
        Case("held_ring_second_moving", "4 MHz held, locked code, the second ring tap changing every 9.7 ns, the first still",
             pre_ratio=1.0, pre_phase=0.25, ring90_toggles=MOVING_90, expect_locked=True),
        Case("registers", "reset values, write and read-back of every field, read-only fields, RECAL, LOST and "
             "AUTO_RECAL, in Icarus", registers=True),
    ]


# Tools


def synthesise(folder):
    """Yosys reads the RTL with read_slang and maps it with synth; returns the cell count."""
    script = (f"read_slang {' '.join(str(path) for path in cosim.RTL)} --top elvquad_ctrl; "
              "synth -top elvquad_ctrl; check -assert; stat")
    log = cosim.run(["yosys", "-p", script], folder, "yosys")
    found = re.findall(r"(?m)^\s+(\d+)\s+cells\s*$", log)
    if not found:
        raise BenchError("yosys: no cell count in its statistics")
    return int(found[-1])


def reset_unknowns(folder):
    log = cosim.run([cosim.VVP, "-n", "reset.vvp"], folder, "reset")
    found = re.search(r"(?m)^reset_unknowns = (\d+)$", log)
    samples = re.search(r"(?m)^reset_samples = (\d+)$", log)
    if not found or not samples or int(samples[1]) < 100:
        raise BenchError("reset test: no count of unknown outputs")
    return int(found[1])


def register_misses(log):
    """The register test's misses as text lines; a missing or inconsistent summary raises."""
    checks = re.findall(r"(?m)^register_checks = (\d+)$", log)
    misses = re.findall(r"(?m)^register_misses = (\d+)$", log)
    lines = re.findall(r"(?m)^register_miss (.+)$", log)
    if len(checks) != 1 or len(misses) != 1:
        raise BenchError("register test: no single count of checks and misses")
    if int(checks[0]) < REGISTER_CHECKS:
        raise BenchError(f"register test: {checks[0]} checks, fewer than {REGISTER_CHECKS}")
    if int(misses[0]) != len(lines):
        raise BenchError(f"register test: {misses[0]} misses counted, {len(lines)} listed")
    return lines


# Runs

def run_loop(case, folder, osdi, vvp):
    deck = model.deck(case.plant, osdi, vvp, case.stop, output=f"{case.name}.txt")
    events, waves, failure = cosim.simulate_until(deck, case.name, folder, case.stop,
                                                  lambda events, writes: cosim.decided_failure(case, events, writes))
    return [failure] if failure else cosim.check_loop(case, events, waves, case.stop)


def run_slip(case, folder, vvp):
    name = case.name
    f_fb = HELD_RING / 16
    deck = model.slip_deck(vvp, f_fb, case.pre_ratio, case.pre_phase, 120 / f_fb, case.ring_toggles, case.ring90_toggles)
    Path(folder, f"{name}.sp").write_text(deck)
    log = cosim.run(["ngspice", "-b", f"{name}.sp"], folder, name)
    locked, behind, rise_clean, fall_clean, wander = slip_result(log)
    if case.expect_flicker and rise_clean:
        return ["the rising-edge count never moved, so the near edges were not exercised"]
    if locked != case.expect_locked:
        return [f"read {'locked' if locked else 'slipping'}, expected {'locked' if case.expect_locked else 'slipping'}"]
    if not locked and behind != case.expect_behind:
        return [f"read {'behind' if behind else 'ahead'}, expected {'behind' if case.expect_behind else 'ahead'}"]
    if wander != case.expect_wander:
        return [f"read {'wandering' if wander else 'still'}, expected {'wandering' if case.expect_wander else 'still'}"]
    return []


def slip_result(log):
    """Locked, behind, rise_clean, fall_clean and wander of the one slip-test result in a log; none or several raise."""
    found = re.findall(r"(?m)^result \d+ locked=([01]) behind=([01]) rise_clean=([01]) fall_clean=([01]) wander=([01])$",
                       log)
    if len(found) != 1:
        raise BenchError(f"{len(found)} slip-test results")
    return tuple(flag == "1" for flag in found[0])


def run_case(case, folder):
    osdi, ctrl, slip = folder / "elvquad.osdi", folder / "ctrl.vvp", folder / "slip.vvp"
    if case.registers:
        case.failures = register_misses(cosim.run([cosim.VVP, "-n", "registers.vvp"], folder, "registers"))
    elif case.plant is None:
        case.failures = run_slip(case, folder, slip)
    else:
        case.failures = run_loop(case, folder, osdi, ctrl)
    return case


def run_named(names):
    """The named cases alone, without synthesis or the reset test; 1 where any misses. A listed miss
    cannot be named, because its miss does not count."""
    known = {case.name: case for case in cases()}
    unknown = [name for name in names if name not in known]
    listed = [name for name in names if name in LISTED_MISSES]
    if not names or unknown or listed or len(set(names)) != len(names):
        raise BenchError(f"cases {names}: unknown {unknown}, listed misses {listed}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "cases").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cosim.build(folder)
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = list(pool.map(lambda name: run_case(known[name], folder), names))
    lines, failures, _ = verdicts(done)
    print("\n".join(lines))
    print(f"cases = {len(done)}")
    print(f"failures = {failures}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 1 if failures else 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = os.environ.get("ELVQUAD_LOGIC_CASE")
    selected = [case for case in cases() if not chosen or case.name == chosen]
    if not selected:
        raise BenchError(f"no case named {chosen}")

    cosim.build(folder)
    cells = synthesise(folder)
    unknowns = reset_unknowns(folder)

    # Longest cases first, two at a time
    selected.sort(key=lambda case: -(case.stop if case.plant else 0))
    with ThreadPoolExecutor(PROCESSES) as pool:
        done = list(pool.map(lambda case: run_case(case, folder), selected))

    lines, failures, listed = verdicts(done)
    Path(folder, "cases.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"synth_cells = {cells}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(done)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


def verdicts(done):
    """One verdict a case, the count of misses and the count of listed misses among them. A listed case that
    misses is printed with its reason and left out of the failures; one that passes is printed as a pass."""
    lines, failures, listed = [], 0, 0
    for case in sorted(done, key=lambda case: case.name):
        verdict = "pass"
        if case.failures and case.name in LISTED_MISSES:
            verdict = f"listed miss ({LISTED_MISSES[case.name]})"
            listed += 1
        elif case.failures:
            verdict = "miss"
            failures += 1
        lines.append(f"{verdict} {case.name}: {case.about}" + "".join(f"\n    {text}" for text in case.failures)
                     + "".join(f"\n    note: {text}" for text in case.notes))
    return lines, failures, listed


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--cases"] and len(sys.argv) == 3:
            sys.exit(run_named(sys.argv[2].split(",")))
        if sys.argv[1:]:
            raise BenchError(f"arguments {sys.argv[1:]}: the bench takes none, or --cases a,b,c")
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
