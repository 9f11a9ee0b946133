"""Batch ngspice runs, one process per deck with one thread, each in a run folder of its own.

A batch starts as many processes as this process may use cores. Each folder gets the kit's
start-up file, and each run's output goes to run.log beside its deck. A non-zero exit or an error
in any log fails the whole batch: the runs still going are stopped and the error names the deck
and ends with its log.
"""

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

COMMON_STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]

LOG_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|aborted|unable to open|could not find|no such|"
                       r"timestep too small|singular matrix|iteration limit reached|"
                       r"is not a valid .* line, ignored|^undefined parameter|too (few|many) parameters for subcircuit")

LOG_TAIL = 3000


class SimulationError(RuntimeError):
    """An ngspice run that failed or could not start."""


@dataclass(frozen=True)
class Run:
    name: str
    folder: Path
    deck: str
    text: str


def cores():
    """The cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def header(kit, corner):
    """Model and temperature lines of a corner given as in the specification's [[corner]] tables."""
    return "\n".join([*kit.models(corner["process"]), f".temp {corner['temp']}"])


def bench_deck(kit, corner, bench, vdd, cells):
    """A signoff bench deck as it runs on a schematic: its title, the corner's models, the supply,
    the cells' netlist file, then the rest of the bench."""
    title, body = Path(bench).read_text().split("\n", 1)
    return "\n".join([title, header(kit, corner), f".param vdd={vdd:g}", f".include {cells}", body, ".end", ""])


def prepare(kit, run):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text("\n".join(COMMON_STARTUP + kit.startup()) + "\n")
    (run.folder / run.deck).write_text(run.text)


def tail(text):
    return text[-LOG_TAIL:]


def failure(run, log, reason):
    return SimulationError(f"{run.name}: {reason}; see {run.folder / 'run.log'}\n{tail(log)}")


def run_all(kit, runs, workers=None):
    """Run every deck, at most `workers` at once (default: every core this process may use).
    Returns {name: log text}."""
    runs = list(runs)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SimulationError("two runs share a name")
    for run in runs:
        prepare(kit, run)

    stop = threading.Event()
    lock = threading.Lock()
    started = []
    logs, failures = {}, []

    def one(run):
        if stop.is_set():
            return
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder), HOME=str(run.folder))
        with open(run.folder / "run.log", "w") as log_file, lock:
            if stop.is_set():
                return
            process = subprocess.Popen(["ngspice", "-b", run.deck], cwd=run.folder, env=environment,
                                       stdout=log_file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            started.append(process)
        code = process.wait()
        log = (run.folder / "run.log").read_text(errors="replace")
        if stop.is_set() and code != 0:
            return
        error = None
        if code != 0:
            error = failure(run, log, f"ngspice exited with {code}")
        elif LOG_ERROR.search(log):
            error = failure(run, log, f"ngspice reported '{LOG_ERROR.search(log)[0].strip()}'")
        if error is not None:
            with lock:
                failures.append(error)
                stop.set()
                for other in started:
                    if other.poll() is None:
                        other.kill()
            return
        logs[run.name] = log

    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        list(pool.map(one, runs))
    if failures:
        raise failures[0]
    missing = [name for name in names if name not in logs]
    if missing:
        raise SimulationError(f"no log from {', '.join(missing)}")
    return logs
