"""Bandwidth and peaking of the fitted linear loop at both reference ends."""

import math
import os
import sys
import tomllib
from pathlib import Path

from elvquad import band as band_rule
from elvquad import fits, kit, linear, measure, spice

REFERENCES = fits.REFERENCES
BANDWIDTH_FIGURE = "model.bw_mhz"
BANDWIDTH_ROW = "bandwidth"

def bandwidth_row(corner, temperature, path=kit.LIMITS):
    """Name of the bandwidth row that judges a run at this corner and temperature.

    The crossing rows name their corner and temperature; every other run is judged by the row that
    holds at the corners' own conditions.
    """
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("figure") == BANDWIDTH_FIGURE]
    for row in rows:
        at = row.get("at", {})
        if corner in row.get("corners", []) and "temp" in at and math.isclose(float(at["temp"]), temperature):
            return row["name"]
    return BANDWIDTH_ROW


def bandwidth_limits(name=BANDWIDTH_ROW, path=kit.LIMITS):
    """min and max of the named bandwidth row, from the locked limits file."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or rows[0].get("figure") != BANDWIDTH_FIGURE or "min" not in rows[0] or "max" not in rows[0]:
        raise measure.MeasureError(f"the limits file has no row {name} with min and max for {BANDWIDTH_FIGURE}")
    return float(rows[0]["min"]), float(rows[0]["max"])

def worst_bandwidth(values, low, high):
    """The value nearest either limit, by ratio."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value > 0 for value in values) or not 0 < low < high:
        raise measure.MeasureError(f"worst bandwidth: bad values {values} or limits {low}, {high}")
    return min(values, key=lambda value: min(math.log(value / low), math.log(high / value)))

def worst_peaking(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"worst peaking: bad values {values}")
    return max(values)

def centre(low, high):
    """The bandwidth that lies equally far inside both limits, by ratio."""
    return math.sqrt(low * high)


def margin_pct(bandwidth, low, high):
    """How far a bandwidth lies inside the nearer limit, in percent of it, by ratio; negative outside."""
    if not (math.isfinite(bandwidth) and bandwidth > 0 and 0 < low < high):
        raise measure.MeasureError(f"margin: bad bandwidth {bandwidth} or limits {low}, {high}")
    return 100 * (min(bandwidth / low, high / bandwidth) - 1)


def loop_terms(parameters, fref):
    """The sampled loop's terms at one reference: Kvco on vctrl at the lock voltage, pump current, filter,
    division, reference and regulator pole."""
    lock = parameters.get("fit", {}).get("lock", {}).get(f"ref_{round(fref / 1e6)}")
    if not lock or "band" not in lock:
        raise fits.FitError(f"parameters: no lock band fitted at {fref / 1e6:.0f} MHz")
    fits.fitted_band(parameters, int(lock["band"]))
    kvco = lock.get("kvco_vctrl_hz_per_v")
    if not (isinstance(kvco, (int, float)) and math.isfinite(kvco) and kvco > 0):
        raise fits.FitError(f"parameters: no Kvco at the lock voltage at {fref / 1e6:.0f} MHz ({kvco!r})")
    loop_filter = parameters["filter"]
    divide = parameters["divider"]["ratio"] * parameters["feedback"]["ratio"]
    return {"kvco": float(kvco), "icp": parameters["pump"]["current_a"], "r": loop_filter["r_ohm"],
            "cz": loop_filter["cz_f"], "cp": loop_filter["cp_f"], "divide": divide, "f_ref": fref,
            "pole": parameters["regulator"]["pole_hz"]}


def loop_figures(parameters, fref):
    """Bandwidth in Hz, peaking in dB and the loop's gain on vctrl in Hz/V at one reference."""
    terms = loop_terms(parameters, fref)
    bandwidth, peaking = linear.bandwidth_and_peaking(**terms)
    return bandwidth, peaking, terms["kvco"]


def centred_current(parameters, fref, low, high):
    """Pump current that would put the bandwidth at one reference equally far inside both limits."""
    terms = loop_terms(parameters, fref)
    del terms["icp"]
    return linear.current_for_bandwidth(centre(low, high) * 1e6, **terms)


