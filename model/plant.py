"""Behavioural loop around the control logic: decks for the logic bench, run through d_cosim."""

import math
from dataclasses import dataclass, field

from elvquad import band as band_rule
from elvquad import trim

BAND_FREQUENCIES = (7.00e9, 6.75e9, 6.50e9, 6.25e9, 6.00e9, 5.75e9, 5.50e9, 5.25e9)
RATIO = 4
FEEDBACK = 4
PRESCALE = 16
# The filter's edge presets sit 25 mV from VDD/2 at 0.7 V and follow the supply, as its divider does, and
# preset_half moves them half as far
PRESET_EDGE = 0.025 / 0.7

# digital cells; d_dff adds its rise_delay and fall_delay (1 ns unless set) to clk_delay
FLOP_DELAY = 4e-12
BRIDGE_DELAY = 1e-12
BRIDGE_EDGE = 10e-12
REF_EDGE = 20e-12

# The ring's level at fb's rising edges is that of sin(2 pi (ring phase - 16 fb phase + RING_PHASE)).
# A clean code holds the slip node within a quarter ring cycle of zero, so its level stays high.
RING_PHASE = 0.25
# The second tap lags the first by a quarter ring cycle. Jitter between fb and the ring is Gaussian, drawn
# anew every JITTER_STEP, so fb's edges 2.5 ns apart see unrelated draws.
TAP_DELAY = 0.25
# Peak-to-peak swing of a pattern code's output phase in ring cycles, the divider model's own default
PATTERN_DEPTH = 0.84
JITTER_STEP = 1e-9
JITTER_SEED = 1

CODES = 32

# TRIM holds TRIM_TARGET in its low 12 bits and PLACE_SIXTEENTHS in its top four
ADDRESS_TRIM = 7
TRIM_TARGET_RESET = 211

CONTROLS = ["b2", "b1", "b0", "t4", "t3", "t2", "t1", "t0", "preset", "presethigh", "presetlow", "presethalf",
            "cpen", "regen", "injen", "preen", "lock", "lost", "calfail"]


def host_registers(fref):
    """The writes that the datasheet asks of the host at fref: PLACE_SIXTEENTHS below 375 MHz, with
    TRIM_TARGET kept at its reset value, and none from 375 MHz up."""
    sixteenths = trim.sixteenths(RATIO * FEEDBACK * fref)
    if sixteenths == trim.PLACE_SIXTEENTHS:
        return ()
    return ((ADDRESS_TRIM, sixteenths << 12 | TRIM_TARGET_RESET),)


