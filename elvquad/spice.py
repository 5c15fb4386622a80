"""Running ngspice in batch mode and reading what it wrote."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import kit

FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|undefined parameter|"
                   r"unable to open input file|too (few|many) parameters for subcircuit|"
                   r"doanalyses|iteration limit reached")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")


class SimulationError(RuntimeError):
    pass


def environment(folder):
    """signoff's own start-up file where it set one, else ours in the run folder."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        Path(folder, ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name, outputs=()):
    """Write NAME.sp into folder, run it, and return the log. Any error, or a missing output file, raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    problems = [line.strip() for line in done.stdout.splitlines() if FATAL.search(line)]
    failed = [first or second for first, second in FAILED_MEASURE.findall(done.stdout)]
    missing = [output for output in outputs if not (folder / output).is_file()]
    if done.returncode or problems or failed or missing:
        reason = (problems[:2] or [f"measure {name} failed" for name in failed[:2]]
                  or [f"no {name}" for name in missing[:2]] or [f"exit {done.returncode}"])
        raise SimulationError(f"{path}: {'; '.join(reason)}")
    return done.stdout


def measures(log):
    """The 'name = value' lines of a log, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log):
        found[name.lower()] = float(value)
    return found


def read_wrdata(path, names):
    """Columns of a wrdata file. ngspice writes a time column before every vector, so keep the first and every second."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise SimulationError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def header_parameter(header, name):
    """A .param value of a model header; a header without it is an error."""
    found = re.search(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", header)
    if not found:
        raise SimulationError(f"the header sets no {name}")
    return float(found.group(1))


def run_temperature(header):
    """The run's own temperature: the header's .temp, else $SIGNOFF_TEMP; neither is an error."""
    found = re.search(r"(?im)^\s*\.temp\s+(\S+)", header)
    if found:
        return float(found[1])
    if not os.environ.get("SIGNOFF_TEMP"):
        raise SimulationError("the run gives no temperature")
    return float(os.environ["SIGNOFF_TEMP"])


def bench_context():
    """Header, netlist and run folder that signoff hands a command bench. Missing ones are an error."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def cpu_minutes():
    """User CPU of this process and of the ngspice runs it waited for, in minutes."""
    return (resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime) / 60


# Now and then ngspice ends the operating point of a deck of many DACs with one DAC's diode node stuck at
# a wrong value (ibias at exactly 0.48974609375 V in one ss deck, 3 % off its neighbours), and says it
# has converged. The binary DAC did it too (2 of 30 held decks at ff). So such a deck is solved again
# without the first plain Newton run, and a third time with KLU where the two differ, and two of the
# three must agree.
SOLVER_OPTIONS = ("", ".option noopiter", ".option klu")


def agreeing(values, tolerance):
    """Index of the first array that a later one matches within tolerance, or None."""
    for index, first in enumerate(values):
        for second in values[index + 1:]:
            if np.max(np.abs(np.asarray(first) - np.asarray(second))) <= tolerance:
                return index
    return None


def solve(deck, folder, name, read, key, tolerance):
    """read(log) of deck from operating points whose key(figures) agree; a third solver where two differ."""
    results = []
    for index, option in enumerate(SOLVER_OPTIONS):
        text = deck.replace("\n.control\n", f"\n{option}\n.control\n", 1) if option else deck
        results.append(read(run(text, folder, f"{name}{index}")))
        if len(results) >= 2:
            found = agreeing([key(result) for result in results], tolerance)
            if found is not None:
                return results[found]
    raise SimulationError(f"{folder}/{name}: no two of {len(results)} operating points agree")
