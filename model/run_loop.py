"""Behavioural elvquad loop in ngspice, started near lock with a phase step."""

import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from elvquad import band as band_rule
from elvquad import measure, spice

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "model" / "first_cut.toml"
VERILOG_A = ROOT / "model" / "elvquad.va"
OSDI = ROOT / "build" / "model" / "elvquad.osdi"
FOLDER = ROOT / "build" / "model" / "loop"
SIGNALS = ["ref", "fb", "pre", "vctrl"]

# digital cells; d_dff adds its rise_delay and fall_delay (1 ns unless set) to clk_delay
FLOP_DELAY = 4e-12
BRIDGE_DELAY = 1e-12
BRIDGE_EDGE = 2e-12
REF_EDGE = 1e-12


def load_parameters(path=FIRST_CUT):
    return tomllib.loads(Path(path).read_text())


def compile_osdi(folder):
    """model/elvquad.va built by OpenVAF into folder, for a bench that runs the model from its own files."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "elvquad.osdi"
    output.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(output)], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "openvaf.log").write_text(done.stdout)
    if done.returncode or not output.is_file():
        raise spice.SimulationError(f"openvaf exited {done.returncode}: {done.stdout.strip()[-300:]}")
    return output


def band_bits(band):
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is not a 3-bit code")
    return [(band >> bit) & 1 for bit in range(3)]


def lock_voltage(parameters, band, fref):
    """vctrl at which the ring runs at N*fref, vreg being the regulator's gain times vctrl."""
    ring = parameters["ring"]
    target = parameters["divider"]["ratio"] * parameters["feedback"]["ratio"] * fref
    center = parameters["supply"]["vdd"] / 2
    vreg = center + (target - ring["freq_hz"][band]) / ring["kvco_hz_per_v"][band]
    return vreg / parameters["regulator"]["gain"]


def nearest_band(parameters, fref):
    """The band that the logic's rule takes at fref: the lock band that a fit recorded there, or else the rule
    on every band's frequency at the preset. No band within reach raises band.CalibrationFailure."""
    lock = parameters.get("fit", {}).get("lock", {}).get(f"ref_{round(fref / 1e6)}")
    if lock and "band" in lock:
        return int(lock["band"])
    ring, gain = parameters["ring"], parameters["regulator"]["gain"]
    center = parameters["supply"]["vdd"] / 2
    target = parameters["divider"]["ratio"] * parameters["feedback"]["ratio"] * fref

    def frequency_of(band):
        frequency = ring["freq_hz"][band] + ring["kvco_hz_per_v"][band] * (gain - 1) * center
        if not math.isfinite(frequency):
            raise ValueError(f"band {band} has no frequency in the parameters, and the band search tries it")
        return frequency

    return band_rule.search_ring(target, frequency_of).band


def divider_lag(parameters, fref):
    """Static phase of the ring against ratio times the divider, in ring cycles, or None out of lock."""
    divider = parameters["divider"]
    offset = divider["ratio"] * parameters["feedback"]["ratio"] * fref - divider["ratio"] * divider["free_hz"]
    if divider["half_range_hz"] <= 0 or abs(offset) > divider["half_range_hz"]:
        return None
    return math.asin(offset / divider["half_range_hz"]) / (2 * math.pi)


