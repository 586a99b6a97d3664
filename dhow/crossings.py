"""Block benches at the crossings"""

import argparse
import datetime
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/dhow_crossings.toml"
RUNS = Path("build/crossings")
PAGE = Path("doc/crossings.rst")
CROSSINGS = ("fast_hot_low", "slow_cold_high", "ss_bcs", "ff_wcs")
SUPPLY_ENDS = ("typical_3v0", "typical_3v6", "slow_3v0", "slow_3v6", "fast_3v0", "fast_3v6")
HEARTBEAT_SECONDS = 60
FIGURE = re.compile(r"(\w+)=(\S*?)(?: and (\d+) more)?")


@dataclass(frozen=True)
class Limit:
    figure: str
    unit: str = ""
    least: float | None = None
    most: float | None = None
    strict: bool = False

    def holds(self, value):
        if self.strict:
            return (self.least is None or value > self.least) and (self.most is None or value < self.most)
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.least is not None and self.most is not None:
            return f"over {self.least:g} and under {self.most:g}{unit}" if self.strict else f"{self.least:g} to {self.most:g}{unit}"
        if self.least is not None:
            return f"{'over' if self.strict else 'at least'} {self.least:g}{unit}"
        return f"{'under' if self.strict else 'at most'} {self.most:g}{unit}"


# Rows of each block's shortest bench
# A delay must also be positive, because a negative one means the bench paired the wrong edges.
LIMITS = {
    "ota": (Limit("gain_db", "dB", least=55), Limit("phase_margin_deg", "deg", least=60), Limit("failed_measures", most=0)),
    "bias": (Limit("startup_us", "us", most=10),),
    "comparator": (Limit("resolve_ns", "ns", most=50, strict=True), Limit("errors", most=0)),
    "level_shifter": (Limit("delay_rise_ns", "ns", least=0, most=20, strict=True),
                      Limit("delay_fall_ns", "ns", least=0, most=20, strict=True),
                      Limit("duty_error_pct", "%", most=5, strict=True)),
    "dac": (Limit("nonoverlap_ns", "ns", least=5), Limit("errors", most=0)),
    "dark": (Limit("error_pct", "%FS", most=1),),
    "trim": (Limit("error_10na_pct", "%FS", most=2), Limit("error_90na_pct", "%FS", most=2)),
}
BENCHES = tuple(LIMITS)

# The trim runs at the supply ends alone, every other bench at the crossings alone
WHERE = {bench: SUPPLY_ENDS if bench == "trim" else CROSSINGS for bench in BENCHES}


@dataclass
class Run:
    bench: str
    crossing: str
    returncode: int | None = None
    figures: dict = field(default_factory=dict)
    message: str = ""
    left_out: int = 0
    seconds: float = 0.0


@dataclass
class Verdict:
    status: str
    shown: list
    notes: list


def parse(text, bench, crossing):
    """(figures, message, left out) from the line that signoff sim prints for one bench at one corner.

    A figure printed more than once comes as its least and greatest value (1.2..3.4), and
    signoff lists at most 30 names on the line, ending it with "and N more".
    """
    prefix = f"{bench} {crossing}: "
    lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        return {}, "signoff sim printed no line for this bench and crossing", 0
    figures, messages, left_out = {}, [], 0
    for body in lines:
        matches = [FIGURE.fullmatch(part) for part in body.split(", ")]
        if not all(matches):
            messages.append(body)
            continue
        for match in matches:
            figures.setdefault(match[1], []).extend(match[2].split(".."))
            left_out += int(match[3] or 0)
    return figures, "; ".join(messages), left_out


def number(raw):
    try:
        value = float(raw)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def judge(run):
    """Verdict of one run: met, missed (every figure read, a limit not held) or failed."""
    shown, notes, failed, missed = [], [], False, False

    # Fail a run that signoff could not finish
    if run.returncode != 0:
        failed = True
        notes.append(f"signoff sim exited with code {run.returncode}")
    if run.message:
        failed = True
        notes.append(run.message)

    # Judge every printed value of each figure
    for limit in LIMITS[run.bench]:
        raws = run.figures.get(limit.figure)
        if not raws:
            failed = True
            notes.append(f"no {limit.figure}" + (f" among the 30 that signoff sim listed ({run.left_out} left out)" if run.left_out else ""))
            continue
        for raw in raws:
            value = number(raw)
            if value is None:
                failed = True
                notes.append(f"{limit.figure} is not a number ({raw or 'empty'})")
                shown.append(f"{limit.figure} = {raw or 'empty'}")
                continue
            shown.append(f"{limit.figure} = {value:.4g} ({limit.text()})")
            if not limit.holds(value):
                missed = True
                notes.append(f"{limit.figure} {value:.4g} is not {limit.text()}")

    status = "failed" if failed else "missed" if missed else "met"
    return Verdict(status, shown, notes)


def simulate(bench, crossing, say):
    run = Run(bench, crossing)
    folder = RUNS / f"{bench}.{crossing}"
    log = RUNS / f"{bench}.{crossing}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--out", str(folder)]
    say(f"starting {bench} at {crossing}")
    started = time.monotonic()

    # Run signoff and keep its output beside the run folder
    try:
        with open(ROOT / log, "w") as output:
            process = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        run.returncode = process.returncode
        text = (ROOT / log).read_text(errors="replace")
        run.figures, run.message, run.left_out = parse(text, bench, crossing)
    except OSError as error:
        run.returncode = -1
        run.message = f"signoff sim could not run: {error}"
    run.seconds = time.monotonic() - started

    verdict = judge(run)
    say(f"finished {bench} at {crossing} after {run.seconds:.0f} s: {verdict.status}"
        + (f" ({'; '.join(verdict.notes)})" if verdict.notes else "") + f"; log {log}")
    return run


