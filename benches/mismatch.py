"""mismatch bench: the divider, its DAC and buffer and both converters at 1.6 GHz over fixed seeds."""

import csv
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from elvquad import measure, phases, spice, trim

DEBUG_SEEDS = 4
FIGURES = ("quad_error_deg", "duty_min_pct", "duty_max_pct")


# Seeds

def worst(results):
    """Worst figures over the seeds: largest quadrature error, lowest and highest duty, and their seeds."""
    if not results:
        raise measure.MeasureError("no seed gave figures")
    for result in results:
        missing = [name for name in ("seed", *FIGURES) if not np.isfinite(result.get(name, np.nan))]
        if missing:
            raise measure.MeasureError(f"seed {result.get('seed')}: no {', '.join(missing)}")
    quad = max(results, key=lambda result: result["quad_error_deg"])
    low = min(results, key=lambda result: result["duty_min_pct"])
    high = max(results, key=lambda result: result["duty_max_pct"])
    return {"quad_error_deg": quad["quad_error_deg"], "duty_min_pct": low["duty_min_pct"],
            "duty_max_pct": high["duty_max_pct"], "quad_seed": quad["seed"], "duty_min_seed": low["seed"],
            "duty_max_seed": high["seed"]}


def run_seed(header, netlist, folder, vdd, seed, cells, window, nominal_currents):
    """Offsets, the DAC's steps, trim near the guessed window unless the core is nominal, and the phases run of one seed."""
    folder = Path(folder) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    spent = phases.cpu_seconds()
    offsets = phases.seed_offsets(netlist, seed, cells)
    with open(folder / "offsets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["instance", "device", "delvtrand_mv"])
        for (_, instance), values in offsets.items():
            writer.writerows([instance, device, f"{value * 1e3:.4f}"] for device, value in values.items())
    varied = phases.offset_netlist(netlist, offsets)

    # DAC current at every code, its output held at vb of the nominal placed code
    held = trim.dac_start(header, varied, vdd, trim.place(*window, trim.sixteenths(phases.RING_HZ)), folder, "held")
    currents = phases.held_currents(header, varied, vdd, held, folder)
    step, step_code = phases.smallest_step(currents)

    # A chip trims with its own offsets. Each end's scan starts at the code that the seed's DAC puts
    # nearest the nominal end's current, and steps outward while codes lock and inward until one does.
    # The converters' input stages stay in the trim deck, because without their input load the divider
    # runs so much faster that the window moves to the bottom of the code range.
    guess = low, high = window
    if any(cell in phases.CORE_CELLS for cell in cells):
        guess = phases.guessed_window(currents, nominal_currents, window)
        divider = trim.Divider(header, varied, folder / "trim", phases.RING_HZ)
        # The core's offsets move both ends together, so the upper scan starts as far from its guess
        # as the lower end came from its own
        low, high = divider.window_near(*guess, follow=True)
    code = trim.place(low, high, trim.sixteenths(phases.RING_HZ))

    vb = trim.dac_start(header, varied, vdd, code, folder, "bias")
    figures, settle_ns = phases.settled_phases(header, varied, folder, vdd, code, vb)
    result = {"seed": seed, "guess_low": guess[0], "guess_high": guess[1], "window_low": low, "window_high": high,
              "code": code, **figures, "settle_ns": settle_ns, "dac_step_ua": step * 1e6, "dac_step_code": step_code,
              "cpu_s": phases.cpu_seconds() - spent}
    (folder / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def attempt(*arguments):
    """One seed's figures, or the reason it gave none."""
    try:
        return run_seed(*arguments)
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        return {"seed": arguments[4], "error": str(error)}


def write_table(folder, results):
    columns = ["seed", "guess_low", "guess_high", "window_low", "window_high", "code", *FIGURES, "settle_ns", "dac_step_ua",
               "dac_step_code", "cpu_s", "error"]
    with open(Path(folder) / "seeds.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        for result in sorted(results, key=lambda result: result["seed"]):
            writer.writerow({name: (f"{value:.4f}" if isinstance(value, float) else value)
                             for name, value in result.items()})


def main():
    header, netlist, folder = spice.bench_context()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ELVQUAD_DEBUG runs a few seeds for a designer, and the samples row then fails
    count = DEBUG_SEEDS if os.environ.get("ELVQUAD_DEBUG") else phases.SEEDS
    # ELVQUAD_CONVERTERS_ONLY puts offsets on the quadrature buffers alone, with the core nominal
    cells = ("qbuf",) if os.environ.get("ELVQUAD_CONVERTERS_ONLY") else (*phases.CORE_CELLS, "qbuf")

    # Nominal window by the anchored trim
    window = trim.Divider(header, netlist, folder / "nominal", phases.RING_HZ).window()
    held = trim.dac_start(header, netlist, vdd, trim.place(*window, trim.sixteenths(phases.RING_HZ)), folder / "nominal", "held")
    nominal_currents = phases.held_currents(header, netlist, vdd, held, folder / "nominal")

    with ProcessPoolExecutor(max_workers=min(phases.jobs(), count)) as pool:
        futures = [pool.submit(attempt, header, netlist, folder, vdd, seed, cells, window, nominal_currents)
                   for seed in range(1, count + 1)]
        results = [future.result() for future in futures]
    write_table(folder, results)

    # A seed without figures is named with its reason, and the samples figure counts only the others
    failed = [result for result in results if "error" in result]
    for result in failed:
        print(f"seed {result['seed']} gave no figures: {result['error']}")
    good = [result for result in results if "error" not in result]
    figures = worst(good)
    step = min(good, key=lambda result: result["dac_step_ua"])

    print(f"samples = {len(good)}")
    print(f"seeds_failed = {len(failed)}")
    print(f"sigma_mv = {phases.SIGMA_MV:.1f}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"quad_seed = {figures['quad_seed']}")
    print(f"duty_min_seed = {figures['duty_min_seed']}")
    print(f"duty_max_seed = {figures['duty_max_seed']}")
    print(f"dac_min_step_ua = {step['dac_step_ua']:.4f}")
    print(f"dac_step_seed = {step['seed']}")
    print(f"dac_step_code = {step['dac_step_code']}")
    print(f"nominal_window_low = {window[0]}")
    print(f"nominal_window_high = {window[1]}")
    # The pool's workers have ended, so their ngspice runs count among this process's children
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