@dataclass(frozen=True)
class Plant:
    """One behavioural loop: ring bands, divider edges and drift, pump, filter and reference."""
    fref: float = 400e6
    vdd: float = 0.7
    bands: tuple = BAND_FREQUENCIES
    kvco: float = 25e9
    # Kvco for each band code, where it differs between bands
    gains: tuple = ()
    regulator_gain: float = 1.0
    regulator_pole: float = 300e6
    dropout: float = 0.06
    reset_delay: float = 30e-12
    # divider's lock edges at the input, linear in the trim code: edge = edge0 + step * code
    low0: float = 3.33e9
    low_step: float = 0.16e9
    high0: float = 1.73e9
    high_step: float = 0.48e9
    parked_ratio: float = 1.65
    # parked output frequency at each trim code, which replaces parked_ratio where given
    parked: tuple = ()
    # codes that lock in another ratio and count behind, and codes that run a pattern: (first, last) or ()
    other_ratio: tuple = ()
    patterns: tuple = ()
    drift: float = 0.0
    drift_start: float = 1.0
    drift_ramp: float = 1e-6
    # further moves of the lower and upper lock edges, ramped in with drift
    drift_low: float = 0.0
    drift_high: float = 0.0
    # lock edges (low0, low_step, high0, high_step) and parked table at the other end of the temperature
    # range, reached over the drift's ramp; () leaves them where they are
    far_edges: tuple = ()
    far_parked: tuple = ()
    # pump, filter, and the vctrl step left when the pump is disabled
    current: float = 23.2e-6
    mismatch: float = 0.0
    leakage: float = 0.0
    knee: float = 0.03
    held_step: float = 0.0
    r: float = 1e3
    cz: float = 200e-12
    cp: float = 5e-12
    # the preset divider's resistance seen from vctrl, ip/lpf.sp's resistors at nominal
    preset_r: float = 1e3
    # reset low until reset_end, and again over any (start, stop) pairs
    reset_end: float = 20e-9
    resets: tuple = field(default_factory=tuple)
    # ring taps: the first tap's phase at fb's edges, the second's delay after it, both in ring cycles,
    # and the rms jitter of fb's edges against the ring, in ring cycles
    tap_phase: float = RING_PHASE
    tap_delay: float = TAP_DELAY
    tap_jitter: float = 0.0
    # share of a ring cycle from each tap's rising transition to its falling one, 0.5 for equal edges
    tap_duty: float = 0.5
    tap90_duty: float = 0.5
    # a pattern code's swing, in ring cycles peak to peak
    pattern_depth: float = PATTERN_DEPTH
    # the reference held low over each (start, stop) pair
    ref_stops: tuple = ()
    # register writes after reset, (address, value) pairs, with RECAL when any but CTRL is written
    registers: tuple = ()

    def gain(self, band):
        """Kvco of one band code."""
        return self.gains[band] if self.gains else self.kvco

    def preset_frequency(self, band, edge=0):
        """The ring's frequency in one band with vctrl preset to VDD/2, or toward the window's edge above (edge
        1, or 0.5 for half the edge) or below (-1 or -0.5) it, where vreg is the regulator's gain times vctrl."""
        vctrl = self.vdd / 2 + edge * PRESET_EDGE * self.vdd
        return self.bands[band] + self.gain(band) * (self.regulator_gain * vctrl - self.vdd / 2)

    def held_frequency(self, band, vctrl):
        """The ring's frequency in one band with the pump off and vctrl at vctrl, the pump's step included."""
        return self.bands[band] + self.gain(band) * (self.regulator_gain * (vctrl + self.held_step) - self.vdd / 2)

    def moved(self, time=None):
        """Share of the drift and of the move to the far edges done at time (in full where time is None)."""
        if time is None:
            return 1.0
        return min(max((time - self.drift_start) / self.drift_ramp, 0.0), 1.0)

    def lock_edges(self, code, time=None):
        """Lowest and highest locked input frequency at code, drift included at time (or in full)."""
        done = self.moved(time)
        scale = 1.0 + self.drift * done
        low, high = self.low0 + self.low_step * code, self.high0 + self.high_step * code
        if self.far_edges:
            far_low0, far_low_step, far_high0, far_high_step = self.far_edges
            low += done * (far_low0 + far_low_step * code - low)
            high += done * (far_high0 + far_high_step * code - high)
        return (scale + self.drift_low * done) * low, (scale + self.drift_high * done) * high

    def parked_frequency(self, code, time=None):
        """Parked output frequency at code: from the table where there is one, else parked_ratio times a
        quarter of the switched centre."""
        done = self.moved(time)
        if not self.parked:
            return self.parked_ratio * 0.5 * sum(self.lock_edges(code, time)) / RATIO
        near = self.parked[code]
        far = self.far_parked[code] if self.far_parked else near
        return (1.0 + self.drift * done) * (near + done * (far - near))

    def target(self):
        """The ring's held frequency: 16 f_ref plus the step the pump leaves when disabled."""
        return RATIO * FEEDBACK * self.fref + self.kvco * self.held_step

    def lock_phase(self, code, frequency, time=None):
        """The slip node of a clean code locked at the ring's frequency, in ring cycles: -0.25 at the lower
        lock edge, 0 at the centre and 0.25 at the upper edge, as Adler's equation in the model gives it."""
        low, high = self.lock_edges(code, time)
        if not low <= frequency <= high:
            raise ValueError(f"code {code} does not lock at {frequency / 1e9:.4g} GHz")
        return math.asin((2 * frequency - low - high) / (high - low)) / (2 * math.pi)

    def clean(self, code):
        """Whether a code neither locks in another ratio nor runs a pattern."""
        return not any(codes and codes[0] <= code <= codes[1] for codes in (self.other_ratio, self.patterns))

    def locks(self, code, frequency, time=None):
        """Whether code locks cleanly, in the ratio and without a pattern, at the ring's frequency."""
        low, high = self.lock_edges(code, time)
        return 0 <= code < CODES and self.clean(code) and low <= frequency <= high

    def anchor(self, first, frequency, time=None):
        """The logic's anchor: first, then first + 1, first - 1, first + 2 and so on, up to one that locks."""
        order = [first] + [first + sign * distance for distance in range(1, CODES) for sign in (1, -1)]
        return next((code for code in order if self.locks(code, frequency, time)), None)

    def window(self, coarse, band, time=None, anchor_time=None, edge=0, held=None):
        """The window the logic must find: (low, high) or None.

        The first anchor is searched from the coarse code with the ring at its band's preset frequency,
        toward the window's edge for an end band taken beyond the bracket (edge 1, 0.5, -0.5 or -1), at
        anchor_time. An anchor that does not lock at the held frequency slips in acquire, and a second
        search around it runs there. The window is the run of clean codes locked at the held frequency
        that holds the anchor, drift included at time. The held frequency is target() unless held gives it.
        """
        first = self.anchor(coarse, self.preset_frequency(band, edge), anchor_time)
        if first is None:
            return None
        target = self.target() if held is None else held
        anchor = first if self.locks(first, target, time) else self.anchor(first, target, time)
        if anchor is None:
            return None
        low = high = anchor
        while self.locks(low - 1, target, time):
            low -= 1
        while self.locks(high + 1, target, time):
            high += 1
        return low, high

    def band_choice(self):
        """The band and edge preset that the logic's rule gives on this ring; none within reach raises."""
        return band_rule.search_ring(RATIO * FEEDBACK * self.fref, self.preset_frequency)

    def nearest_band(self):
        """The band the logic must pick, or None where calibration fails."""
        try:
            return self.band_choice().band
        except band_rule.CalibrationFailure:
            return None


