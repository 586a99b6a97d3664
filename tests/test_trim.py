"""Trim code arithmetic and search

The search runs against a made-up channel whose density is I*T/P(code) with
a gain error, so the right code is known.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from dhow import trim
from dhow.density import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TARGET = 0.9


def channel(gain):
    """measure(code) of a channel whose density is gain * 0.9 * P(32)/P(code), and the list of codes it ran."""
    ran = []

    def measure(code):
        ran.append(code)
        return gain * TARGET * trim.packet_in_steps(trim.MID_CODE) / trim.packet_in_steps(code)

    return measure, ran


def test_five_percent_high_is_five_codes_up():
    code = trim.wanted_code(32, TARGET * 1.05, TARGET)
    print(f"density 0.945 at code 32 asks for code {code}")
    assert trim.packet_in_steps(32) == pytest.approx(100, abs=0.1)
    assert code == 37


def test_low_density_moves_down():
    code = trim.wanted_code(32, TARGET * 0.97, TARGET)
    print(f"density {TARGET * 0.97:.4f} at code 32 asks for code {code}")
    assert code == 29


@pytest.mark.parametrize("gain, code", [(1.8, 63), (0.5, 0)])
def test_codes_clamp(gain, code):
    chosen = trim.wanted_code(32, TARGET * gain, TARGET)
    print(f"density {TARGET * gain:.4f} at code 32 asks for code {chosen}")
    assert chosen == code


@pytest.mark.parametrize("gain", [0.8, 0.93, 0.995, 1.0, 1.004, 1.07, 1.3])
def test_search_lands_on_the_nearest_code(gain):
    measure, ran = channel(gain)
    code, found = trim.search(measure, TARGET)
    wanted = gain * trim.packet_in_steps(trim.MID_CODE)
    nearest = min(range(64), key=lambda each: abs(trim.packet_in_steps(each) - wanted))
    print(f"gain {gain}: ran codes {ran}, chose {code}, nearest packet at code {nearest}")
    assert len(ran) == len(found) <= trim.SEARCH_RUNS
    assert code == nearest
    assert found[code] == pytest.approx(gain * TARGET * trim.packet_in_steps(trim.MID_CODE) / trim.packet_in_steps(code))


def test_a_bent_packet_takes_the_third_run():
    """A packet that grows faster than the arithmetic assumes leaves the second run a code short."""
    ran = []

    def measure(code):
        ran.append(code)
        return TARGET * 1.1 * trim.packet_in_steps(32) / (trim.packet_in_steps(32) + 0.85 * (code - 32))

    code, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}, densities {found}")
    assert ran == [32, 42, 43]
    assert code == 43


def test_search_stops_at_the_top_code():
    measure, ran = channel(1.9)
    code, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}")
    assert code == 63
    assert ran == [32, 63]


@pytest.mark.parametrize("density", [math.nan, math.inf, 0.0, -0.2, None])
def test_a_density_that_gives_no_packet_fails(density):
    print(f"density {density!r}")
    with pytest.raises(trim.TrimError):
        trim.wanted_code(32, density, TARGET)


@pytest.mark.parametrize("code", [-1, 64, 31.5])
def test_a_code_outside_the_range_fails(code):
    print(f"code {code!r}")
    with pytest.raises(trim.TrimError):
        trim.wanted_code(code, TARGET, TARGET)
    with pytest.raises(trim.TrimError):
        trim.deck("header.spice", [], 90e-9, code, trim.SEARCH_COUNT, "run.data", 5)


def test_a_failed_run_stops_the_search():
    def measure(code):
        raise MeasureError(f"no waveform file search_code{code}.data")

    with pytest.raises(MeasureError):
        trim.search(measure, TARGET)


def test_missing_waveforms_fail(tmp_path):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    print(f"reading {tmp_path / 'search_code32.data'}, which isn't there")
    with pytest.raises(MeasureError):
        trim.densities(tmp_path, run, 1.2)


def test_the_deck_sets_its_parameters_around_the_shared_stimulus():
    text = trim.deck("header.spice", [Path("cells.spice")], 90e-9, 37, trim.SEARCH_COUNT, "run.data", 2)
    print(text)
    assert ".param photocurrent=90n\n" in text
    assert ".param neighbour=90n\n" in text
    assert ".param code=37\n" in text
    assert f".include {trim.STIMULUS}\n.include {trim.MODULATOR}\n" in text
    assert ".include cells.spice\n" in text
    assert "tran 20n 47.2268u 0 2n" in text
    assert "Vclk" not in text and "Xchannel" not in text


def test_header_moves_to_the_trim_conditions():
    header = ".lib models.lib mos_ss\n.option seed=1 method=gear\n.temp -40\n.param vdd=3.0\n.param vddl=1.08\n"
    moved = trim.rewrite_header(header, 27, 3.3)
    print(moved)
    assert moved == ".lib models.lib mos_ss\n.option seed=1 method=gear\n.temp 27\n.param vdd=3.3\n.param vddl=1.08\n"


def test_header_without_temp_fails():
    with pytest.raises(trim.TrimError):
        trim.rewrite_header(".param vdd=3.0\n.param vddl=1.08\n", 27, 3.3)


def test_without_signoff_it_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "dhow.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


def test_an_overloaded_mid_code_moves_the_search_up():
    """At a small packet the mid code gives only ones; the search restarts 16 codes up."""
    ran = []

    def measure(code):
        ran.append(code)
        density = 1.12 * TARGET * trim.packet_in_steps(32) / trim.packet_in_steps(code)
        return None if density >= 1 else density

    code, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}")
    assert ran[:2] == [32, 48]
    assert len(ran) <= trim.SEARCH_RUNS
    assert abs(found[code] - TARGET) < 0.006


def test_overload_at_every_code_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None, TARGET)
