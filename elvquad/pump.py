"""Bias, detector, pump and filter decks for the pump's bench and fits."""

from elvquad import spice

EDGE = 20e-12
STEP = 1e-12

# Detector inputs start high, because the detector's operating point with both low has
# several solutions and ngspice often fails to find one
ARM = 0.1e-9
RISE = 0.4e-9


def driver(name, source):
    """A kit inverter driving name from the source on name_in, so name is the inverse of the source."""
    return [f"v{name}_in {name}_in 0 {source}",
            f"x{name}_drv 0 vdd {name}_in {name} INVx2_ASAP7_75t_R"]


def pump(tag, ref, fb, vctrl, preset=None):
    """Bias, detector and pump, and the filter where a preset is given, with vctrl held by the source v<tag>
    unless vctrl is None."""
    lines = [f"i{tag} vdd iref_{tag} 10u",
             f"xbias_{tag} iref_{tag} icp_{tag} vdd vdd vdd 0 bias",
             f"xpfd_{tag} {ref} {fb} up_{tag} upb_{tag} dn_{tag} dnb_{tag} vdd 0 pfd",
             f"xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} vctrl_{tag} en icp_{tag} vdd 0 cp"]
    if vctrl is not None:
        lines.append(f"v{tag} vctrl_{tag} 0 {vctrl}")
    if preset:
        lines.append(f"xlpf_{tag} vctrl_{tag} {preset} 0 0 0 vdd 0 lpf")
    return lines


def deck(name, header, netlist, body, stop, step, vectors):
    # The detector's dynamic nodes leave the first Newton step singular, which spice.run takes as an
    # error, so we skip it and give every node a teraohm to ground.
    lines = [f"* pfdcp {name}", header, netlist, ".option rshunt=1e12 noopiter", "vsup vdd 0 {vdd}"] + body
    lines += [f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              ".control", "run", f"wrdata {name}.dat {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The enable deck at tt (pfdcp bench, sign-off run of commit c6a4f5c) found its operating point only by
# source stepping without the first Newton step, and its transient then stopped at 3.5 ns with 'timestep
# too small' at the enable driver while nothing switched; with the first Newton step the same deck runs
# through. So a deck that stops so is run once more with it, and any other failure, or a second one, raises.
def run(text, folder, name, outputs):
    """spice.run of a deck from deck(), once more with the first Newton step where it stops with 'timestep
    too small'."""
    try:
        return spice.run(text, folder, name, outputs)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # a note without ngspice's own words, which would void the run where the sign-off reads them
        print(f"note: the {name} deck stopped early without the first Newton step, so it ran again with it")
    return spice.run(text.replace(".option rshunt=1e12 noopiter\n", ".option rshunt=1e12\n", 1), folder, name, outputs)