def code_sets(plant):
    """The divider's other-ratio and pattern codes as model parameters; -1 marks an empty set."""
    parameters = []
    for name, codes in (("other", plant.other_ratio), ("pattern", plant.patterns)):
        if codes and not 0 <= codes[0] <= codes[1] < CODES:
            raise ValueError(f"{name} codes {codes} are not a range of trim codes")
        first, last = codes or (-1, -1)
        parameters.append(f"{name}_first={first} {name}_last={last}")
    if plant.pattern_depth != PATTERN_DEPTH:
        if not 0 < plant.pattern_depth < 2:
            raise ValueError(f"a pattern depth of {plant.pattern_depth} ring cycles")
        parameters.append(f"pattern_depth={plant.pattern_depth:.6g}")
    return " ".join(parameters)


def parked_source(plant, half):
    """The parked node: the divider's parked frequency in GHz at the trim code, from the plant's table, or
    0 V where the plant has none. A far table is ramped in with the drift."""
    if not plant.parked:
        return "Vparked parked 0 0"
    tables = [plant.parked] + ([plant.far_parked] if plant.far_parked else [])
    for table in tables:
        if len(table) != CODES or not all(math.isfinite(value) and value > 0 for value in table):
            raise ValueError(f"a parked table needs {CODES} positive frequencies, not {table}")
    code = "+".join(f"{1 << bit}*u(v(t{bit})-{half})" for bit in range(5))
    lines = [", ".join(f"{index},{value / 1e9:.6g}" for index, value in enumerate(table)) for table in tables]
    if len(lines) == 1:
        return f"Bparked parked 0 V=pwl({code}, {lines[0]})"
    done = f"min(max((time-{plant.drift_start:.6g})/{plant.drift_ramp:.6g},0),1)"
    return f"Bparked parked 0 V=(1-{done})*pwl({code}, {lines[0]})+{done}*pwl({code}, {lines[1]})"