def main():
    header, netlist, folder = spice.bench_context()
    # ELVQUAD_MODEL_DEBUG fits and judges the 400 MHz end alone (never in CI)
    references = REFERENCES[-1:] if os.environ.get("ELVQUAD_MODEL_DEBUG") else REFERENCES
    if len(references) < len(REFERENCES):
        print("debug run: 400 MHz end only", file=sys.stderr)

    fitted = fits.model(header, netlist, folder / "fits", references)

    # ELVQUAD_FIT_DIVIDER adds the divider's fit, which the model's figures do not use (make model-divider)
    if os.environ.get("ELVQUAD_FIT_DIVIDER"):
        before = spice.cpu_minutes()
        found = fits.divider(header, netlist, folder / "divider")
        fitted["divider"].update(free_hz=found["free_hz"], half_range_hz=found["half_range_hz"])
        fitted["fit"]["first_cut"].remove("divider")
        fitted["fit"]["divider"] = found
        print(f"divider_free_ghz = {found['free_hz'] * 1e-9:.4f}")
        print(f"divider_half_range_ghz = {found['half_range_hz'] * 1e-9:.4f}")
        print(f"divider_parked_ghz = {found['parked_hz'] * 1e-9:.4f}")
        print(f"divider_trim = {found['trim_code']}")
        print(f"divider_cpu_min = {spice.cpu_minutes() - before:.2f}")
    parameters = fits.write(fitted, folder / "fitted.toml", f"Fitted model parameters, corner {os.environ.get('SIGNOFF_CORNER', '')}")

    row = bandwidth_row(os.environ.get("SIGNOFF_CORNER", ""), spice.run_temperature(header))
    low, high = bandwidth_limits(row)
    print(f"judged against row {row}, {low:g} to {high:g} MHz", file=sys.stderr)

    bandwidths, peakings = [], []
    for fref in references:
        bandwidth, peaking, gain = loop_figures(parameters, fref)
        lock = parameters["fit"]["lock"][f"ref_{round(fref / 1e6)}"]
        bandwidths.append(bandwidth * 1e-6)
        peakings.append(peaking)
        end = round(fref / 1e6)
        print(f"bw_{end}_mhz = {bandwidth * 1e-6:.3f}")
        print(f"peaking_{end}_db = {peaking:.3f}")
        print(f"bw_margin_{end}_pct = {margin_pct(bandwidth * 1e-6, low, high):.1f}")
        print(f"band_{end} = {int(lock['band'])}")
        print(f"kvco_{end}_ghz_per_v = {gain * 1e-9:.3f}")
        print(f"kvco_chord_{end}_ghz_per_v = {lock['kvco_chord_vctrl_hz_per_v'] * 1e-9:.3f}")
        print(f"vlock_{end}_mv = {lock['lock_vctrl_v'] * 1e3:.2f}")
        print(f"ring_{end}_ghz = {lock['frequency_hz'] * 1e-9:.4f}")
        print(f"reg_pole_{end}_mhz = {lock['regulator_pole_hz'] * 1e-6:.1f}")
        print(f"icp_centred_{end}_ua = {centred_current(parameters, fref, low, high) * 1e6:.2f}")

    worst = worst_bandwidth(bandwidths, low, high)
    print(f"bw_mhz = {worst:.3f}")
    print(f"bw_margin_pct = {margin_pct(worst, low, high):.1f}")
    print(f"peaking_db = {worst_peaking(peakings):.3f}")

    pump = parameters["pump"]
    print(f"icp_ua = {pump['current_a'] * 1e6:.3f}")
    print(f"pump_mismatch_pct = {pump['mismatch'] * 100:.3f}")
    print(f"pump_window_mismatch_pct = {parameters['fit']['pump']['window_mismatch'] * 100:.3f}")
    print(f"pump_leakage_na = {pump['leakage_a'] * 1e9:.3f}")
    print(f"reg_gain = {parameters['regulator']['gain']:.4f}")
    print(f"reset_delay_ps = {parameters['detector']['reset_delay_s'] * 1e12:.2f}")
    loop_filter = parameters["filter"]
    print(f"r_kohm = {loop_filter['r_ohm'] * 1e-3:.4f}")
    print(f"cz_pf = {loop_filter['cz_f'] * 1e12:.3f}")
    print(f"cp_pf = {loop_filter['cp_f'] * 1e12:.4f}")
    print(f"cpu_min = {spice.cpu_minutes():.2f}")

if __name__ == "__main__":
    try:
        main()
    except band_rule.CalibrationFailure as error:
        print(f"model bench: {error}, so the logic never locks and no bandwidth is given", file=sys.stderr)
        sys.exit(1)
