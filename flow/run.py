"""Decimator flow"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "dhow_decimator"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2
FIGURES = ["violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "area_um2"]


class FlowError(Exception):
    pass


def last_count(log, tag, pattern, what):
    """The number in the last line that starts with tag, each such line matching pattern."""
    counts = []
    for line in log.splitlines():
        if line.startswith(tag):
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise FlowError(f"unreadable {what} line: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"no {what} line ({tag}) in the log")
    return counts[-1]


def route_violations(log):
    """Routing DRC violations that the detailed router left."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.MULTILINE):
        raise FlowError("the detailed routing log does not say that routing completed")
    return last_count(log, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count")


def antenna_violations(log):
    """Nets that break the antenna rule at the last antenna check."""
    return last_count(log, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")


def worst_slack(report):
    """Worst slack of an OpenSTA path report, in ns."""
    if re.search(r"^No paths found\.", report, re.MULTILINE):
        raise FlowError("the timing report found no paths")
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        slack = float(match.group(1))
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise FlowError("no slack line in the timing report")
    return min(slacks)


def design_area(log):
    """Cell area that report_design_area prints, in um2, fill cells aside."""
    match = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.$", log, re.MULTILINE)
    if not match:
        raise FlowError("no 'Design area' line in the timing log")
    return float(match.group(1))


def read(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return path.read_text(errors="replace")


def run(command, log, env, what):
    """Run one tool into a log, and fail with its tail when it fails."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print("\n".join(log.read_text(errors="replace").splitlines()[-30:]))
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / f"{DESIGN}.sv")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    started = time.monotonic()

    # Check the tools and the RTL
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    rtl = args.rtl.resolve()
    read(rtl)

    # Start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES=str(THREADS))
    make = ["make", f"--file={home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}", f"VERILOG_FILES={rtl}"]

    # Run the stock flow stage by stage
    print(f"running the stock flow on {rtl} with {THREADS} threads in {WORK}")
    for stage in STAGES:
        print(f"running {stage}")
        run(make + [stage], WORK / f"{stage}.log", env, f"the flow's {stage} stage")

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.gds", "6_final.spef"):
        read(results / name)

    # Count what routing left
    route_log = read(logs / "5_2_route.log")
    route = route_violations(route_log)
    antenna = antenna_violations(route_log)
    print(f"routing left {route} DRC violations and {antenna} nets with antenna violations")
    figures = {"violations": route + antenna}

    # Time the routed design at each corner with only its own Liberty
    for corner, liberty in CORNERS.items():
        print(f"timing the routed design at the {corner} corner")
        reports = WORK / "timing" / corner
        reports.mkdir(parents=True)
        timing_env = dict(env, DECIM_LIBERTY=f"{home}/platforms/{PLATFORM}/lib/{liberty}",
                          DECIM_ODB=str(results / "6_final.odb"), DECIM_SPEF=str(results / "6_final.spef"),
                          DECIM_SDC_FILE=str(FLOW / "constraint.sdc"), DECIM_REPORTS=str(reports))
        command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / "timing.tcl")]
        run(command, reports / "timing.log", timing_env, f"timing at the {corner} corner")
        figures[f"setup_slack_{corner}_ns"] = worst_slack(read(reports / "setup.rpt"))
        figures[f"hold_slack_{corner}_ns"] = worst_slack(read(reports / "hold.rpt"))

        # Show unconstrained endpoints and electrical violators
        checks = reports / "checks.rpt"
        if not checks.is_file():
            raise FlowError(f"missing: {checks}")
        for line in checks.read_text(errors="replace").splitlines():
            if line.strip():
                print(f"  {corner}: {line.rstrip()}")
    figures["area_um2"] = design_area(read(WORK / "timing" / "slow" / "timing.log"))

    # Report the run's cost, then the figures
    used = os.times()
    cpu = used.children_user + used.children_system
    print(f"the flow took {time.monotonic() - started:.0f} s of wall time and {cpu:.0f} s of CPU")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
