"""Decimator bench and reset test"""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.decimator import RATIO, SYNC_EDGES, Codes, reference
from model.loop import PERIOD, Loop

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dhow_decimator.sv"
BENCH = ROOT / "tests" / "decim" / "dhow_decimator_tb.sv"
RESET_BENCH = ROOT / "tests" / "decim" / "dhow_decimator_reset_tb.sv"
DEFAULT_FOLDER = ROOT / "build" / "decim"

# Bench loop and channel currents
# The swing limits let an input above 100 nA rail the integrator.
LOOP = Loop(packet=1.0, leak=0.998, offset=0.0, noise=0.02, low=-4.5, high=4.8)
CHANNELS = (12e-9, 71e-9, 40e-9, 93e-9)
LEAD_CYCLES = 4
FIRST_CYCLE = LEAD_CYCLES + SYNC_EDGES
RESET_EDGES = 400

STROBE = re.compile(r"strobe (-?\d+) ([01xz]{13}) ([01xz]) ([01xz]{2})")
END = re.compile(r"end (\d+)")
RESET_FIGURES = re.compile(r"edges (\d+)\nunknown_outputs (\d+)\n?")


class DecimError(RuntimeError):
    """A bench that can't be run or read."""


@dataclasses.dataclass
class Case:
    """Per-cycle inputs of the decimator."""

    name: str
    bits: np.ndarray
    sel: np.ndarray
    rst: np.ndarray
    rst_n: np.ndarray

    def __len__(self):
        return len(self.bits)


@dataclasses.dataclass
class Strobe:
    """The outputs the bench recorded at one strobe, as bit strings that may hold x or z."""

    cycle: int
    code: str
    valid: str
    chan: str


def report(message):
    print(f"decim: {message}", file=sys.stderr, flush=True)


def at(frame, position):
    """Cycle of a bit position in a frame of the decimator started by the lead-in reset."""
    return FIRST_CYCLE + RATIO * frame + position


def make(name, frames, current, switches=(), pulses=(), resets=(), seed=1):
    """A case of frames after the lead-in reset, with the loop's bits for current(cycles, sel) in amperes.

    switches holds (cycle, channel), pulses and resets hold (cycle, length) of rst and of rst_n low.
    """
    count = at(frames, 0)
    sel = np.zeros(count, np.int64)
    for cycle, channel in switches:
        sel[cycle:] = channel
    rst = np.zeros(count, bool)
    for cycle, length in pulses:
        rst[cycle : cycle + length] = True
    rst_n = np.ones(count, bool)
    rst_n[:LEAD_CYCLES] = False
    for cycle, length in resets:
        rst_n[cycle : cycle + length] = False
    bits = LOOP.run(current(np.arange(count), sel), reset=rst, seed=seed)
    return Case(name, bits.astype(np.int64), sel, rst, rst_n)


def channel_current(cycles, sel):
    return np.asarray(CHANNELS)[sel]


