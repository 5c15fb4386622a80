"""Regulated ring and its buffer over every band on the calibration window."""

import os

import numpy as np

from elvquad import measure, ring, spice, taps

BANDS = range(8)
DEBUG_BANDS = (0, 7)

# A band's window points lie within this factor of its centre, and the next band's centre is at most
# this factor slower
SPAN = 1.35

# The taps' spacing is measured at both ends of the ring's range
TAP_TARGETS_HZ = (5.6e9, 6.4e9)


def overlap_percent(first, second):
    """Overlap of two bands' (low, centre, high) spans, in percent of the mean of their centres."""
    shared = min(first[2], second[2]) - max(first[0], second[0])
    return 100.0 * shared / (0.5 * (first[1] + second[1]))


def sweep(header, netlist, folder, bands, points):
    """(frequency, vreg, current) of each band at each point, as an array of bands by points by three.

    Each band's centre is run first. Its frequency bounds the band's window points and the next band's
    centre, which sets their time steps and lengths. The first centre runs at the fine step.
    """
    found = np.zeros((len(bands), len(points), 3))
    estimate = None
    for row, band in enumerate(bands):
        centre = ring.ring_point(header, netlist, folder, band, points[1], f"band{band}_1", estimate)
        around = (SPAN * centre[0], centre[0] / SPAN)
        low = ring.ring_point(header, netlist, folder, band, points[0], f"band{band}_0", around)
        high = ring.ring_point(header, netlist, folder, band, points[2], f"band{band}_2", around)
        found[row] = [low, centre, high]
        estimate = (centre[0], centre[0] / SPAN)
    return found


def tap_spacing(header, netlist, folder, bands, points, table, target):
    """The taps' spacing (elvquad.taps.spacing) with the ring at target on the band table, and the tapped ring's
    band, vctrl and frequency. The tap's own load slows the ring by about 1 %, which is left as it is."""
    vdd = ring.supply(header)
    band, vctrl = taps.operating_point(bands, points, table, target)
    name = f"taps_{target / 1e9:.1f}ghz"
    frequency, data, _ = ring.ring_run(header, netlist, folder, band, vctrl, name, (SPAN * target, target / SPAN),
                                       tap=True)
    found = taps.spacing(data["time"], data["ring_tap"], data["ring_tap90"], vdd / 2, start=ring.SETTLE_NS * 1e-9)
    return found | {"band": band, "vctrl": vctrl, "ring_ghz": frequency / 1e9}


def tap_lines(spacing, targets=TAP_TARGETS_HZ):
    """The taps' notes and figures from spacing(target) at each target. Where no band spans a target (a ring
    whose bands miss the range), a note says so and no tap figure is printed, so the tap rows have no value
    and fail while the bench's other figures still stand."""
    lines, spaced = [], []
    for target in targets:
        try:
            tapped = spacing(target)
        except taps.NoSpan as error:
            lines.append(f"note: taps at {target / 1e9:.1f} GHz not measured: {error}")
            continue
        spaced.append(tapped)
        lines.append(f"note: taps at {target / 1e9:.1f} GHz: band {tapped['band']}, vctrl {tapped['vctrl']:.4f} V, "
                     f"ring {tapped['ring_ghz']:.3f} GHz, mean gaps "
                     f"{', '.join(f'{gap:.3f}' for gap in tapped['gaps'])}, widest {tapped['widest']:.3f} cycles")
    if len(spaced) == len(targets):
        lines.append(f"tap_gap_min_cycles = {min(tapped['least'] for tapped in spaced):.4f}")
        lines.append(f"tap_gap_max_cycles = {max(tapped['greatest'] for tapped in spaced):.4f}")
        lines.append(f"tap_widest_cycles = {max(tapped['widest'] for tapped in spaced):.4f}")
    return lines


def main():
    header, netlist, folder = spice.bench_context()
    vdd = ring.supply(header)
    debug = bool(os.environ.get("ELVQUAD_VCO_DEBUG"))
    bands = DEBUG_BANDS if debug else tuple(BANDS)
    points = (vdd / 2 - ring.HALF_WINDOW_V, vdd / 2, vdd / 2 + ring.HALF_WINDOW_V)

    found = sweep(header, netlist, folder, bands, points)
    table = found[:, :, 0]
    np.savetxt(folder / "bands.csv", np.column_stack([list(bands), table / 1e9]), delimiter=",",
               header="band,low_ghz,centre_ghz,high_ghz", comments="", fmt=["%d", "%.4f", "%.4f", "%.4f"])
    rows = [(band, vctrl, *found[row, index]) for row, band in enumerate(bands) for index, vctrl in enumerate(points)]
    np.savetxt(folder / "points.csv", [(band, vctrl, frequency / 1e9, vreg, 1e3 * current)
                                       for band, vctrl, frequency, vreg, current in rows], delimiter=",",
               header="band,vctrl_v,ring_ghz,vreg_v,ring_ma", comments="", fmt=["%d", "%.4f", "%.5f", "%.5f", "%.4f"])

    # every band must tune up with vctrl, and the bands must step one way
    if np.any(np.diff(table, axis=1) <= 0):
        raise measure.MeasureError("a band does not rise with vctrl")
    steps = np.diff(table[:, 1])
    if not (np.all(steps > 0) if ring.FASTER_WITH_CODE else np.all(steps < 0)):
        raise measure.MeasureError("the bands are not monotonic in code")

    first, last = 0, len(bands) - 1
    print(f"fmin_ghz = {table.min() / 1e9:.4f}")
    print(f"fmax_ghz = {table.max() / 1e9:.4f}")
    if debug:
        print(f"note: ELVQUAD_VCO_DEBUG runs bands {', '.join(map(str, bands))} alone, so no overlap is measured")
    else:
        overlaps = [overlap_percent(table[band], table[band + 1]) for band in range(len(bands) - 1)]
        print(f"overlap_pct = {min(overlaps):.3f}")
    print(f"window_mv = {(points[2] - points[0]) * 1e3:.1f}")
    for row, band in enumerate(bands):
        print(f"band{band}_ghz = {table[row, 1] / 1e9:.4f}")
    if not debug:
        kvco = (table[4, 2] - table[4, 0]) / (points[2] - points[0])
        print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")

    # the end bands' gain toward the targets they may have to reach, and the regulator at the centre
    print(f"kvco_first_up_ghz_per_v = {(table[first, 2] - table[first, 1]) / ring.HALF_WINDOW_V / 1e9:.3f}")
    print(f"kvco_last_down_ghz_per_v = {(table[last, 1] - table[last, 0]) / ring.HALF_WINDOW_V / 1e9:.3f}")
    vreg = found[:, :, 1]
    print(f"vreg_v = {np.mean(vreg[:, 1]):.4f}")
    print(f"reg_gain = {np.mean((vreg[:, 2] - vreg[:, 0]) / (points[2] - points[0])):.4f}")
    print(f"ring_ma = {1e3 * np.max(found[:, 1, 2]):.4f}")

    # taps at both ends, in ring cycles
    if debug:
        print("note: ELVQUAD_VCO_DEBUG leaves out the taps' spacing")
    else:
        for line in tap_lines(lambda target: tap_spacing(header, netlist, folder, bands, points, table, target)):
            print(line)
    print(f"cpu_min = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
