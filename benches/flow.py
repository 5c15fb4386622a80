"""flow bench: elvquad_ctrl through the stock OpenROAD flow for asap7, timed when routed.

ELVQUAD_FLOW_DEBUG=1 stops after placement and times the placed design with estimated wires, for
debugging outside CI. It prints no route violations, so signoff reports that row unmeasured.
--floorplan-setup stops after the floorplan, times the design without wires and exits 1 when it misses
setup; the planted SDC fault's own command uses it.
"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from elvquad import flow

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "elvquad_ctrl"
STAGES = ("synth", "floorplan", "place", "cts", "route")
# The design each timed stage leaves, and the wires it is timed with
DATABASES = {"floorplan": "2_floorplan.odb", "place": "3_place.odb", "route": "5_route.odb"}
WIRES = {"floorplan": "none", "place": "estimated", "route": "extracted"}
# One thread, because CI is budgeted in CPU time and more threads only add to it
THREADS = 1


class FlowError(RuntimeError):
    pass


def make(target, work, log, *settings):
    """One target of the flow's Makefile, its output in log; a non-zero exit raises."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"ELVQUAD_ROOT={ROOT}",
               f"NUM_CORES={THREADS}", *settings, target]
    with open(work / log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise FlowError(f"make {target} exited {done.returncode}, see {work / log}")


def figures(work, routed):
    """The bench's figures from the timing reports, the route log and the SDC that the timing wrote."""
    timing = work / "timing"
    reports = {}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            path = timing / f"{corner}_{check}.rpt"
            if not path.is_file():
                raise FlowError(f"no report {path}")
            reports[corner, check] = path.read_text()
    applied = timing / "applied.sdc"
    if not applied.is_file():
        raise FlowError(f"no {applied}")

    result = {
        "setup_slack_ns": flow.worst_slack_ns([reports["slow", "setup"], reports["fast", "setup"]]),
        "hold_slack_ns": flow.worst_slack_ns([reports["slow", "hold"], reports["fast", "hold"]]),
    }
    if routed:
        route_log = work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no {route_log}")
        result["violations"] = flow.route_violations(route_log.read_text())
    result["derate_pct"] = flow.derate_pct(applied.read_text())
    return result


def main(routed, folder="flow", stages=STAGES[:3]):
    """Prints the figures and returns them; a design not routed runs stages and is timed after the last."""
    # The flow's folder starts empty, because its make would take stale results as done
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / folder).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()

    stages = STAGES if routed else stages
    for stage in stages:
        make(stage, work, f"make_{stage}.log")

    timing = work / "timing"
    timing.mkdir()
    make("run", work, "make_timing.log", f"RUN_SCRIPT={TIMING}", "RUN_LOG_NAME_STEM=6_timing",
         f"ELVQUAD_ODB={DATABASES[stages[-1]]}", f"ELVQUAD_TIMING_DIR={timing}", f"ELVQUAD_WIRES={WIRES[stages[-1]]}")

    result = figures(work, routed)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - start) / 60:.2f}")
    return result


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--floorplan-setup"]:
            slack = main(routed=False, folder="flow-floorplan", stages=STAGES[:2])["setup_slack_ns"]
            if slack < 0:
                print(f"setup slack without wires below zero: {slack:.4f} ns")
                sys.exit(1)
        elif sys.argv[1:]:
            raise FlowError(f"arguments {sys.argv[1:]}: the bench takes none, or --floorplan-setup")
        else:
            main(routed=os.environ.get("ELVQUAD_FLOW_DEBUG") != "1")
    except (FlowError, flow.ReportError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