def cases():
    """The bench's cases, in the order they run."""
    result = []

    # Hold a DC current
    for nanoamps in (0, 2.5, 33.3, 50, 77.7, 99, 100):
        def dc(cycles, sel, amps=nanoamps * 1e-9):
            return np.full(len(cycles), amps)

        result.append(make(f"dc_{nanoamps:g}nA", 20, dc))

    # Run a 1 kHz sine of 45 nA about 50 nA
    result.append(make("sine_1kHz", 80, lambda cycles, sel: 50e-9 + 45e-9 * np.sin(2 * np.pi * 1e3 * PERIOD * cycles)))

    # Change sel at one bit position of three frames
    for position in (0, 1, 31, 62, 63):
        switches = [(at(6, position), 1), (at(14, position), 3), (at(22, position), 2)]
        result.append(make(f"sel_change_at_{position}", 30, channel_current, switches=switches, seed=position + 2))

    # Change channels with rst pulsed as the channel runs it
    for position in (0, 1, 62, 63):
        switches = [(at(6, position), 1), (at(14, position), 3), (at(22, position), 2)]
        pulses = [(cycle, 1) for cycle, _ in switches]
        result.append(make(f"channel_change_at_{position}", 30, channel_current, switches=switches, pulses=pulses,
                           seed=position + 3))

    # Pulse rst alone
    for position in (0, 1, 62, 63):
        pulses = [(at(6, position), 1), (at(14, position), 1), (at(22, position), 1)]
        result.append(make(f"rst_pulse_at_{position}", 30, channel_current, switches=[(0, 1)], pulses=pulses,
                           seed=position + 4))

    # Hold rst across a frame's end, as after power-up
    result.append(make("rst_held", 20, channel_current, switches=[(0, 3)], pulses=[(at(8, 50), 21)], seed=5))

    # Pulse rst_n, once in the cycle that presents a code
    resets = [(at(5, 0), 1), (at(12, 30), 3), (at(20, 63), 1)]
    result.append(make("rst_n_pulses", 30, channel_current, switches=[(0, 2)], resets=resets, seed=6))

    # Rail the integrator with 130 nA, then return to 50 nA
    def over_range(cycles, sel):
        return np.where((cycles >= at(8, 20)) & (cycles < at(16, 40)), 130e-9, 50e-9)

    result.append(make("over_range", 30, over_range, seed=7))

    # Mix channel changes, rst and rst_n pulses at random cycles
    generator = np.random.default_rng(8)
    count = at(60, 0)
    switches = [(int(cycle), int(generator.integers(4))) for cycle in generator.integers(FIRST_CYCLE, count, 10)]
    pulses = [(int(cycle), 1) for cycle in generator.integers(FIRST_CYCLE, count, 6)]
    resets = [(int(cycle), int(generator.integers(1, 4))) for cycle in generator.integers(FIRST_CYCLE, count, 2)]
    currents = generator.uniform(0, 130e-9, 4)
    result.append(make("random_events", 60, lambda cycles, sel: currents[sel], switches=switches, pulses=pulses,
                       resets=resets, seed=9))
    return result


def write_vectors(path, case):
    lines = [f"cycles {len(case)}"]
    lines += [f"{b} {s} {r} {n}" for b, s, r, n in zip(case.bits, case.sel, case.rst.astype(int), case.rst_n.astype(int))]
    path.write_text("\n".join(lines) + "\n")


