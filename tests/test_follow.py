"""signoff sim with its bench log followed

A stand-in signoff writes its bench log in two parts and waits between them
until the test has seen the first part, so it fails unless the log is followed
while it runs.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from dhow import follow

ROOT = Path(__file__).resolve().parents[1]

FAKE_SIGNOFF = """#!/bin/sh
log="$FAKE_LOG"
mkdir -p "$(dirname "$log")"
echo "model: started ota with the step capped at 5 ns (pid 1)" > "$log"
echo "budget: total 103 pA rms" >> "$log"
tries=0
until [ -e "$FAKE_SEEN" ]; do
  tries=$((tries + 1))
  [ $tries -gt 100 ] && { echo "the first line was not relayed while signoff ran"; exit 3; }
  sleep 0.1
done
echo "model: ota ended with exit code 0 after 7 s of CPU" >> "$log"
printf "sndr_db = 54.82" >> "$log"
echo "model typical: sndr_db=54.82"
exit ${FAKE_STATUS:-0}
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "signoff"
    program.write_text(FAKE_SIGNOFF)
    program.chmod(0o755)
    log = tmp_path / "spec" / "model" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("model: a line of the last run\n")
    environment = dict(os.environ, PATH=f"{bin_folder}:/bin:/usr/bin", FAKE_LOG=str(log),
                       FAKE_SEEN=str(tmp_path / "seen"))
    return environment, log, tmp_path / "seen"


def run_follow(environment, seen, log, *options):
    """(stdout lines, exit code) of dhow.follow, marking seen once its first line arrives."""
    command = [sys.executable, "-m", "dhow.follow", "signoff/dhow_column.toml", "model", "--corner", "typical",
               "--log", str(log), *options]
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, text=True)
    lines = []
    for line in process.stdout:
        print(line, end="")
        lines.append(line.rstrip("\n"))
        seen.touch()
    return lines, process.wait()


def test_the_log_is_relayed_while_signoff_runs(fake_signoff):
    environment, log, seen = fake_signoff
    lines, status = run_follow(environment, seen, log, "--hide", "^budget:")
    assert status == 0
    assert lines == ["model: started ota with the step capped at 5 ns (pid 1)",
                     "model: ota ended with exit code 0 after 7 s of CPU",
                     "sndr_db = 54.82",
                     "model typical: sndr_db=54.82"]


def test_only_the_chosen_lines_and_no_summary(fake_signoff):
    environment, log, seen = fake_signoff
    lines, status = run_follow(environment, seen, log, "--lines", "^model: ", "--quiet")
    assert status == 0
    assert lines == ["model: started ota with the step capped at 5 ns (pid 1)",
                     "model: ota ended with exit code 0 after 7 s of CPU"]


def test_a_failed_signoff_fails_and_shows_its_output(fake_signoff):
    environment, log, seen = fake_signoff
    environment["FAKE_STATUS"] = "1"
    lines, status = run_follow(environment, seen, log, "--quiet")
    assert status == 1
    assert lines[-1] == "model typical: sndr_db=54.82"


def test_without_signoff_it_fails(tmp_path):
    environment = dict(os.environ, PATH="/bin:/usr/bin")
    done = subprocess.run([sys.executable, "-m", "dhow.follow", "signoff/dhow_column.toml", "model", "--corner",
                           "typical", "--log", str(tmp_path / "command.log")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "signoff sim can't start" in done.stderr


def test_a_rewritten_log_is_read_from_its_start(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: first run, a long line\nmodel: more\n")
    lines, offset, partial = follow.new_lines(log, 0, "")
    assert lines == ["model: first run, a long line", "model: more"]
    log.write_text("model: new\nmode")
    lines, offset, partial = follow.new_lines(log, offset, partial)
    print(lines, offset, partial)
    assert lines == ["model: new"] and partial == "mode"
