"""Sinc2 decimator model, its comparison with the RTL and the bench's files"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhow import decim
from model.decimator import FULL_CODE, RATIO, response, reference, sinc2

ROOT = Path(__file__).resolve().parents[1]
LEAD = 4
FIRST = LEAD + 2


def inputs(frames, bits=None):
    """bit, sel, rst and rst_n for frames of the decimator after a lead-in reset of LEAD cycles."""
    count = FIRST + RATIO * frames
    if bits is None:
        bits = np.tile([0, 1], count // 2 + 1)[:count]
    rst_n = np.ones(count, bool)
    rst_n[:LEAD] = False
    return np.array(bits), np.zeros(count, np.int64), np.zeros(count, bool), rst_n


def at(frame, position):
    return FIRST + RATIO * frame + position


def valid_by_frame(codes):
    return {int((cycle - FIRST) // RATIO): bool(valid) for cycle, valid in zip(codes.cycle, codes.valid)}


# Plain sinc2

def test_the_response_is_the_triangle():
    assert response().tolist() == list(range(1, 65)) + list(range(63, 0, -1))


def test_all_ones_give_4096():
    codes = sinc2(np.ones(64 * 10, int))
    print(codes)
    assert len(codes) == 9
    assert codes.tolist() == [4096] * 9


def test_half_and_quarter_patterns():
    assert sinc2(np.tile([0, 1], 64 * 5)).tolist() == [2048] * 9
    assert sinc2(np.tile([1, 0, 0, 0], 32 * 5)).tolist() == [1024] * 9


def test_the_impulse_response_is_1_to_64_to_1():
    first = []
    for position in range(256):
        bits = np.zeros(64 * 6, int)
        bits[position] = 1
        first.append(int(sinc2(bits)[0]))
    assert first == [0] + list(range(1, 65)) + list(range(63, 0, -1)) + [0] * 128


# Reference of the RTL

def test_reference_codes_match_sinc2_on_full_windows():
    bits = (np.random.default_rng(3).random(FIRST + 64 * 12) < 0.37).astype(int)
    codes = reference(*inputs(12, bits))
    assert codes.cycle.tolist() == [at(frame, 63) for frame in range(12)]
    assert codes.code[1:].tolist() == sinc2(bits[FIRST:]).tolist()


def test_the_first_code_after_release_holds_one_frame():
    codes = reference(*inputs(3, np.ones(FIRST + 64 * 3, int)))
    assert codes.code.tolist() == [2080, 4096, 4096]


def test_two_codes_after_release_are_invalid():
    codes = reference(*inputs(6))
    assert codes.code.tolist() == [1024, 2048, 2048, 2048, 2048, 2048]
    assert codes.valid.tolist() == [False, False, True, True, True, True]


@pytest.mark.parametrize("position, flagged", [(0, [5, 6]), (1, [5, 6]), (62, [5, 6]), (63, [5, 6])])
def test_a_sel_change_flags_the_two_codes_that_end_after_it(position, flagged):
    bits, sel, rst, rst_n = inputs(10)
    sel[at(5, position):] = 2
    codes = reference(bits, sel, rst, rst_n)
    valid = valid_by_frame(codes)
    assert [frame for frame, good in valid.items() if not good] == [0, 1, *flagged]
    assert codes.chan.tolist() == [0] * 5 + [2] * 5


def test_a_sel_change_at_bit_0_spares_the_code_before():
    bits, sel, rst, rst_n = inputs(10)
    sel[at(5, 0):] = 1
    valid = valid_by_frame(reference(bits, sel, rst, rst_n))
    assert valid[4] and not valid[5] and not valid[6] and valid[7]


@pytest.mark.parametrize("position", [0, 63])
def test_an_rst_pulse_flags_two_codes(position):
    bits, sel, rst, rst_n = inputs(10)
    rst[at(5, position)] = True
    valid = valid_by_frame(reference(bits, sel, rst, rst_n))
    assert [frame for frame, good in valid.items() if not good] == [0, 1, 5, 6]


def test_rst_held_flags_its_codes_and_two_after_it_falls():
    bits, sel, rst, rst_n = inputs(10)
    rst[at(4, 50) : at(5, 10)] = True
    valid = valid_by_frame(reference(bits, sel, rst, rst_n))
    assert [frame for frame, good in valid.items() if not good] == [0, 1, 4, 5, 6]


def test_a_code_of_4096_and_two_after_it_are_invalid():
    bits = np.tile([0, 1], FIRST + 64 * 12)[: FIRST + 64 * 12]
    bits[at(3, 0) : at(6, 0)] = 1
    codes = reference(*inputs(12, bits))
    assert codes.code[4:6].tolist() == [FULL_CODE, FULL_CODE]
    assert codes.code[6] < FULL_CODE and codes.code[7] == 2048
    assert codes.valid.tolist() == [False, False, True, True, False, False, False, False, True, True, True, True]


def test_rst_n_restarts_the_frames_and_flags_two_codes():
    bits, sel, rst, rst_n = inputs(12)
    rst_n[at(4, 10) : at(4, 13)] = False
    codes = reference(bits, sel, rst, rst_n)
    restart = at(4, 13) + 2
    assert codes.cycle.tolist() == [at(frame, 63) for frame in range(4)] + [restart + 63 + 64 * n for n in range(7)]
    assert codes.valid.tolist() == [False, False, True, True, False, False, True, True, True, True, True]


def test_rst_n_in_the_cycle_after_a_code_loses_its_strobe():
    bits, sel, rst, rst_n = inputs(8)
    rst_n[at(3, 0)] = False
    codes = reference(bits, sel, rst, rst_n)
    assert codes.cycle.tolist()[:3] == [at(0, 63), at(1, 63), at(3, 3) + 63]


@pytest.mark.parametrize("change", ["first_high", "short_sel", "bad_bit", "bad_sel"])
def test_reference_refuses_unusable_inputs(change):
    bits, sel, rst, rst_n = inputs(3)
    if change == "first_high":
        rst_n[0] = True
    elif change == "short_sel":
        sel = sel[:-1]
    elif change == "bad_bit":
        bits[9] = 2
    else:
        sel[9] = 4
    with pytest.raises(ValueError) as error:
        reference(bits, sel, rst, rst_n)
    print(error.value)


# Results files and the comparison

RESULTS = """strobe 69 0010000000000 0 01
strobe 133 0100000000000 1 01
end 150
"""


def expected_codes():
    return decim.Codes(np.array([69, 133]), np.array([1024, 2048]), np.array([False, True]), np.array([1, 1]))


def test_results_are_read_and_agree(tmp_path):
    path = tmp_path / "case.results"
    path.write_text(RESULTS)
    strobes = decim.read_results(path, 150)
    assert [strobe.cycle for strobe in strobes] == [69, 133]
    assert decim.compare(expected_codes(), strobes) == []


@pytest.mark.parametrize("line, expected", [
    ("strobe 133 0100000000001 1 01", "RTL code 2049 valid 1 chan 01, model code 2048 valid 1 chan 01"),
    ("strobe 133 0100000000000 0 01", "RTL code 2048 valid 0 chan 01, model code 2048 valid 1 chan 01"),
    ("strobe 133 0100000000000 1 10", "RTL code 2048 valid 1 chan 10, model code 2048 valid 1 chan 01"),
    ("strobe 133 01000000000x0 1 01", "RTL code 01000000000x0 valid 1 chan 01"),
    ("strobe 134 0100000000000 1 01", "no strobe from the RTL"),
])
def test_each_difference_is_one_failure(tmp_path, line, expected):
    path = tmp_path / "case.results"
    path.write_text(RESULTS.replace("strobe 133 0100000000000 1 01", line))
    failures = decim.compare(expected_codes(), decim.read_results(path, 150))
    print(failures)
    assert len(failures) == (2 if "134" in line else 1)
    assert any(expected in failure for failure in failures)


def test_an_extra_strobe_is_a_failure(tmp_path):
    path = tmp_path / "case.results"
    path.write_text("strobe 5 0000000000000 0 00\n" + RESULTS)
    failures = decim.compare(expected_codes(), decim.read_results(path, 150))
    assert failures == ["cycle 5: RTL code 0 valid 0 chan 00, no strobe from the model"]


@pytest.mark.parametrize("text", [
    None,
    "",
    RESULTS.replace("end 150\n", ""),
    RESULTS.replace("end 150", "end 149"),
    RESULTS.replace(" 1 01\n", " 1\n"),
    RESULTS.replace("strobe 133", "strobe 69"),
    "error: vectors unreadable\n" + RESULTS,
])
def test_a_missing_or_garbled_results_file_fails(tmp_path, text):
    path = tmp_path / "case.results"
    if text is not None:
        path.write_text(text)
    with pytest.raises(decim.DecimError) as error:
        decim.read_results(path, 150)
    print(error.value)


def test_reset_results_are_read(tmp_path):
    path = tmp_path / "reset.results"
    path.write_text("edges 407\nunknown_outputs 3\n")
    assert decim.read_reset(path) == (407, 3)


@pytest.mark.parametrize("text", [None, "", "edges 407\n", "edges 12\nunknown_outputs 0\n",
                                  "edges 407\nunknown_outputs x\n"])
def test_a_missing_or_garbled_reset_file_fails(tmp_path, text):
    path = tmp_path / "reset.results"
    if text is not None:
        path.write_text(text)
    with pytest.raises(decim.DecimError) as error:
        decim.read_reset(path)
    print(error.value)


def test_vectors_hold_one_line_a_cycle(tmp_path):
    case = decim.cases()[0]
    path = tmp_path / "case.vectors"
    decim.write_vectors(path, case)
    lines = path.read_text().splitlines()
    assert lines[0] == f"cycles {len(case)}"
    assert len(lines) == len(case) + 1
    assert lines[1] == "0 0 0 0" and lines[LEAD + 1].endswith(" 0 0 1")


def test_the_cases_cover_the_window_edges():
    names = [case.name for case in decim.cases()]
    for position in (0, 1, 62, 63):
        assert f"sel_change_at_{position}" in names
        assert f"channel_change_at_{position}" in names
        assert f"rst_pulse_at_{position}" in names
    over_range = next(case for case in decim.cases() if case.name == "over_range")
    assert np.any(reference(over_range.bits, over_range.sel, over_range.rst, over_range.rst_n).code == FULL_CODE)


def test_the_command_fails_without_icarus(tmp_path):
    environment = {"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "dhow.decim"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert "failures" not in result.stdout


# Icarus on the planted faults

def patched(tmp_path, fault):
    """A copy of the RTL with a planted fault applied."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(decim.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                   check=True)
    return tmp_path / "rtl" / decim.RTL.name


