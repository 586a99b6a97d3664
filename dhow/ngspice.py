"""ngspice runs side by side"""

import dataclasses
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path
from typing import Callable

STEP_CAP_NS = 20
PROGRESS = re.compile(r"^\w+: cycles \d+ of \d+$", re.M)
POLL_SECONDS = 2
STALL = re.compile(r"timestep too small", re.I)

# Spot failed runs in logs
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|could not find|"
                     r"unable to open|undefined parameter|too (few|many) parameters|no such command|nodeset on non-existent node",
                     re.I | re.M)



class SimulationError(RuntimeError):
    """A run that failed or stalled at every step cap."""


def report(message):
    program = Path(sys.argv[0]) if sys.argv and sys.argv[0] else Path("ngspice")
    name = program.parent.name if program.stem == "__main__" else program.stem
    print(f"{name}: {message}", file=sys.stderr, flush=True)


@dataclasses.dataclass
class Run:
    """One ngspice run: its name in the run folder, its deck at a step cap in ns, and the counted cycles it holds.

    cpu is the CPU seconds of the run; step_cap_ns is the largest step that its deck allows.
    """

    name: str
    deck: Callable[[float], str]
    count: int
    cpu: float = 0.0
    step_cap_ns: float = STEP_CAP_NS


def start(folder, run, step_cap_ns):
    """Write the run's deck at step_cap_ns and start ngspice on it."""
    run.step_cap_ns = step_cap_ns
    (folder / f"{run.name}.data").unlink(missing_ok=True)
    (folder / f"{run.name}.sp").write_text(run.deck(step_cap_ns))
    with open(folder / f"{run.name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{run.name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    report(f"started {run.name} with the step capped at {step_cap_ns:g} ns (pid {process.pid})")
    return process


def relay_progress(folder, runs, relayed):
    """Report the progress lines that each running deck has written to its log since the last call."""
    for run in runs:
        log = folder / f"{run.name}.log"
        if not log.exists():
            continue
        lines = PROGRESS.findall(log.read_text(errors="replace"))
        for line in lines[relayed.get(run.name, 0):]:
            report(f"{run.name}: {line.split(': ', 1)[1]}")
        relayed[run.name] = len(lines)


def simulate(folder, runs, jobs=None):
    """Run the decks side by side, at most jobs at once, one ngspice thread each; add up each run's CPU seconds.

    A run that stalls the timestep fails like any other, because a stall is a fault of the circuit or the deck.
    """
    waiting = list(runs)
    jobs = len(waiting) if jobs is None else jobs
    if jobs < 1:
        raise ValueError(f"{jobs} jobs can run no deck")
    started = {}
    try:
        relayed = {}
        while started or waiting:
            while waiting and len(started) < jobs:
                run = waiting.pop(0)
                process = start(folder, run, STEP_CAP_NS)
                started[process.pid] = (process, run)
            pid, status, usage = os.wait4(-1, os.WNOHANG)
            if pid == 0:
                relay_progress(folder, [run for _, run in started.values()], relayed)
                time.sleep(POLL_SECONDS)
                continue
            if pid not in started:
                continue
            process, run = started.pop(pid)
            relayed.pop(run.name, None)
            process.returncode = os.waitstatus_to_exitcode(status)
            run.cpu += usage.ru_utime + usage.ru_stime
            report(f"{run.name} ended with exit code {process.returncode} after {run.cpu:.0f} s of CPU")
            log = (folder / f"{run.name}.log").read_text(errors="replace")
            stall = STALL.search(log)
            if stall:
                line = log[log.rfind("\n", 0, stall.start()) + 1:].split("\n")[0].strip()
                raise SimulationError(f"{run.name} stalled the timestep: {line}; see {folder / run.name}.log")
            if process.returncode != 0:
                raise SimulationError(f"ngspice ended {run.name} with exit code {process.returncode}; see {folder / run.name}.log")
            failure = FAILURE.search(log)
            if failure:
                line = failure.string[failure.string.rfind("\n", 0, failure.start()) + 1:].split("\n")[0].strip()
                raise SimulationError(f"{run.name} failed: {line}; see {folder / run.name}.log")
    finally:
        for process, run in started.values():
            report(f"stopping {run.name} (pid {process.pid})")
            process.send_signal(signal.SIGTERM)
            process.wait()


