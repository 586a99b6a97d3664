"""Whole-channel run at one corner"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dhow_column.toml"
RUNS = ROOT / "build" / "signoff" / "dhow_column.sim.channel"
LOG = ROOT / "build" / "bench.log"
CORNERS = ("typical", "slow", "fast")
PROGRESS = re.compile(r"^channel: cycles (\d+) of (\d+)", re.M)
FIGURES = re.compile(r"\b(density|error_pct|signed_error_pct|iavdd_ua)=([-0-9.eE+]+)")
POLL_SECONDS = 5


def progress_lines():
    """Progress lines the channel deck has written so far, from the newest ngspice log."""
    logs = sorted(RUNS.glob("spec/channel/*/channel*.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        return []
    return PROGRESS.findall(logs[-1].read_text(errors="replace"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=CORNERS)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--temp", type=float, default=27)
    arguments = parser.parse_args()

    print(f"running the whole channel at {arguments.corner}, {arguments.vdd:g} V, {arguments.temp:g} C", flush=True)
    LOG.parent.mkdir(exist_ok=True)
    command = ["signoff", "sim", CONFIG, "channel", "--corner", arguments.corner,
               "--at", f"vdd={arguments.vdd:g}", "--at", f"temp={arguments.temp:g}"]

    # Run signoff and follow the deck's progress
    started = time.monotonic()
    with open(LOG, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        reported = 0
        while process.poll() is None:
            time.sleep(POLL_SECONDS)
            lines = progress_lines()
            for done, total in lines[reported:]:
                print(f"  {done} of {total} cycles after {time.monotonic() - started:.0f} s", flush=True)
            reported = max(reported, len(lines))

    # Print the figures
    text = LOG.read_text(errors="replace")
    figures = FIGURES.findall(text)
    if process.returncode != 0 or not figures:
        print(text, end="")
        reason = f"signoff sim exited with code {process.returncode}" if process.returncode else "no density in the channel run"
        print(f"error: {reason}; see {LOG}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
