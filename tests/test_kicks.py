import math

import numpy as np
import pytest

from benches import noise
from elvquad import jitter, measure, spice

# A high-Q LC tank with a weak cubic negative conductance runs close to a sine, v = A sin(2 pi f t).
# A charge q on the capacitor advances its phase by q cos(2 pi theta) / (C A), so an edge moves by
# -q cos(2 pi theta) / (C A 2 pi f), with theta counted from the rising zero crossing.
CAPACITANCE = 1e-12
INDUCTANCE = 25.33e-9
FREQUENCY = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
AMPLITUDE = 0.2
G1 = 1e-4
G3 = G1 / (0.75 * AMPLITUDE ** 2)
CHARGE = 2e-15
# the tank starts at its peak, so these are counted from the peak
PHASES = (0.0, 0.125, 0.25, 0.5, 0.75)


def tank_deck(times):
    period = 1 / FREQUENCY
    stop = times[-1] + 12 * period
    return "\n".join([
        "LC tank with kicks",
        f"ctank tank 0 {CAPACITANCE} ic={AMPLITUDE}",
        f"ltank tank 0 {INDUCTANCE}",
        f"bneg tank 0 i=-{G1}*v(tank)+{G3:.6g}*v(tank)*v(tank)*v(tank)",
        noise.kick_source("tank", times, charge=CHARGE, width=period / 100),
        f".tran {period / 400:.4e} {stop:.4e} 0 {period / 400:.4e} uic",
        ".control", "run", "wrdata tank.dat v(tank)", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def kicked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    period = 1 / FREQUENCY
    # the tank's amplitude settles within a few hundred cycles at this Q, so the kicks come late
    first = 600
    times = np.array([(first + 12 * index + phase) * period for index, phase in enumerate(PHASES)])
    spice.run(tank_deck(times), folder, "tank", ["tank.dat"])
    data = spice.read_wrdata(folder / "tank.dat", ["tank"])
    edges = measure.crossings(data["time"], data["tank"], 0.0, True, start=(first - 10) * period)
    peak = np.max(np.abs(data["tank"][data["time"] > (first - 5) * period]))
    return jitter.kick_shifts(edges, times), peak


def test_kicks_on_a_tank_give_its_impulse_sensitivity(kicked):
    (shifts, phases), peak = kicked
    assert peak == pytest.approx(AMPLITUDE, rel=0.05)
    expected = -CHARGE * np.cos(2 * math.pi * phases) / (CAPACITANCE * peak * 2 * math.pi * FREQUENCY)
    scale = CHARGE / (CAPACITANCE * peak * 2 * math.pi * FREQUENCY)
    assert np.max(np.abs(shifts - expected)) < 0.05 * scale

    # a charge just after the rising crossing moves the edge earlier, one just after the falling crossing later
    rising = np.argmin(np.minimum(phases, 1 - phases))
    falling = np.argmin(np.abs(phases - 0.5))
    assert shifts[rising] < -0.9 * scale and shifts[falling] > 0.9 * scale
