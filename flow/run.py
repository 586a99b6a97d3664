"""Decimator flow"""

import argparse
import collections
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
RESET_PORT = "rst_n"
FIGURES = ["violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
           "setup_slack_clock_slow_ns", "setup_slack_clock_fast_ns", "setup_slack_rst_n_slow_ns",
           "setup_slack_rst_n_fast_ns", "unannotated_nets", "unconstrained_endpoints", "slew_violations",
           "capacitance_violations", "fanout_violations", "area_um2"]
TimingPath = collections.namedtuple("TimingPath", "start group slack")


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


def timing_paths(report):
    """Start point, path group and slack in ns of each path in an OpenSTA path report."""
    if re.search(r"^No paths found\.", report, re.MULTILINE):
        raise FlowError("the timing report found no paths")
    paths = []
    start = group = None
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        if text.startswith("Startpoint:"):
            if start is not None:
                raise FlowError(f"line {number}: a path starts before the path from {start} has its slack line")
            fields = text.split()
            if len(fields) < 2:
                raise FlowError(f"line {number}: a start point without a name")
            start, group = fields[1], None
        elif text.startswith("Path Group:"):
            if start is None or group is not None:
                raise FlowError(f"line {number}: a path group outside a path's head: {text}")
            group = text.removeprefix("Path Group:").strip()
        elif "slack" in text:
            match = re.fullmatch(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", text)
            if not match:
                raise FlowError(f"unreadable slack line: {text}")
            if start is None or not group:
                raise FlowError(f"line {number}: a slack line outside a path with a start point and a group")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {text}")
            paths.append(TimingPath(start, group, slack))
            start = group = None
    if start is not None:
        raise FlowError(f"the timing report ends inside the path from {start}, before its slack line")
    if not paths:
        raise FlowError("no slack line in the timing report")
    return paths


def worst_slack(report):
    """Worst slack of an OpenSTA path report, in ns."""
    return min(path.slack for path in timing_paths(report))


def setup_slacks(report):
    """Worst setup slack of all paths, of the clock paths and of the paths from rst_n, in ns."""
    paths = timing_paths(report)
    clock = [path.slack for path in paths if path.start != RESET_PORT]
    reset = [path.slack for path in paths if path.start == RESET_PORT]
    if not clock:
        raise FlowError("the setup report holds no path that starts at a clocked point")
    if not reset:
        raise FlowError(f"the setup report holds no path from {RESET_PORT}")
    return min(clock + reset), min(clock), min(reset)


def unannotated_drivers(report):
    """Drivers that report_parasitic_annotation lists as unannotated, and those it lists as partly annotated."""
    lists = ([], [])
    heads = [r"Found (\d+) unannotated drivers?\.", r"Found (\d+) partially unannotated drivers?\."]
    counts = []
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        head = re.fullmatch(heads[len(counts)], line.strip()) if len(counts) < 2 else None
        if head:
            counts.append(int(head.group(1)))
        elif counts and line.startswith(" ") and len(line.split()) == 1:
            lists[len(counts) - 1].append(line.strip())
        else:
            raise FlowError(f"line {number} of the annotation report is unreadable: {line.strip()}")
    if len(counts) != 2:
        raise FlowError("the annotation report lacks its unannotated or its partially unannotated count")
    for count, pins, what in zip(counts, lists, ("unannotated", "partially unannotated")):
        if count != len(pins):
            raise FlowError(f"the annotation report counts {count} {what} drivers and lists {len(pins)}")
    return lists


def unconnected_outputs(report):
    """Output pins that drive no net, as the timing script lists them."""
    lines = report.splitlines()
    head = re.fullmatch(r"unconnected outputs (\d+)", lines[0].strip()) if lines else None
    if not head:
        raise FlowError("the unconnected outputs report lacks its count")
    pins = [line.strip() for line in lines[1:]]
    for pin in pins:
        if len(pin.split()) != 1:
            raise FlowError(f"unreadable line in the unconnected outputs report: {pin}")
    if len(pins) != int(head.group(1)):
        raise FlowError(f"the unconnected outputs report counts {head.group(1)} pins and lists {len(pins)}")
    return pins


def unannotated_nets(annotation, unconnected):
    """Nets whose driver has no parasitics or only part of them, and the unannotated outputs that drive no net."""
    unannotated, partial = unannotated_drivers(annotation)
    loose = set(unconnected_outputs(unconnected))
    left_out = [pin for pin in unannotated if pin in loose]
    return len(unannotated) - len(left_out) + len(partial), left_out


def check_counts(report):
    """Unconstrained endpoints and max slew, capacitance and fanout violators in checks.rpt."""
    lines = [line.rstrip() for line in report.splitlines()]
    for marker in ("unconstrained endpoints begin", "unconstrained endpoints end"):
        if lines.count(marker) != 1:
            raise FlowError(f"checks.rpt holds the line '{marker}' {lines.count(marker)} times, not once")
    begin, end = lines.index("unconstrained endpoints begin"), lines.index("unconstrained endpoints end")
    if end < begin:
        raise FlowError("checks.rpt ends its unconstrained endpoints before it begins them")

    # Count the unconstrained endpoints that check_setup lists
    listed = [line for line in lines[begin + 1 : end] if line.strip()]
    counts = {"unconstrained_endpoints": 0}
    if listed:
        head = re.fullmatch(r"Warning: There (?:is (1) unconstrained endpoint|are (\d+) unconstrained endpoints)\.",
                            listed[0])
        if not head:
            raise FlowError(f"unreadable unconstrained endpoint line: {listed[0]}")
        counts["unconstrained_endpoints"] = int(head.group(1) or head.group(2))
        pins = listed[1:]
        if any(not pin.startswith(" ") or len(pin.split()) != 1 for pin in pins):
            raise FlowError("checks.rpt lists unconstrained endpoints in an unreadable form")
        if len(pins) != counts["unconstrained_endpoints"]:
            raise FlowError(f"check_setup counts {counts['unconstrained_endpoints']} unconstrained endpoints and "
                            f"lists {len(pins)}")

    # Read each count and the verdict of each check's worst pin
    verdicts = {}
    section = None
    for line in lines[:begin] + lines[end + 1 :]:
        text = line.strip()
        count = re.fullmatch(r"max (slew|capacitance|fanout) violations (\d+)", text)
        row = re.fullmatch(r"\S+(?:\s+-?\d+(?:\.\d+)?){2,3}\s+\((MET|VIOLATED)\)", text)
        if count:
            name = f"{count.group(1)}_violations"
            if name in counts:
                raise FlowError(f"checks.rpt counts {name} twice")
            counts[name] = int(count.group(2))
        elif text in ("max slew", "max capacitance", "max fanout"):
            section = text.split()[1]
            if section in verdicts:
                raise FlowError(f"checks.rpt holds the {text} check twice")
            verdicts[section] = None
        elif row and section and verdicts[section] is None:
            verdicts[section] = row.group(1)
        elif text and not re.fullmatch(r"Pin\s+Limit\s+\w+\s+Slack|-+", text):
            raise FlowError(f"unreadable line in checks.rpt: {text}")
    for kind in ("slew", "capacitance", "fanout"):
        if f"{kind}_violations" not in counts:
            raise FlowError(f"checks.rpt has no count of max {kind} violations")
        if verdicts.get(kind) is None:
            raise FlowError(f"checks.rpt has no worst pin for max {kind}")
        if (verdicts[kind] == "VIOLATED") != (counts[f"{kind}_violations"] > 0):
            raise FlowError(f"the worst max {kind} pin is {verdicts[kind]} but {counts[f'{kind}_violations']} "
                            "pins are counted as violators")
    return counts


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
        setup, clock, reset = setup_slacks(read(reports / "setup.rpt"))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"setup_slack_clock_{corner}_ns"] = clock
        figures[f"setup_slack_{RESET_PORT}_{corner}_ns"] = reset
        figures[f"hold_slack_{corner}_ns"] = worst_slack(read(reports / "hold.rpt"))

        # Count unannotated nets, unconstrained endpoints and electrical violators
        nets, left_out = unannotated_nets(read(reports / "annotation.rpt"), read(reports / "unconnected.rpt"))
        if left_out:
            print(f"  {corner}: {len(left_out)} unannotated drivers drive no net, so they are left out: "
                  f"{' '.join(left_out)}")
        counts = dict(check_counts(read(reports / "checks.rpt")), unannotated_nets=nets)
        print(f"  {corner}: " + ", ".join(f"{name} {value}" for name, value in counts.items()))
        for name, value in counts.items():
            figures[name] = max(value, figures.get(name, 0))

        # Show the other setup checks, if any
        setup_checks = reports / "setup_checks.rpt"
        if not setup_checks.is_file():
            raise FlowError(f"missing: {setup_checks}")
        for line in setup_checks.read_text(errors="replace").splitlines():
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
