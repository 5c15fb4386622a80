"""Unit inverter delay and three-stage ring frequency against supply and load, typical at 25 C, into sizing/tables/."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from elvquad import kit, measure, spice  # noqa: E402

TABLES = Path(__file__).resolve().parent / "tables"
FOLDER = kit.ROOT / "build" / "sizing" / "delay"
FLAVOURS = ("slvt", "lvt", "rvt")
LENGTHS_NM = (20, 40)
PMOS_FINS = (1, 2)
SUPPLIES = tuple(round(0.70 - 0.05 * step, 2) for step in range(9))
LOADS_FF = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0)
LOAD_NODES = ("shaped", "input", "output", "ring0", "ring1", "ring2")
VECTORS = ("input", "output", "ring0")

# Simulated span and largest step, in units of the expected propagation delay
SPAN = 50
STEPS_PER_DELAY = 30
RING_SKIP = 2
RING_PERIODS = 4
ATTEMPTS = 4


def deck(flavour, length_nm, pmos_fins, vdd, estimates):
    lines = [f"* unit inverter delay, {flavour} L = {length_nm} nm, {pmos_fins} pmos fins, {vdd} V",
             kit.header("tt"),
             ".subckt unit in out supply",
             f"Npull out in supply supply pmos_{flavour} l={length_nm}n nfin={pmos_fins}",
             f"Npush out in 0 0 nmos_{flavour} l={length_nm}n nfin=1",
             ".ends",
             f"Vsupply supply 0 {vdd}",
             "Xshaper source shaped supply unit",
             "Xdriver shaped input supply unit",
             "Xdut input output supply unit",
             "Xfanout output spare supply unit",
             "Xring0 ring0 ring1 supply unit",
             "Xring1 ring1 ring2 supply unit",
             "Xring2 ring2 ring0 supply unit",
             # Start the ring from a consistent 0, vdd, 0 and seed the chain at its logic levels. A single held node
             # or an all-zero first guess gives a singular matrix before gmin stepping, which spice.run rejects.
             f".ic v(ring0)=0 v(ring1)={vdd} v(ring2)=0",
             f".nodeset v(shaped)={vdd} v(input)=0 v(output)={vdd} v(spare)=0"]
    lines += [f"Cload_{node} {node} 0 {estimates[0][0]}f" for node in LOAD_NODES]
    lines.append(f"Vsource source 0 PULSE(0 {vdd} 1p 1p 1p 1p 4p)")
    lines.append(".control")

    # One transient for each load, with a span scaled to its expected delay
    for index, (load, delay) in enumerate(estimates):
        step = delay / STEPS_PER_DELAY
        lines += [f"alter Cload_{node} = {load}e-15" for node in LOAD_NODES]
        lines.append(f"alter @Vsource[pulse] = [ 0 {vdd} {2 * delay}p {delay}p {delay}p {20 * delay}p {SPAN * 4 * delay}p ]")
        lines.append(f"tran {step:.4g}p {SPAN * delay:.4g}p 0 {step:.4g}p")
        lines.append(f"wrdata load{index}.dat {' '.join(f'v({name})' for name in VECTORS)}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def evaluate(data, vdd):
    """Delays and slew of the inverter under test and the ring frequency, or None when the span was too short."""
    time = data["time"]
    half = vdd / 2
    input_rises = measure.crossings(time, data["input"], half, True)
    input_falls = measure.crossings(time, data["input"], half, False)
    output_falls = measure.crossings(time, data["output"], half, False)
    output_rises = measure.crossings(time, data["output"], half, True)
    if not (len(input_rises) == len(input_falls) == len(output_falls) == len(output_rises) == 1):
        return None
    if not input_rises[0] < output_falls[0] < input_falls[0] < output_rises[0]:
        return None

    transitions = []
    for rising in (True, False):
        low = measure.crossings(time, data["output"], 0.2 * vdd, rising)
        high = measure.crossings(time, data["output"], 0.8 * vdd, rising)
        if len(low) != 1 or len(high) != 1:
            return None
        transitions.append(abs(high[0] - low[0]))

    ring_edges = measure.crossings(time, data["ring0"], half, True)
    if len(ring_edges) < RING_SKIP + RING_PERIODS + 1:
        return None
    tphl = output_falls[0] - input_rises[0]
    tplh = output_rises[0] - input_falls[0]
    return {"tphl_ps": 1e12 * tphl, "tplh_ps": 1e12 * tplh, "tp_ps": 0.5e12 * (tphl + tplh),
            "slew_ps": 0.5e12 * sum(transitions), "ring_ghz": 1e-9 * measure.frequency(ring_edges[RING_SKIP:])}


def simulate(flavour, length_nm, pmos_fins, vdd, estimates):
    folder = FOLDER / f"{flavour}_l{length_nm}_p{pmos_fins}_{int(round(1000 * vdd))}mv"
    outputs = [f"load{index}.dat" for index in range(len(estimates))]
    spice.run(deck(flavour, length_nm, pmos_fins, vdd, estimates), folder, "delay", outputs)
    return [evaluate(spice.read_wrdata(folder / output, list(VECTORS)), vdd) for output in outputs]


def sweep_supply(flavour, length_nm, pmos_fins, vdd, guesses):
    """Rerun a load whose delay came out far from its estimate, so every span and step fit the real delay."""
    results = {}
    pending = dict(guesses)
    for _ in range(ATTEMPTS):
        loads = sorted(pending)
        found = simulate(flavour, length_nm, pmos_fins, vdd, [(load, pending[load]) for load in loads])
        for load, result in zip(loads, found):
            if result is None:
                pending[load] *= 3
            elif 0.5 <= result["tp_ps"] / pending[load] <= 1.3:
                results[load] = result
                del pending[load]
            else:
                pending[load] = result["tp_ps"]
        if not pending:
            return results
    raise spice.SimulationError(f"{flavour} L = {length_nm} nm, {pmos_fins} pmos fins, {vdd} V: "
                                f"no fitting span after {ATTEMPTS} runs for loads {sorted(pending)}")


def sweep(flavour, length_nm, pmos_fins):
    rows = []
    guesses = {load: 5 + 15 * load for load in LOADS_FF}
    previous = None
    for vdd in SUPPLIES:
        results = sweep_supply(flavour, length_nm, pmos_fins, vdd, guesses)
        for load in LOADS_FF:
            rows.append((flavour, length_nm, pmos_fins, vdd, load, results[load]))

        # Next supply down: scale each delay by the growth seen over the last step
        delays = {load: results[load]["tp_ps"] for load in LOADS_FF}
        growth = 1.5 if previous is None else float(np.median([delays[load] / previous[load] for load in LOADS_FF]))
        guesses = {load: delays[load] * max(growth, 1.0) for load in LOADS_FF}
        previous = delays
    return rows


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    rows = []
    for flavour in FLAVOURS:
        for length_nm in LENGTHS_NM:
            for pmos_fins in PMOS_FINS:
                rows += sweep(flavour, length_nm, pmos_fins)

    path = TABLES / "delay.csv"
    lines = ["# generated by sizing/delay.py (python3 sizing/delay.py from the repository root): ngspice transient, "
             "ASAP7 tt models at 25 C, unit inverter of 1 nmos fin and pmos_fins pmos fins driven by a like inverter, "
             "every node loaded by the next like inverter plus load_ff_per_fin (scale fins and load together), "
             "tp_ps the mean of tphl and tplh at vdd/2, slew_ps the mean 20-80 % output transition, "
             "ring_ghz a three-stage ring of the same unit inverters and loads",
             "flavour,l_nm,pmos_fins,vdd_v,load_ff_per_fin,tphl_ps,tplh_ps,tp_ps,slew_ps,ring_ghz"]
    for flavour, length_nm, pmos_fins, vdd, load, result in rows:
        lines.append(f"{flavour},{length_nm},{pmos_fins},{vdd:.2f},{load:g},{result['tphl_ps']:.4g},"
                     f"{result['tplh_ps']:.4g},{result['tp_ps']:.4g},{result['slew_ps']:.4g},{result['ring_ghz']:.4g}")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(TABLES.parent.parent)}")


if __name__ == "__main__":
    main()