def far_edges(plant):
    """The divider model's far-edge parameters."""
    if not plant.far_edges:
        return "far=0"
    if len(plant.far_edges) != 4 or not all(math.isfinite(value) for value in plant.far_edges):
        raise ValueError(f"far edges {plant.far_edges} are not low0, low_step, high0 and high_step")
    names = ("far_low0", "far_low_step", "far_high0", "far_high_step")
    return "far=1 " + " ".join(f"{name}={value:.6g}" for name, value in zip(names, plant.far_edges))


def simulator_arguments(plant, vvp):
    """d_cosim's arguments: the image, then one +reg<address>=<value> a register write."""
    arguments = [str(vvp)]
    for address, value in plant.registers:
        if not 0 <= address <= 8 or not 0 <= value < 1 << 16:
            raise ValueError(f"register write {address}, {value} is not an address 0 to 8 and a 16-bit value")
        arguments.append(f"+reg{address}={value}")
    return ",".join(f'"{argument}"' for argument in arguments)


def tap_lines(plant):
    """The two ring taps' levels at fb's edges, with their jitter source where there is jitter."""
    half = plant.vdd / 2
    jitter, lines = "", []
    if plant.tap_jitter:
        # trrandom rather than trnoise, because only trrandom repeats with the seed
        lines += [f".option seed={JITTER_SEED}",
                  f"Vjitter jitter 0 trrandom(2 {JITTER_STEP:.6g} 0 {plant.tap_jitter:.6g} 0)"]
        jitter = "+v(jitter)"
    for name, phase, duty in (("ringtap", plant.tap_phase, plant.tap_duty),
                              ("ringtap90", plant.tap_phase - plant.tap_delay, plant.tap90_duty)):
        lines.append(f"B{name} {name} 0 V={half}*(1+{tap_level(phase, duty, jitter)})")
    return "\n".join(lines)


def tap_level(phase, duty, jitter=""):
    """A tap's level about zero, which rises where the ring's phase at fb plus phase is a whole cycle and falls
    duty of a cycle later. A sine above cos(pi duty) is high for duty of its cycle, centred on its peak."""
    if not 0 < duty < 1:
        raise ValueError(f"a tap duty of {duty} ring cycles")
    if duty == 0.5:
        return f"sin({2 * math.pi:.10f}*(v(slip)+{phase:.6g}{jitter}))"
    shift = phase + 0.25 - duty / 2
    return f"(sin({2 * math.pi:.10f}*(v(slip)+{shift:.6g}{jitter})){-math.cos(math.pi * duty):+.6g})"


def reference_source(plant):
    """The reference: a pulse train with 50 % duty, held low from each start to each stop of ref_stops. Both
    moves of the gate are put in the middle of a low half-cycle, so that no edge is cut short."""
    period = 1 / plant.fref
    pulse = (f"PULSE(0 {plant.vdd} {period / 2:.6g} {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE:.6g} "
             f"{period:.6g})")
    if not plant.ref_stops:
        return f"Vref ref 0 {pulse}"
    points, last = [(0.0, 1.0)], 0.0
    for start, stop in plant.ref_stops:
        start, stop = (reference_quiet(time, period) for time in (start, stop))
        if not last < start < stop:
            raise ValueError(f"reference stops {plant.ref_stops} are not ordered intervals after 0")
        points += [(start, 1.0), (start + BRIDGE_EDGE, 0.0), (stop, 0.0), (stop + BRIDGE_EDGE, 1.0)]
        last = stop
    gate = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return (f"Vrefpulse refpulse 0 {pulse}\nVrefgate refgate 0 PWL({gate})\n"
            "Bref ref 0 V=v(refpulse)*v(refgate)")


