"""signoff sim with its bench log followed"""

import argparse
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POLL_SECONDS = 1


def new_lines(log, offset, partial):
    """(complete lines written to log since offset, new offset, the unfinished last line)."""
    if not log.is_file():
        return [], offset, partial
    size = log.stat().st_size
    if size < offset:
        offset, partial = 0, ""
    with open(log, "rb") as stream:
        stream.seek(offset)
        chunk = stream.read()
    text = partial + chunk.decode(errors="replace")
    *lines, partial = text.split("\n")
    return lines, offset + len(chunk), partial


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--log", type=Path, required=True, help="the bench's command.log under build/signoff")
    parser.add_argument("--lines", default="", help="print only the log lines that match this expression")
    parser.add_argument("--hide", default=None, help="leave out the log lines that match this expression")
    parser.add_argument("--quiet", action="store_true", help="leave out signoff's own output")
    arguments = parser.parse_args()
    shown = re.compile(arguments.lines)
    hidden = re.compile(arguments.hide) if arguments.hide else None

    # Drop the last run's log, so that only this run's lines are followed
    log = arguments.log if arguments.log.is_absolute() else ROOT / arguments.log
    log.unlink(missing_ok=True)

    # Run signoff and print the bench log as it grows
    command = ["signoff", "sim", arguments.config, arguments.bench, "--corner", arguments.corner]
    output = tempfile.TemporaryFile("w+")
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        print(f"error: signoff sim can't start: {error}", file=sys.stderr)
        return 1
    offset, partial = 0, ""
    while True:
        running = process.poll() is None
        lines, offset, partial = new_lines(log, offset, partial)
        for line in lines:
            if shown.search(line) and not (hidden and hidden.search(line)):
                print(line, flush=True)
        if not running:
            break
        time.sleep(POLL_SECONDS)
    if partial and shown.search(partial) and not (hidden and hidden.search(partial)):
        print(partial, flush=True)

    # Print what signoff printed
    output.seek(0)
    if not arguments.quiet or process.returncode != 0:
        print(output.read(), end="", flush=True)
    if process.returncode != 0:
        print(f"error: signoff sim exited with code {process.returncode}; see {log}", file=sys.stderr)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