def cell(text):
    return text.replace("|", "/").replace("*", r"\*") or "no figure"


def described():
    """One line for each crossing of the configuration."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    lines = []
    for corner in config["corner"]:
        passives = (f"res {corner['res']}, cap {corner['cap']} and hbt {corner['hbt']}" if "res" in corner
                    else "typical passives")
        lines.append(f"- {corner['name']}: {corner['process']} transistors, {passives}, {corner['temp']:g} C, "
                     f"avdd {corner['vdd']:.1f} V, vddl {corner['params']['vddl']:g} V")
    return lines


def page(runs, day):
    """The text of doc/crossings.rst."""
    verdicts = [judge(run) for run in runs]
    counts = {status: sum(verdict.status == status for verdict in verdicts) for status in ("met", "missed", "failed")}
    lines = [
        ".. Written by dhow/crossings.py (make crossings). Run it again rather than editing this page.",
        "",
        "Blocks at the crossings",
        "=======================",
        "",
        "The channel's corners tie slow transistors to slow passives, cold and low supply, and fast ones to fast",
        "passives, heat and high supply. The specification's ranges also allow the crossings of those, and each block's",
        "shortest bench is run once at each of them, outside CI, before the corners count as closed. You run them with",
        "``make crossings``, which runs ``python3 -m dhow.crossings`` on the configuration",
        "crossings/dhow_crossings.toml and writes this page.",
        "",
        "The crossings are these:",
        "",
        *described(),
        "",
        "The gain trim is chosen at 27 C and 3.3 V for each process corner and then held, so the trim command also",
        "runs at both ends of the supply at 27 C (typical_3v0 to fast_3v6 above), where it chooses the code at 3.3 V",
        "as in CI and checks the error at 10 and 90 nA at 3.0 or 3.6 V over 200 counted cycles.",
        "",
        "The multiplexer has no bench of its own and is judged through the dark bench, a whole-channel run at 2 nA with",
        "the three other channels off and lit at 100 nA. The limits are the specification's rows (OTA gain and phase",
        "margin, bias start-up, dark error) and the block figures of the architecture (comparator, level shifter, DAC",
        "and the bias start-up within 10 us), with every error count the benches print held at zero.",
        "",
        "Results",
        "-------",
        "",
        "Every figure below comes from the extracted integrator core and the schematic of every other block",
        f"(transistors with estimated wire loads), in the run of ``make crossings`` on {day}. Of {len(runs)} runs,",
        f"{counts['met']} met every limit, {counts['missed']} missed",
        f"a limit and {counts['failed']} failed, where a failed run is one that stopped or printed a figure that",
        "could not be read.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 14 44 30",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Figures",
        "     - Result",
    ]
    for run, verdict in zip(runs, verdicts):
        result = verdict.status if not verdict.notes else f"{verdict.status}: {'; '.join(verdict.notes)}"
        lines += [
            f"   * - {run.bench}",
            f"     - {run.crossing}",
            f"     - {cell('; '.join(verdict.shown))}",
            f"     - {cell(result)}",
        ]
    lines += [
        "",
        "Each run's log and folder are under build/crossings in the copy of the project that ran them.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES), help="comma-separated benches (default: all)")
    parser.add_argument("--crossings", default=",".join(CROSSINGS + SUPPLY_ENDS),
                        help="comma-separated crossings and supply ends (default: all); each bench runs only at its own")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="runs side by side (default: 2)")
    arguments = parser.parse_args(argv)
    benches = arguments.benches.split(",")
    crossings = arguments.crossings.split(",")
    unknown = [name for name in benches if name not in LIMITS] + [name for name in crossings if name not in CROSSINGS + SUPPLY_ENDS]
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")

    # Order the runs with the whole-channel ones last
    jobs = sorted(((bench, crossing) for bench in benches for crossing in crossings if crossing in WHERE[bench]),
                  key=lambda job: job[0] in ("dark", "trim"))
    if not jobs:
        parser.error("no bench runs at any of those crossings")
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    day = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    started = time.monotonic()
    lock = threading.Lock()

    def say(message):
        with lock:
            print(f"[{time.monotonic() - started:6.0f} s] {message}", flush=True)

    say(f"running {len(jobs)} bench runs, {arguments.jobs} at a time")

    # Run the benches and report the long ones while they run
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(simulate, bench, crossing, say) for bench, crossing in jobs]
        heartbeat = time.monotonic() + HEARTBEAT_SECONDS
        while not all(future.done() for future in futures):
            time.sleep(1)
            if time.monotonic() >= heartbeat:
                heartbeat += HEARTBEAT_SECONDS
                done = sum(future.done() for future in futures)
                say(f"{done} of {len(jobs)} runs finished")
        runs = [future.result() for future in futures]

    # Write the page in bench order
    runs.sort(key=lambda run: (BENCHES.index(run.bench), (CROSSINGS + SUPPLY_ENDS).index(run.crossing)))
    (ROOT / PAGE).write_text(page(runs, day))
    verdicts = [judge(run) for run in runs]
    bad = [f"{run.bench} at {run.crossing}: {verdict.status}" for run, verdict in zip(runs, verdicts) if verdict.status != "met"]
    say(f"wrote {PAGE}; {len(runs) - len(bad)} of {len(runs)} runs met every limit")
    for line in bad:
        print(f"  {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