def reference_quiet(time, period):
    """The middle of the reference's low half-cycle nearest time: its falling edge ends REF_EDGE after a
    whole period and it rises again half a period after that."""
    return (round((time - period / 4) / period) + 0.25) * period + REF_EDGE / 2


def reset_source(plant, stop):
    """PWL of rst_n: low until reset_end, then high but for the listed intervals."""
    points = [(0.0, 0.0), (plant.reset_end, 0.0), (plant.reset_end + BRIDGE_EDGE, plant.vdd)]
    for start, end in plant.resets:
        points += [(start, plant.vdd), (start + BRIDGE_EDGE, 0.0), (end, 0.0), (end + BRIDGE_EDGE, plant.vdd)]
    points.append((stop, plant.vdd))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck(plant, osdi, vvp, stop, max_step=50e-12, sample=1e-9, output="plant.txt", raw=(), raw_output="raw.txt"):
    """The closed loop with elvquad_ctrl through d_cosim. Writes vctrl, the divider's slip count and lock.

    The vectors named in raw (for example vreg) also go to raw_output at the simulator's own time points.
    """
    vdd, half = plant.vdd, plant.vdd / 2
    fnom = RATIO * FEEDBACK * plant.fref
    ring_values = " ".join(f"freq{band}={plant.bands[band]:.6g} kvco{band}={plant.gain(band):.6g}" for band in range(8))
    reset_gate = plant.reset_delay - FLOP_DELAY
    up = f"(1+{plant.mismatch:.6g}/2)*v(upa)/{vdd}*(1-exp(-({vdd}-v(vctrl))/{plant.knee:.6g}))"
    down = f"(1-{plant.mismatch:.6g}/2)*v(dna)/{vdd}*(1-exp(-v(vctrl)/{plant.knee:.6g}))"
    raw_lines = f"wrdata {raw_output} {' '.join(f'v({name})' for name in raw)}\n" if raw else ""
    held = f"{plant.held_step:.6g}*(1-v(cpen)/{vdd})"
    digital = " ".join(f"d_{name}" for name in CONTROLS)
    analog = " ".join(CONTROLS)

    return f"""elvquad control logic around the behavioural loop
* reference and reset
{reference_source(plant)}
Vrst rst 0 PWL({reset_source(plant, stop)})

* control logic, with the ring's level at fb's edges as its taps
Ain [ringtap90 ringtap rst ref fb pre] [d_ring90 d_ring d_rst d_ref d_fb d_pre] edges
Actrl [d_ring90 d_ring d_rst d_ref d_fb d_pre] [{digital}] ctrl
Aout [{digital}] [{analog}] levels
.model ctrl d_cosim simulation="ivlng" sim_args=[{simulator_arguments(plant, vvp)}] delay={BRIDGE_DELAY}

* detector
Aedges [ref fb] [refd fbd] edges
Ahigh high tiehigh
Aup high refd NULL reset up NULL flop
Adn high fbd NULL reset dn NULL flop
Areset [up dn] reset resetgate
Apump [up dn] [upa dna] levels
.model edges adc_bridge(in_low={half} in_high={half} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})
.model tiehigh d_pullup
.model flop d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY} ic=0)
.model resetgate d_and(rise_delay={reset_gate:.6g} fall_delay={reset_gate:.6g})
.model levels dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})

* pump, enabled by cp_en, with a knee at each rail and its leakage, and the preset to VDD/2 or toward a window edge
Bpump 0 vctrl I={plant.current:.6g}*v(cpen)/{vdd}*({up}-{down})+{plant.leakage:.6g}
Bpreset vctrl 0 I=v(preset)/{vdd}*(v(vctrl)-{half}-{PRESET_EDGE:.8f}*(v(presethigh)-v(presetlow))*(1-v(presethalf)/{2 * vdd:.6g}))/{plant.preset_r:.6g}

* filter
Rz vctrl cz {plant.r:.6g}
Cz cz 0 {plant.cz:.6g}
Cp vctrl 0 {plant.cp:.6g}

* regulator, ring and dividers; vhold adds the step that the pump leaves while disabled
Bhold vhold 0 V=v(vctrl)+{held}
Nreg vhold regen vreg regulator_model
Nring vreg b0 b1 b2 ring ring_model
Nilfd ring injen t0 t1 t2 t3 t4 parked div divout ilfd_model
{parked_source(plant, half)}
Nfbdiv divout fb fbdiv_model
Npre ring pre prescaler_model
Bslip slip 0 V=v(ring)-{RATIO}*v(divout)
{tap_lines(plant)}
.model regulator_model regulator gain={plant.regulator_gain:.6g} pole={plant.regulator_pole:.6g} vmax={vdd - plant.dropout:.6g} vlogic={half}
.model ring_model ring fnom={fnom:.6g} vcenter={half} vlogic={half} {ring_values}
.model ilfd_model trimmed_divider fnom={fnom:.6g} ratio={RATIO} low0={plant.low0:.6g} low_step={plant.low_step:.6g} high0={plant.high0:.6g} high_step={plant.high_step:.6g} parked_ratio={plant.parked_ratio:.6g} parked_table={int(bool(plant.parked))} drift={plant.drift:.6g} drift_start={plant.drift_start:.6g} drift_ramp={plant.drift_ramp:.6g} drift_low={plant.drift_low:.6g} drift_high={plant.drift_high:.6g} {far_edges(plant)} {code_sets(plant)} vlogic={half}
.model fbdiv_model phase_divider fnom={fnom / RATIO:.6g} ratio={FEEDBACK} vhigh={vdd}
.model prescaler_model phase_divider fnom={fnom:.6g} ratio={PRESCALE} vhigh={vdd}

.ic v(vctrl)=0 v(cz)=0 v(vreg)=0 v(ring)=0 v(div)=0
.tran {sample:.6g} {stop:.6g} 0 {max_step:.6g}

.control
pre_osdi {osdi}
run
{raw_lines}linearize v(vctrl) v(slip) v(lock)
wrdata {output} v(vctrl) v(slip) v(lock)
.endc
.end
"""


