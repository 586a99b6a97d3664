"""Datasheet figures"""

import pytest

from dhow.datasheet import DatasheetError, over_range_recovery, read_figures, read_values

CASES = "tests/cases/datasheet"


def test_values_by_row_and_corner():
    values = read_values(f"{CASES}/values.csv")
    assert values[("channel_error_untrimmed", "slow")] == 4.0
    assert values[("channel_error_untrimmed", "typical")] == 0.5
    assert values[("sndr", "fast")] == 55.63


def test_mismatch_samples_are_left_out():
    assert not any("sample" in where for _, where in read_values(f"{CASES}/values.csv"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\nsndr,fast,lots\n")
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_file_without_columns_fails(tmp_path):
    (tmp_path / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "values.csv")


def test_figures_of_a_log(tmp_path):
    (tmp_path / "command.log").write_text("model: fitted\npacket = 1.0908\nbudget: total 103 pA\nsndr_db = 54.03\n")
    assert read_figures(tmp_path / "command.log") == {"packet": 1.0908, "sndr_db": 54.03}
    with pytest.raises(DatasheetError):
        read_figures(tmp_path / "missing.log")


@pytest.mark.parametrize("current, cycles", [(50e-9, 7), (90e-9, 32)])
def test_over_range_recovery(current, cycles):
    # out_high 2.8 V is 1.5 V over vcm, 4.2 packets of 0.357 V; 3.2 packets to lose at 0.5 or 0.1 a cycle
    figures = {"out_high_v": 2.8, "packet_step_v": 1.5 / 4.2}
    assert over_range_recovery(figures, current) == cycles