def deck(parameters, osdi, band=None, fref=400e6, step=150e-12, stop=300e-9, preset_offset=0.0,
         max_step=1e-12, output="loop.txt"):
    """The loop's deck text. fb starts step behind ref, and vctrl and the Cz node at the lock voltage plus preset_offset."""
    vdd = parameters["supply"]["vdd"]
    ring, regulator, divider = parameters["ring"], parameters["regulator"], parameters["divider"]
    pump, loop_filter = parameters["pump"], parameters["filter"]
    ratio, feedback, prescale = divider["ratio"], parameters["feedback"]["ratio"], parameters["prescaler"]["ratio"]
    fnom = ratio * feedback * fref
    period = 1 / fref
    if band is None:
        band = nearest_band(parameters, fref)
    preset = lock_voltage(parameters, band, fref) + preset_offset

    # fb starts at its minimum, so its first rising edge is a quarter period in
    divider_start = -feedback / 4
    lag = divider_lag(parameters, fref)
    ring_start = (lag or 0.0) + ratio * divider_start
    first_fb = period / 4
    ref_delay = first_fb - step - REF_EDGE / 2
    if ref_delay < 0:
        raise ValueError(f"a step of {step * 1e12:.0f} ps is more than a quarter period")

    bits = band_bits(band)
    # A band that a fit left unmeasured (nan) keeps the module's default, which the held band never selects
    ring_values = [f"freq{code}={ring['freq_hz'][code]:.6g}" for code in range(8) if math.isfinite(ring['freq_hz'][code])]
    ring_values += [f"kvco{code}={ring['kvco_hz_per_v'][code]:.6g}" for code in range(8)
                    if math.isfinite(ring['kvco_hz_per_v'][code])]
    if not all(math.isfinite(ring[name][band]) for name in ("freq_hz", "kvco_hz_per_v")):
        raise ValueError(f"band {band} has no frequency or gain in the parameters")
    vmax = vdd - regulator["dropout_v"]
    reset_gate = parameters["detector"]["reset_delay_s"] - FLOP_DELAY
    half = vdd / 2
    up = f"(1+{pump['mismatch']}/2)*v(upa)/{vdd}*(1-exp(-({vdd}-v(vctrl))/{pump['knee_v']}))"
    down = f"(1-{pump['mismatch']}/2)*v(dna)/{vdd}*(1-exp(-v(vctrl)/{pump['knee_v']}))"

    return f"""elvquad behavioural loop
* reference
Vref ref 0 PULSE(0 {vdd} {ref_delay:.6g} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE:.6g} {period:.6g})

* controls
Vb0 b0 0 {bits[0] * vdd}
Vb1 b1 0 {bits[1] * vdd}
Vb2 b2 0 {bits[2] * vdd}
Vinj injen 0 {vdd}
Vregen regen 0 {vdd}

* detector
Aedges [ref fb] [refd fbd] edges
Ahigh high tiehigh
Aup high refd NULL reset up NULL flop
Adn high fbd NULL reset dn NULL flop
Areset [up dn] reset resetgate
Alevels [up dn] [upa dna] levels
.model edges adc_bridge(in_low={half} in_high={half} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})
.model tiehigh d_pullup
.model flop d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY} ic=0)
.model resetgate d_and(rise_delay={reset_gate:.6g} fall_delay={reset_gate:.6g})
.model levels dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})

* pump, with a knee at each rail
Bpump 0 vctrl I={pump['current_a']}*({up}-{down})+{pump['leakage_a']}

* filter
Rz vctrl cz {loop_filter['r_ohm']}
Cz cz 0 {loop_filter['cz_f']}
Cp vctrl 0 {loop_filter['cp_f']}

* regulator, ring and dividers
Nreg vctrl regen vreg regulator_model
Nring vreg b0 b1 b2 ring ring_model
Nilfd ring injen div ilfd_model
Nfbdiv div fb fbdiv_model
Npre ring pre prescaler_model
.model regulator_model regulator gain={regulator['gain']} pole={regulator['pole_hz']} vmax={vmax:.6g} vlogic={half}
.model ring_model ring fnom={fnom:.6g} vcenter={half} vlogic={half} {' '.join(ring_values)}
.model ilfd_model adler_divider fnom={fnom:.6g} ratio={ratio} free={divider['free_hz']:.6g} half_range={divider['half_range_hz']:.6g} vlogic={half}
.model fbdiv_model phase_divider fnom={fnom / ratio:.6g} ratio={feedback} vhigh={vdd}
.model prescaler_model phase_divider fnom={fnom:.6g} ratio={prescale} vhigh={vdd}

.ic v(vctrl)={preset:.9g} v(cz)={preset:.9g} v(vreg)={min(regulator['gain'] * preset, vmax):.9g} v(ring)={ring_start:.9g} v(div)={divider_start:.9g}
.tran {max_step} {stop} 0 {max_step}

.control
pre_osdi {osdi}
run
wrdata {output} {' '.join(f'v({name})' for name in SIGNALS)}
.endc
.end
"""