def toggles_source(toggles, vdd):
    """PWL of a level that starts low and changes at each of toggles (seconds)."""
    points, level = [(0.0, 0.0)], 0.0
    for time in sorted(toggles):
        points += [(time, level), (time + BRIDGE_EDGE, vdd - level)]
        level = vdd - level
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def slip_deck(vvp, f_fb, pre_ratio, pre_phase, stop, ring_toggles=(), ring90_toggles=(), vdd=0.7, max_step=5e-12,
              reset_end=2e-9):
    """fb and pre as sines, pre at pre_ratio times fb's frequency and pre_phase cycles ahead, into the slip test.

    Each ring tap starts low and changes level at each of its toggles (seconds).
    """
    half = vdd / 2
    return f"""elvquad slip test on held clocks
Vfb fb 0 SIN({half} {half} {f_fb:.9g} 0 0 0)
Vpre pre 0 SIN({half} {half} {f_fb * pre_ratio:.9g} 0 0 {360 * pre_phase:.6g})
Vrst rst 0 PWL(0 0 {reset_end:.6g} 0 {reset_end + BRIDGE_EDGE:.6g} {vdd})
Vring ring 0 PWL({toggles_source(ring_toggles, vdd)})
Vring90 ring90 0 PWL({toggles_source(ring90_toggles, vdd)})
Ain [ring90 ring rst fb pre] [d_ring90 d_ring d_rst d_fb d_pre] edges
Aslip [d_ring90 d_ring d_rst d_fb d_pre] [d_done d_locked d_behind d_wander] slip
.model edges adc_bridge(in_low={half} in_high={half} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})
.model slip d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={BRIDGE_DELAY}
.tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}
.control
run
.endc
.end
"""
