"""Whole-channel bench runner"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dhow.ngspice import Run, SimulationError, report, simulate
from dhow.trim import CHANNEL, ROOT, TrimError, environment, existing, leaf_files, seeded_header

BENCHES = ROOT / "benches"
CHANNEL_INCLUDE = re.compile(r"(?im)^\.include\s+\.\./spice/dhow_channel\.spice\s*$")
LOCAL_INCLUDE = re.compile(r"(?im)^(\.include\s+)(\w+\.sp)\s*$")
STEP_CAP = re.compile(r"(?m)^(\s*tran\s+\S+\s+\S+\s+0\s+)20n\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class BenchError(RuntimeError):
    """A bench deck that can't be run as written."""


def deck_text(bench_text, header, cells, step_cap_ns):
    """The bench deck with the header after its title, its own includes made absolute, the cells in place of the
    channel include, and each tran's 20 ns step cap set to step_cap_ns."""
    title, _, body = bench_text.partition("\n")
    if not title.startswith("*"):
        raise BenchError("the deck does not begin with a title line")
    body, channels = CHANNEL_INCLUDE.subn("\n".join(f".include {path}" for path in cells), body)
    if channels != 1:
        raise BenchError(f"the deck includes the channel netlist {channels} times, not once")

    def local(match):
        path = BENCHES / match.group(2)
        if not path.is_file():
            raise BenchError(f"the deck includes {match.group(2)}, which is not in {BENCHES}")
        return f"{match.group(1)}{path}"

    body = LOCAL_INCLUDE.sub(local, body)
    body, caps = STEP_CAP.subn(rf"\g<1>{step_cap_ns:g}n", body)
    if caps == 0:
        raise BenchError("the deck has no tran with a 20 ns step cap")
    return f"{title}\n\n.include {header}\n{body}"


def figures(log_text):
    """The "name = number" lines that the deck printed, in order."""
    return [f"{name} = {value}" for name, value in FIGURE.findall(log_text)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="bench deck under benches/")
    parser.add_argument("post", nargs=argparse.REMAINDER, help="command that measures the waveforms, after --")
    arguments = parser.parse_args()
    post = arguments.post[1:] if arguments.post[:1] == ["--"] else arguments.post
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        netlist = existing("SIGNOFF_NETLIST")
        header = folder / "header.spice"
        header.write_text(seeded_header(existing("SIGNOFF_HEADER").read_text(), os.environ.get("SIGNOFF_SEED") or "1"))
        cells = [netlist, *leaf_files(netlist.read_text()), CHANNEL]
        bench = (ROOT / arguments.deck).resolve()
        text = bench.read_text()
        name = bench.stem

        # Run the deck
        run = Run(name, lambda step_cap_ns: deck_text(text, header, cells, step_cap_ns), 0)
        simulate(folder, [run])
        printed = figures((folder / f"{name}.log").read_text(errors="replace"))
    except (TrimError, SimulationError, BenchError, OSError) as error:
        report(str(error))
        return 1
    for line in printed:
        print(line)
    print(f"step_cap_ns = {run.step_cap_ns:g}")
    print(f"cpu_s = {run.cpu:.1f}")
    sys.stdout.flush()

    # Measure the waveforms
    if post:
        report(f"measuring: {' '.join(post)}")
        result = subprocess.run(post, cwd=ROOT)
        if result.returncode != 0:
            report(f"the measurement exited with code {result.returncode}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