def figures(reference, feedback, fref, cycles=10):
    """Start step, final error and drift in ps, and fb's frequency error over the first cycles in ppm."""
    times, errors = measure.phase_errors(reference, feedback)
    if len(errors) < cycles or times[-cycles] < reference[-cycles]:
        raise measure.MeasureError(f"fb has no edge near some of the last {cycles} ref edges")
    tail = errors[-cycles:]
    opening = np.asarray(feedback, dtype=float)[: cycles + 1]
    if len(opening) <= cycles:
        raise measure.MeasureError(f"fb has {len(opening)} edges, fewer than {cycles + 1}")
    return {
        "step_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": float(np.max(np.abs(tail))) * 1e12,
        "drift_ps": abs(measure.drift(tail, cycles // 2)) * 1e12,
        "freq_error_ppm": (measure.frequency(opening) / fref - 1) * 1e6,
    }


def rates(reference, feedback, prescaled, time, vctrl, cycles=10):
    """fb and pre frequencies over the last cycles, pre edges gained on fb, and the mean vctrl there less its start."""
    start = reference[-cycles - 1]
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("vctrl has too few samples over the last cycles")
    mean = np.trapezoid(vctrl[window], time[window]) / (time[window][-1] - time[window][0])
    return {
        "fb_mhz": measure.frequency(feedback[feedback >= start]) * 1e-6,
        "pre_mhz": measure.frequency(prescaled[prescaled >= start]) * 1e-6,
        "slips": float(len(prescaled) - len(feedback)),
        "vctrl_shift_mv": (mean - vctrl[0]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=FIRST_CUT, type=Path)
    parser.add_argument("--osdi", default=OSDI, type=Path)
    parser.add_argument("--folder", default=FOLDER, type=Path)
    parser.add_argument("--band", type=int, help="band code, else the one that locks nearest VDD/2")
    parser.add_argument("--fref-mhz", default=400.0, type=float)
    parser.add_argument("--step-ps", default=150.0, type=float)
    parser.add_argument("--stop-ns", default=300.0, type=float)
    parser.add_argument("--preset-offset-mv", default=0.0, type=float)
    parser.add_argument("--max-step-ps", default=1.0, type=float)
    parser.add_argument("--free-ghz", type=float, help="divider's free-running frequency, in place of the table's")
    arguments = parser.parse_args(argv)

    parameters = load_parameters(arguments.parameters)
    if arguments.free_ghz is not None:
        parameters["divider"]["free_hz"] = arguments.free_ghz * 1e9
    fref = arguments.fref_mhz * 1e6
    text = deck(parameters, arguments.osdi.resolve(), arguments.band, fref, arguments.step_ps * 1e-12,
                arguments.stop_ns * 1e-9, arguments.preset_offset_mv * 1e-3, arguments.max_step_ps * 1e-12)
    spice.run(text, arguments.folder, "loop", ["loop.txt"])
    data = spice.read_wrdata(arguments.folder / "loop.txt", SIGNALS)

    half = parameters["supply"]["vdd"] / 2
    time = data["time"]
    reference = measure.crossings(time, data["ref"], half)
    feedback = measure.crossings(time, data["fb"], half)
    prescaled = measure.crossings(time, data["pre"], half)
    results = rates(reference, feedback, prescaled, time, data["vctrl"])
    for name, value in results.items():
        print(f"{name} = {value:.6g}")

    # A divider out of lock leaves no lock figures to print
    try:
        results = figures(reference, feedback, fref)
    except measure.MeasureError as error:
        print(f"no lock figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
