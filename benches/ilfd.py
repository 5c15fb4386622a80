"""ilfd bench: trim at 6.05 GHz as the logic does, then lock edges by chirp."""

import os
import re

from elvquad import measure, spice, trim

F_IN = 6.05e9
RATE = 200e6 / 1e-9
HOLD_CYCLES = 8
POWER_CYCLES = 4
LOCK_SPAN = 0.3
STAGES = 3


def far_temperature(header):
    found = re.search(r"(?im)^\.temp\s+(\S+)", header)
    temperature = float(found[1]) if found else float(os.environ["SIGNOFF_TEMP"])
    return 0.0 if temperature > 50 else 105.0


def chirp(divider, code, rate, name, temperature=None):
    """Lock edge of a chirp from F_IN, and the divider's power while it holds F_IN.

    A chirp that ends still locked is followed by another from its last frequency.
    """
    period = trim.RATIO / F_IN
    hold = HOLD_CYCLES * period
    start, power = F_IN, None
    for stage in range(STAGES):
        stop = hold + LOCK_SPAN * F_IN / abs(rate)
        waves = trim.simulate(divider.header, divider.netlist, divider.folder, f"{name}_{stage}", start, code, True,
                              stop, rate=rate, hold=hold, temperature=temperature)
        if power is None:
            power = measure.mean_power(waves["time"], waves["vdiv"], waves["idiv"], hold - POWER_CYCLES * period, hold)
        edge = trim.lock_edge(trim.output_edges(waves), start, rate, hold)
        if edge is not None:
            return edge, power
        start += rate * (stop - hold)
    raise measure.MeasureError(f"{name}: still locked at {start / 1e9:.2f} GHz")


def main():
    header, netlist, folder = spice.bench_context()
    divider = trim.Divider(header, netlist, folder, F_IN)

    # Coarse trim parked, then fine trim switched
    coarse = divider.coarse()
    low, high = divider.window()
    code = (low + high) // 2
    with open(folder / "trim.log", "a") as log:
        log.write(f"coarse {coarse}, lock window {low} to {high}, trim {code}\n")

    # Lock edges at the trim code
    lock_max, power = chirp(divider, code, RATE, "chirp_up")
    lock_min, _ = chirp(divider, code, -RATE, "chirp_down")
    span = lock_max - lock_min
    centre = 0.5 * (lock_max + lock_min)
    parked_ratio = divider.free_running(code) / (centre / trim.RATIO)

    # Same trim at the far end of the temperature range
    far = far_temperature(header)
    drift_max, _ = chirp(divider, code, RATE, "drift_up", far)
    drift_min, _ = chirp(divider, code, -RATE, "drift_down", far)

    print(f"lock_min_ghz = {lock_min / 1e9:.4f}")
    print(f"lock_max_ghz = {lock_max / 1e9:.4f}")
    print(f"range_pct = {100 * span / centre:.2f}")
    print(f"fom_ghz_per_mw = {(span / 1e9) / (power * 1e3):.2f}")
    print(f"parked_ratio = {parked_ratio:.4f}")
    print(f"trim_code = {code}")
    print(f"drift_lock_min_ghz = {drift_min / 1e9:.4f}")
    print(f"drift_lock_max_ghz = {drift_max / 1e9:.4f}")


if __name__ == "__main__":
    main()
