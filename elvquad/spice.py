"""Running ngspice in batch mode and reading what it wrote."""

import os
import re
import resource
import signal
import subprocess
import time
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


# Each run's own CPU time goes into this file of its run folder, one line a run
CPU_FILE = "cpu.csv"


def _ngspice(folder, deck_name, name):
    """ngspice in batch mode on deck_name, its CPU time appended to CPU_FILE; the stdout and exit code."""
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, env=environment(folder),
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    stdout = process.stdout.read()
    process.stdout.close()
    # wait4 rather than wait, for the child's own rusage; its time still counts in RUSAGE_CHILDREN
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    _record_cpu(folder, name, usage)
    return subprocess.CompletedProcess(process.args, process.returncode, stdout)


def run_cpu(folder):
    """(name, user seconds, system seconds) of every run recorded in a run folder's CPU_FILE."""
    path = Path(folder) / CPU_FILE
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(",")
        try:
            if len(fields) != 3 or not fields[0]:
                raise ValueError
            user, system = float(fields[1]), float(fields[2])
        except ValueError:
            raise SimulationError(f"{path}:{number}: '{line}' is not name,user,system") from None
        if not (np.isfinite(user) and np.isfinite(system)) or user < 0 or system < 0:
            raise SimulationError(f"{path}:{number}: '{line}' has a negative or unreal time")
        rows.append((fields[0], user, system))
    return rows


def run(deck, folder, name, outputs=()):
    """Write NAME.sp into folder, run it, and return the log. Any error, or a missing output file, raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    done = _ngspice(folder, path.name, name)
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


def _record_cpu(folder, name, usage):
    with open(Path(folder) / CPU_FILE, "a") as handle:
        handle.write(f"{name},{usage.ru_utime:.3f},{usage.ru_stime:.3f}\n")


# Wall time between looks at a watched run's raw file
POLL_SECONDS = 0.2


def _raw_header(raw):
    """Variable names and the offset of the first record of a binary raw file, or None while its header is incomplete."""
    marker = raw.find(b"Binary:\n")
    if marker < 0:
        return None
    header = raw[:marker].decode(errors="replace")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", header)
    listed = header.split("Variables:\n", 1)
    if not count or len(listed) != 2:
        raise SimulationError(f"raw file header without its variables: {header[:200]!r}")
    names = [line.split()[1].lower() for line in listed[1].splitlines() if line.strip()]
    if len(names) != int(count[1]) or names[0] != "time":
        raise SimulationError(f"raw file lists {len(names)} of {count[1]} variables, starting {names[:1]}")
    return names, marker + len(b"Binary:\n")


def run_watched(deck, folder, name, vectors, watch):
    """Run a transient deck in batch mode while watch reads its waves, and return the log.

    deck holds its .tran line, a .save of the vectors ({name: ngspice vector}) and no .control block.
    ngspice writes each time point to NAME.raw as it goes, and every POLL_SECONDS the new points are
    read, rounded to the eleven digits that wrdata prints (numdgt 10), so the waves are exactly those
    of a batch run's wrdata. watch(data, finished) gets the waves so far by name, and returns True
    to end the run, which is then stopped. Nothing reaches ngspice while it runs, so its time steps
    are those of an uninterrupted run. An error line in the log, a missing vector, or a run that ends
    before watch is done raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, raw_path, log_path = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    if re.search(r"(?im)^\s*\.control\b", deck):
        raise SimulationError(f"{path}: a watched deck runs its .tran in batch mode, without a .control block")
    path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    wanted = {key: vector.lower() for key, vector in vectors.items()}
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "-r", raw_path.name, path.name], cwd=folder,
                                   env=environment(folder), stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
    table, columns, width, usage, unread, handle = np.empty((0, len(wanted) + 1)), None, None, None, b"", None
    try:
        while True:
            # wait4 and not Popen.poll, which would reap the process and lose its rusage
            if usage is None:
                pid, status, found = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    usage, process.returncode = found, os.waitstatus_to_exitcode(status)
            ended = usage is not None

            # New points, from where the last look ended
            if handle is None and raw_path.is_file():
                handle = open(raw_path, "rb")
            unread += handle.read() if handle else b""
            if columns is None and _raw_header(unread):
                names, offset = _raw_header(unread)
                if sorted(names[1:]) != sorted(wanted.values()):
                    raise SimulationError(f"{path}: the raw file holds {names[1:]}, not the saved {list(wanted.values())}")
                columns, width, unread = [0] + [names.index(vector) for vector in wanted.values()], 8 * len(names), unread[offset:]
            records = 0 if columns is None else len(unread) // width
            if records:
                block = np.frombuffer(unread, np.float64, records * width // 8).reshape(records, width // 8)[:, columns]
                unread = unread[records * width:]
                table = np.concatenate([table, np.array([[float(f"{value:.10e}") for value in row] for row in block])])
            if ended:
                problems = [line.strip() for line in log_path.read_text().splitlines() if FATAL.search(line)]
                if problems or process.returncode:
                    raise SimulationError(f"{path}: {'; '.join(problems[:2]) or f'exit {process.returncode}'}")
            if len(table) >= 2 and (records or ended):
                data = {"time": table[:, 0]} | {key: table[:, index + 1] for index, key in enumerate(wanted)}
                if watch(data, ended):
                    break
            if ended:
                raise SimulationError(f"{path}: the run ended with {len(table)} time points, before it was judged")
            time.sleep(POLL_SECONDS)
    finally:
        if handle:
            handle.close()
        if usage is None:
            os.kill(process.pid, signal.SIGKILL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        _record_cpu(folder, name, usage)

    log = log_path.read_text()
    problems = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if problems:
        raise SimulationError(f"{path}: {'; '.join(problems[:2])}")
    return log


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
