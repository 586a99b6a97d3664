"""ngspice runs side by side"""

from pathlib import Path

import pytest

from dhow import ngspice


# Stand in for ngspice: stop on the words in FAKE_FAILURE, else stall whenever the deck caps the step at 20 ns
FAKE_NGSPICE = """#!/bin/sh
deck="$2"
if [ -n "$FAKE_FAILURE" ]; then
  echo "$FAKE_FAILURE"
  exit 1
fi
if grep -q "^tran .* 20n$" "$deck"; then
  echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 6.25e-21: trouble with node vref"
  exit 1
fi
echo "$deck ran through"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{Path('/bin')}:{Path('/usr/bin')}")
    folder = tmp_path / "runs"
    folder.mkdir()
    return folder


def stub_deck(step_cap_ns):
    return f"* stub\ntran 20n 1u 0 {step_cap_ns:g}n\n"


def test_a_stalled_run_fails_and_is_not_run_again(fake_ngspice):
    runs = [ngspice.Run("check_10na", stub_deck, 200), ngspice.Run("check_90na", stub_deck, 200)]
    with pytest.raises(ngspice.SimulationError, match="stalled the timestep: .*Timestep too small") as error:
        ngspice.simulate(fake_ngspice, runs)
    print(error.value)
    assert "0 20n" in (fake_ngspice / "check_10na.sp").read_text()
    assert not list(fake_ngspice.glob("*.cap*.log"))


def test_a_run_that_ends_well_passes(fake_ngspice):
    run = ngspice.Run("search_code32", lambda step_cap_ns: "* stub\ntran 20n 1u 0 10n\n", 32)
    ngspice.simulate(fake_ngspice, [run])
    assert "ran through" in (fake_ngspice / "search_code32.log").read_text()
    assert run.step_cap_ns == ngspice.STEP_CAP_NS


def test_another_failure_is_not_run_again(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_FAILURE", "singular matrix")
    run = ngspice.Run("search_code48", stub_deck, 32)
    with pytest.raises(ngspice.SimulationError, match="exit code 1"):
        ngspice.simulate(fake_ngspice, [run])
    print(f"logs {sorted(p.name for p in fake_ngspice.glob('*.log'))}")
    assert run.step_cap_ns == 20
    assert sorted(p.name for p in fake_ngspice.glob("*.log")) == ["search_code48.log"]


def test_a_stop_for_progress_is_no_failure():
    log = "8 : condition met: stop  when time = 2.36384e-05\ntran simulation interrupted\nphotocurrent_na = 50\n"
    assert ngspice.FAILURE.search(log) is None
    assert ngspice.FAILURE.search(log + "tran simulation(s) aborted\n")


def test_jobs_cap_the_runs_at_once(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(f'#!/bin/sh\necho "start $2" >> {tmp_path}/order\nsleep 0.3\necho "end $2" >> {tmp_path}/order\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/bin:/usr/bin")
    monkeypatch.setattr(ngspice, "POLL_SECONDS", 0.05)
    folder = tmp_path / "runs"
    folder.mkdir()
    runs = [ngspice.Run(name, stub_deck, 0) for name in ("ota", "model_swing", "model_packet")]
    ngspice.simulate(folder, runs, jobs=2)
    order = (tmp_path / "order").read_text().split("\n")[:-1]
    print("\n".join(order))
    running, most = 0, 0
    for line in order:
        running += 1 if line.startswith("start") else -1
        most = max(most, running)
    assert most == 2
    assert sorted(line.split()[1] for line in order if line.startswith("end")) == ["model_packet.sp", "model_swing.sp", "ota.sp"]


def test_no_jobs_fail():
    with pytest.raises(ValueError):
        ngspice.simulate(Path("."), [ngspice.Run("ota", stub_deck, 0)], jobs=0)
