"""Reading the OpenROAD reports of the logic's flow: slack, route violations and derate."""

import re


class ReportError(ValueError):
    pass


UNIT_SCALES_NS = {"1ps": 1e-3, "1ns": 1.0}
UNITS = re.compile(r"(?m)^\s*time\s+(\S+)\s*$")
SLACK = re.compile(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"(?m)Number of violations = (\d+)\.?\s*$")
ROUTED = re.compile(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.")
DERATE = re.compile(r"(?m)^set_timing_derate\s+(.*?)\s*$")


def time_scale_ns(report):
    """Nanoseconds in one time unit of a report, from the report_units lines that head it."""
    units = UNITS.findall(report)
    if len(units) != 1 or units[0] not in UNIT_SCALES_NS:
        raise ReportError(f"time unit {units or 'missing'}, expected one of {sorted(UNIT_SCALES_NS)}")
    return UNIT_SCALES_NS[units[0]]


def slack_ns(report):
    """Worst slack of one report_checks report, over every path group in it, in ns."""
    slacks = [float(value) for value, verdict in SLACK.findall(report)]
    if not slacks:
        raise ReportError("no slack line")
    for value, verdict in SLACK.findall(report):
        if (float(value) < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"slack {value} read as {verdict}")
    return min(slacks) * time_scale_ns(report)


def worst_slack_ns(reports):
    """Worst slack over several corners' reports; each must hold one."""
    if not reports:
        raise ReportError("no reports")
    return min(slack_ns(report) for report in reports)


def route_violations(log):
    """DRC violations left after the last iteration of detailed routing, from its log."""
    counts = VIOLATIONS.findall(log)
    if not counts or not ROUTED.search(log):
        raise ReportError("detailed routing did not finish with a count of violations")
    return int(counts[-1])


def derate_pct(sdc):
    """OCV derate in percent from write_sdc's set_timing_derate lines: the least spread, early or late,
    on cell or net delays. A line without -cell_delay or -net_delay covers both, and each of the four
    must be covered."""
    factors = {}
    for options in DERATE.findall(sdc):
        found = re.fullmatch(r"((?:-(?:cell_delay|net_delay)\s+)*)-(early|late)\s+(\d+(?:\.\d+)?)", options)
        if not found:
            raise ReportError(f"set_timing_derate {options}: not a plain early or late derate")
        kinds = re.findall(r"-(cell|net)_delay", found[1]) or ["cell", "net"]
        for kind in kinds:
            factors.setdefault((found[2], kind), []).append(float(found[3]))
    missing = [f"{edge} {kind}" for edge in ("early", "late") for kind in ("cell", "net") if (edge, kind) not in factors]
    if missing:
        raise ReportError(f"no derate on {', '.join(missing)} delays")
    spreads = [(1 - factor) if edge == "early" else (factor - 1)
               for (edge, kind), values in factors.items() for factor in values]
    return round(100 * min(spreads), 3)