def read_results(path, cycles):
    """Strobes the bench recorded, after checking that it ran all cycles."""
    if not path.is_file():
        raise DecimError(f"the bench wrote no results file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DecimError(f"{path} is empty")
    end = END.fullmatch(lines[-1])
    if not end:
        raise DecimError(f"{path} ends without its end line, so the bench stopped early")
    if int(end.group(1)) != cycles:
        raise DecimError(f"{path} ends after {end.group(1)} cycles, not {cycles}")
    strobes = []
    for number, line in enumerate(lines[:-1], 1):
        match = STROBE.fullmatch(line)
        if not match:
            raise DecimError(f"{path} line {number} is not a strobe: {line!r}")
        strobe = Strobe(int(match.group(1)), *match.groups()[1:])
        if strobes and strobe.cycle <= strobes[-1].cycle:
            raise DecimError(f"{path} line {number} repeats or goes back to cycle {strobe.cycle}")
        strobes.append(strobe)
    return strobes


def compare(expected, strobes):
    """One line for each strobe where the RTL and the model differ, in cycle order."""
    model = {int(cycle): Strobe(int(cycle), f"{code:013b}", f"{int(valid):b}", f"{chan:02b}")
             for cycle, code, valid, chan in zip(expected.cycle, expected.code, expected.valid, expected.chan)}
    rtl = {strobe.cycle: strobe for strobe in strobes}

    def text(strobe):
        code = str(int(strobe.code, 2)) if set(strobe.code) <= {"0", "1"} else strobe.code
        return f"code {code} valid {strobe.valid} chan {strobe.chan}"

    failures = []
    for cycle in sorted(set(model) | set(rtl)):
        if cycle not in rtl:
            failures.append(f"cycle {cycle}: no strobe from the RTL, model {text(model[cycle])}")
        elif cycle not in model:
            failures.append(f"cycle {cycle}: RTL {text(rtl[cycle])}, no strobe from the model")
        elif rtl[cycle] != model[cycle]:
            failures.append(f"cycle {cycle}: RTL {text(rtl[cycle])}, model {text(model[cycle])}")
    return failures


def read_reset(path):
    """Edges checked and output bits found unknown by the reset test."""
    if not path.is_file():
        raise DecimError(f"the reset test wrote no results file {path}")
    match = RESET_FIGURES.fullmatch(path.read_text(errors="replace"))
    if not match:
        raise DecimError(f"{path} does not hold the edges and unknown_outputs lines")
    edges, unknown = int(match.group(1)), int(match.group(2))
    if edges < RESET_EDGES:
        raise DecimError(f"the reset test checked {edges} clk_l edges, fewer than {RESET_EDGES}")
    return edges, unknown


def run(command, log):
    """Run a tool, keep its output in log and fail on a non-zero exit."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        text = log.read_text(errors="replace").strip()
        raise DecimError(f"{Path(command[0]).name} exited with code {result.returncode}; {log}:\n{text}")


def folder():
    """The run folder, $SIGNOFF_DIR when set."""
    place = os.environ.get("SIGNOFF_DIR")
    if place:
        path = Path(place).resolve()
        if not path.is_dir():
            raise DecimError(f"SIGNOFF_DIR names {path}, which is no folder")
        return path
    DEFAULT_FOLDER.mkdir(parents=True, exist_ok=True)
    return DEFAULT_FOLDER


def compile_bench(place, bench, rtl=RTL):
    """Compile a bench with the RTL into the run folder."""
    for source in (bench, rtl):
        if not source.is_file():
            raise DecimError(f"{source} is missing")
    top = bench.stem
    compiled = place / f"{top}.vvp"
    compiled.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(compiled), "-s", top, str(bench), str(rtl)], place / f"{top}.iverilog.log")
    return compiled


def run_case(place, compiled, case):
    """The model's codes for a case and one line for each strobe where the RTL differs."""
    vectors = place / f"{case.name}.vectors"
    results = place / f"{case.name}.results"
    results.unlink(missing_ok=True)
    write_vectors(vectors, case)
    run(["vvp", "-n", str(compiled), f"+vectors={vectors}", f"+results={results}"], place / f"{case.name}.log")
    expected = reference(case.bits, case.sel, case.rst, case.rst_n)
    return expected, compare(expected, read_results(results, len(case)))


def reset_test(place, compiled):
    """Edges checked and output bits found unknown after rst_n falls."""
    results = place / "reset.results"
    results.unlink(missing_ok=True)
    run(["vvp", "-n", str(compiled), f"+results={results}"], place / "reset.log")
    return read_reset(results)


def check_tools():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise DecimError(f"{tool} is not on PATH")


def bench(place, rtl=RTL):
    """Lines for each case and the reset test, the failures of all cases and the unknown output bits."""
    check_tools()

    # Compile both benches
    report(f"compiling the benches into {place}")
    compiled = compile_bench(place, BENCH, rtl)
    reset_compiled = compile_bench(place, RESET_BENCH, rtl)

    # Run each case and compare it with the model
    lines = []
    failures = 0
    for case in cases():
        report(f"case {case.name}: {len(case)} cycles")
        expected, misses = run_case(place, compiled, case)
        failures += len(misses)
        lines.append(f"case {case.name}: {len(expected)} codes, {np.count_nonzero(expected.valid)} valid, "
                     f"{len(misses)} failed")
        lines += [f"  {case.name} {miss}" for miss in misses]

    # Run the reset test
    report("reset test")
    edges, unknown = reset_test(place, reset_compiled)
    lines.append(f"reset test: {edges} clk_l edges checked, {unknown} output bits unknown")
    return lines, failures, unknown


def main():
    try:
        lines, failures, unknown = bench(folder())
    except (DecimError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