def test_icarus_catches_a_code_too_few_discarded(tmp_path):
    decim.check_tools()
    case = next(case for case in decim.cases() if case.name == "channel_change_at_63")
    for rtl, name in ((decim.RTL, "clean"), (patched(tmp_path, "decim_one_code_short"), "faulty")):
        place = tmp_path / name
        place.mkdir()
        _, misses = decim.run_case(place, decim.compile_bench(place, decim.BENCH, rtl), case)
        print(name, misses)
        assert (len(misses) > 0) == (name == "faulty")


def test_icarus_reset_test_catches_an_unreset_output(tmp_path):
    decim.check_tools()
    for rtl, name in ((decim.RTL, "clean"), (patched(tmp_path, "decim_chan_unreset"), "faulty")):
        place = tmp_path / name
        place.mkdir()
        edges, unknown = decim.reset_test(place, decim.compile_bench(place, decim.RESET_BENCH, rtl))
        print(name, edges, unknown)
        assert unknown == (2 if name == "faulty" else 0)


def test_icarus_reset_test_catches_a_synchronous_reset(tmp_path):
    decim.check_tools()
    for rtl, name in ((decim.RTL, "clean"), (patched(tmp_path, "decim_reset_synchronous"), "faulty")):
        place = tmp_path / name
        place.mkdir()
        edges, unknown = decim.reset_test(place, decim.compile_bench(place, decim.RESET_BENCH, rtl))
        print(name, edges, unknown)
        assert (unknown > 0) == (name == "faulty")
