"""Over-range codes on made-up decisions and waveforms"""

import numpy as np
import pytest

from dhow.density import MeasureError
from dhow.over_range import Decisions, analyse, main, read_decisions
from model.decimator import FULL_CODE

ENTRY = 100
LEAVE = 130
RECOVERY = 10


def made_up(railed_bits=None, railed_residue=1.0):
    """50 nA, then 30 decisions over range (5 climbing, 25 railed), then 10 decisions of recovery."""
    count = 400
    bits = np.arange(count) % 2
    residue = np.full(count, 0.1)
    over = np.zeros(count, bool)
    over[ENTRY:LEAVE] = True
    bits[ENTRY:LEAVE + RECOVERY] = 1
    residue[ENTRY + 5:LEAVE] = railed_residue
    residue[LEAVE:LEAVE + RECOVERY] = 0.6
    if railed_bits is not None:
        bits[ENTRY + 5:LEAVE] = railed_bits
    return Decisions(bits, residue, over)


def test_counts_the_recovery_and_its_extra_ones():
    figures = analyse(made_up(), 50e-9)
    assert figures["over_cycles"] == 30
    assert figures["railed_cycles"] == 25
    assert figures["over_zeros"] == 0
    assert figures["recovery_cycles"] == RECOVERY
    assert figures["extra_ones"] == pytest.approx(5)


def test_railed_codes_are_full_and_flagged_and_the_start_is_clipped():
    figures = analyse(made_up(), 50e-9)
    assert figures["over_code_min"] == FULL_CODE
    assert figures["over_codes_valid"] == 0
    assert figures["start_codes_valid"] >= 1
    assert 2048 < figures["start_code_valid_max"] < FULL_CODE


def test_a_recovery_of_ones_is_covered_by_the_flags_after_full_codes():
    figures = analyse(made_up(), 50e-9)
    assert figures["leave_codes_disturbed"] == 3
    assert figures["leave_codes_valid"] == 0


def test_a_mixed_recovery_leaves_a_disturbed_code_valid():
    decisions = made_up()
    decisions.bits[LEAVE:LEAVE + 40] = [1, 1, 1, 0] * 10
    decisions.residue[LEAVE:LEAVE + 40] = 0.6
    figures = analyse(decisions, 50e-9)
    assert figures["recovery_cycles"] == 40
    assert figures["extra_ones"] == pytest.approx(10)
    assert figures["leave_codes_disturbed"] == 3
    assert figures["leave_codes_valid"] >= 1


def test_zeros_at_the_rail_give_valid_codes_below_full_scale():
    railed = np.ones(25, np.int64)
    railed[::10] = 0
    figures = analyse(made_up(railed), 50e-9)
    assert figures["railed_zeros"] == 3
    assert figures["over_code_min"] < FULL_CODE
    assert figures["over_codes_valid"] > 0


def test_an_integrator_railed_low_is_refused():
    with pytest.raises(MeasureError, match="never rails high"):
        analyse(made_up(railed_residue=-1.0), 50e-9)


def test_a_run_without_recovery_is_refused():
    decisions = made_up()
    decisions.residue[LEAVE:] = 0.6
    with pytest.raises(MeasureError, match="not back"):
        analyse(decisions, 50e-9)


def write_run(path, bits, vddl=1.2, period=1e-6, points=20):
    """A wrdata file of clk_l high in the first half of each period from the second on, and bit_l of each cycle
    from the quarter period before its rising edge."""
    time = np.arange(len(bits) * points) * period / points
    phase = (time / period) % 1
    clock = np.where((phase >= 0.5) | (time < period), 0.0, vddl)
    cycle = np.clip(np.floor(time / period + 0.25).astype(int), 0, len(bits) - 1)
    bit = np.where(np.asarray(bits)[cycle] == 1, vddl, 0.0)
    columns = [time, clock, bit, 1.3 + 0.1 * np.ones_like(time), np.full_like(time, 1.3), np.zeros_like(time)]
    lines = ["time clk_l bit_l out vcm over"] + [" ".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_reads_the_bits_at_the_rising_edges(tmp_path):
    write_run(tmp_path / "over_range.data", [1, 0, 1, 1, 0, 0, 1, 0])
    decisions = read_decisions(tmp_path / "over_range.data")
    assert list(decisions.bits) == [1, 1, 0, 0, 1, 0]
    assert decisions.residue == pytest.approx(np.full(6, 0.1))
    assert not decisions.over.any()


def test_a_missing_or_garbled_file_fails(tmp_path):
    assert main(["--photocurrent", "50n", "--dir", str(tmp_path)]) == 1
    (tmp_path / "over_range.data").write_text("time clk_l bit_l out vcm over\n0 0 0 1.3 1.3\n")
    assert main(["--photocurrent", "50n", "--dir", str(tmp_path)]) == 1
    with pytest.raises(MeasureError):
        read_decisions(tmp_path / "over_range.data")
