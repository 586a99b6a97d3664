"""Trim code arithmetic and search

The search runs against a made-up channel whose density is I*T/P(code) with
a gain error, so the right code is known. The search runs' densities are read
from made-up waveforms of an ideal loop that rst holds until its release.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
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
    code, last, found = trim.search(measure, TARGET)
    wanted = gain * trim.packet_in_steps(trim.MID_CODE)
    nearest = min(range(64), key=lambda each: abs(trim.packet_in_steps(each) - wanted))
    print(f"gain {gain}: ran codes {ran}, chose {code}, nearest packet at code {nearest}")
    assert len(ran) == len(found) <= trim.SEARCH_RUNS
    assert ran[-1] == last
    assert code == nearest
    assert found[last] == pytest.approx(gain * TARGET * trim.packet_in_steps(trim.MID_CODE) / trim.packet_in_steps(last))


@pytest.mark.parametrize("gain, runs", [(1.05, [32, 37]), (0.97, [32, 29])])
def test_the_second_run_checks_the_code_in_either_direction(gain, runs):
    measure, ran = channel(gain)
    code, last, found = trim.search(measure, TARGET)
    print(f"gain {gain}: ran codes {ran}, chose {code}")
    assert ran == runs
    assert code == last == runs[1]


def test_a_centred_packet_takes_one_run():
    measure, ran = channel(1.002)
    assert trim.search(measure, TARGET)[:2] == (32, 32)
    assert ran == [32]


def test_a_bent_packet_moves_from_the_second_run():
    """A packet that grows slower than the design step leaves the second run a code short; its pointer is taken."""
    ran = []

    def measure(code):
        ran.append(code)
        return TARGET * 1.1 * trim.packet_in_steps(32) / (trim.packet_in_steps(32) + 0.85 * (code - 32))

    code, last, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}, densities {found}")
    assert ran == [32, 42]
    assert last == 42
    assert code == 44


def test_search_stops_at_the_top_code():
    measure, ran = channel(1.9)
    code, last, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}")
    assert code == last == 63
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
        trim.deck("header.spice", [], 90e-9, code, trim.SEARCH_COUNT, "run.data", 5, settle=trim.SEARCH_SETTLE)


def test_a_failed_run_stops_the_search():
    def measure(code):
        raise MeasureError(f"no waveform file search_code{code}.data")

    with pytest.raises(MeasureError):
        trim.search(measure, TARGET)


def test_missing_waveforms_fail(tmp_path):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    print(f"reading {tmp_path / 'search_code32.data'}, which isn't there")
    with pytest.raises(MeasureError):
        trim.densities(tmp_path, run, 1.2, settle=trim.SEARCH_SETTLE)


def ideal_run(path, density, cycles, step=0.355, rail=1.2):
    """Write clk_l, bit_l, out and vcm of an ideal loop at density for cycles clock cycles.

    Strobe k, at the fall of clk_l before rising edge k, reads s_k, and bit_l holds b_k from there. rst holds out
    until strobe 9, where it falls, so the loop only runs from strobe 10 on, which s_9 does not lead to.
    """
    residues, bits = [], []
    for k in range(cycles + 1):
        if k < 10:
            residue = 0.05
        elif k == 10:
            residue = 0.21
        else:
            residue = residues[-1] + density * step - bits[-1] * step
        residues.append(residue)
        bits.append(k % 2 if k < 10 else int(residue > 0))

    # Lay the edges 2 ns wide about their times
    times, clock, bit = [0.0], [0.0], [bits[0]]
    for k in range(cycles):
        rising = trim.START + k * trim.PERIOD
        falling = rising + trim.PERIOD / 2
        times += [rising - 1e-9, rising + 1e-9, falling - 1e-9, falling, falling + 1e-9]
        clock += [0.0, rail, rail, rail / 2, 0.0]
        bit += [bits[k], bits[k], bits[k], bits[k], bits[k + 1]]
    strobes = [trim.START + (k - 0.5) * trim.PERIOD for k in range(1, cycles + 1)]
    out = 1.3 + np.interp(times, strobes, residues[1:])
    rows = np.column_stack((times, clock, np.array(bit) * rail, out, np.full(len(times), 1.3)))
    np.savetxt(path, rows, header="time clk_l bit_l out vcm", comments="")
    return bits


@pytest.mark.parametrize("density", [0.8571, 0.9, 0.9312])
def test_a_search_run_reads_the_density_from_one_period_after_release(tmp_path, density):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    bits = ideal_run(tmp_path / "search_code32.data", density, trim.SEARCH_SETTLE + trim.SEARCH_COUNT + 2)
    count, corrected = trim.densities(tmp_path, run, 1.2, settle=trim.SEARCH_SETTLE)
    window = bits[trim.SEARCH_SETTLE:trim.SEARCH_SETTLE + trim.SEARCH_COUNT]
    print(f"density {density}: bits {''.join(map(str, bits))}, count {count:.4f}, corrected {corrected:.6f}")
    assert count == pytest.approx(sum(window) / trim.SEARCH_COUNT)
    assert corrected == pytest.approx(density, abs=1e-6)


def test_the_residue_at_release_is_not_counted(tmp_path):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    ideal_run(tmp_path / "search_code32.data", 0.9, trim.SEARCH_SETTLE + trim.SEARCH_COUNT + 2)
    _, corrected = trim.densities(tmp_path, run, 1.2, settle=9)
    print(f"from strobe 9: corrected {corrected:.6f}")
    assert abs(corrected - 0.9) > 0.005


def test_only_ones_give_no_corrected_density(tmp_path):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    ideal_run(tmp_path / "search_code32.data", 1.02, trim.SEARCH_SETTLE + trim.SEARCH_COUNT + 2)
    count, corrected = trim.densities(tmp_path, run, 1.2, settle=trim.SEARCH_SETTLE)
    assert (count, corrected) == (1, None)


def test_a_search_run_cut_short_fails(tmp_path):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    ideal_run(tmp_path / "search_code32.data", 0.9, trim.SEARCH_SETTLE + trim.SEARCH_COUNT - 3)
    with pytest.raises(MeasureError):
        trim.densities(tmp_path, run, 1.2, settle=trim.SEARCH_SETTLE)


def test_garbled_waveforms_fail(tmp_path):
    run = trim.Run("search_code32", "", trim.SEARCH_COUNT)
    path = tmp_path / "search_code32.data"
    ideal_run(path, 0.9, trim.SEARCH_SETTLE + trim.SEARCH_COUNT + 2)
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace(" ", " nan ", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        trim.densities(tmp_path, run, 1.2, settle=trim.SEARCH_SETTLE)


def test_the_search_deck_stops_after_its_last_counted_cycle():
    text = trim.deck("header.spice", [Path("cells.spice")], 90e-9, 37, trim.SEARCH_COUNT, "run.data", 2,
                     settle=trim.SEARCH_SETTLE)
    stop = trim.START + (trim.SEARCH_SETTLE + trim.SEARCH_COUNT) * trim.PERIOD + 150e-9
    print(f"search deck stops at {stop * 1e6:.4f} us")
    assert f"tran 20n {stop * 1e6:.4f}u 0 2n" in text
    assert "tran 20n 211.2956u 0 5n" in trim.deck("header.spice", [], 90e-9, 37, trim.CHECK_COUNT, "run.data", 5)


def test_the_deck_sets_its_parameters_around_the_shared_stimulus():
    text = trim.deck("header.spice", [Path("cells.spice")], 90e-9, 37, trim.CHECK_COUNT, "run.data", 2)
    print(text)
    assert ".param photocurrent=90n\n" in text
    assert ".param neighbour=90n\n" in text
    assert ".param code=37\n" in text
    assert f".include {trim.STIMULUS}\n.include {trim.MODULATOR}\n" in text
    assert ".include cells.spice\n" in text
    assert "tran 20n 211.2956u 0 2n" in text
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


def overloading_channel(gain):
    """measure(code) of the made-up channel, giving None where its density would reach 1, and the codes it ran."""
    ran = []

    def measure(code):
        ran.append(code)
        density = gain * TARGET * trim.packet_in_steps(32) / trim.packet_in_steps(code)
        return None if density >= 1 else density

    return measure, ran


def test_an_overloaded_mid_code_moves_the_search_up():
    """At a small packet the mid code gives only ones; the search moves 16 codes up and takes that run's pointer."""
    measure, ran = overloading_channel(1.12)
    code, last, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}")
    assert ran == [32, 48]
    assert found[32] is None and last == 48
    assert code == 44


def test_overload_at_two_codes_goes_on_to_the_top():
    measure, ran = overloading_channel(1.3)
    code, last, found = trim.search(measure, TARGET)
    print(f"ran codes {ran}, chose {code}")
    assert ran == [32, 48, 63]
    assert code == 62


def test_overload_at_every_code_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None, TARGET)


def test_only_ones_at_the_code_pointed_to_fail():
    densities = {32: 0.945, 37: None}
    with pytest.raises(trim.TrimError, match="only ones"):
        trim.search(densities.__getitem__, TARGET)


@pytest.mark.parametrize("second", [math.nan, -0.9, 0.0])
def test_a_garbled_second_density_fails(second):
    densities = {32: 0.945, 37: second}
    with pytest.raises(trim.TrimError):
        trim.search(densities.__getitem__, TARGET)
