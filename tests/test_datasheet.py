"""Datasheet figures"""

import pytest

import numpy as np

from dhow.datasheet import (DatasheetError, TEXT_HEAD, TEXT_USE, cell, model_against_trim, read_columns, read_drawn_area,
                            read_figures, read_record, read_values, significant, trim_step_text)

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


def test_three_significant_figures_at_most():
    assert significant(0.0881234) == "0.0881"
    assert significant(54.6123) == "54.6"
    assert significant(7.0) == "7"


def test_error_cell_gives_the_count_and_the_corrected_error():
    values = {("density_error_90na", "fast"): 0.5}
    logs = {"trim": {"fast": {"signed_error_90na_pct": 0.5, "signed_error_corrected_90na_pct": 0.1834}}}
    assert cell(values, "density_error_90na", "fast", logs) == "+0.5 (+0.18)"
    assert cell(values, "density_error_90na", "slow", logs) == ""


def test_untrimmed_cell_corrects_against_half_scale():
    values = {("channel_error_untrimmed", "slow"): 4.5}
    logs = {"channel": {"slow": {"signed_error_pct": -4.5, "density_corrected": 0.4561}}}
    assert cell(values, "channel_error_untrimmed", "slow", logs) == "-4.5 (-4.39)"


def test_model_packet_follows_the_trim_code():
    # At the mid code the model reads (x - q)/P; at a code 10 steps above, P grows by 10 of 100.08 steps
    model = {"packet": 1.0, "offset_charge": 0.001}
    rows = model_against_trim(model, {"code": 32, "density_corrected_10na": 0.1, "density_corrected_90na": 0.9})
    assert rows[0][2] == pytest.approx(0.099) and rows[1][2] == pytest.approx(0.899)
    rows = model_against_trim(model, {"code": 42, "density_corrected_10na": 0.1, "density_corrected_90na": 0.9})
    assert rows[1][2] == pytest.approx(0.899 * 100.08 / 110.08, rel=1e-3)


def test_trim_step_text_follows_the_design_step():
    # 55.96 fF main packet over 0.822 fF a code: 1/68.08 at code 0 and 1/100.08 at the mid code
    steps = trim_step_text()
    assert steps == {"main_steps": "68.1", "mid_step_pct": "1.0", "zero_step_pct": "1.5"}
    assert "each step 1/(68.1 + code) of the packet (1.0% at the mid code, 1.5% at code 0)" in TEXT_HEAD.format(
        name="run", **steps)
    assert "(density/0.9 - 1) × (68.1 + code), rounded" in TEXT_USE.split("## Reset")[0].format(**steps)


def test_columns_of_a_wrdata_file(tmp_path):
    (tmp_path / "loop.data").write_text(" frequency loop_db_p1\n 1.0e2 70.5\n 1.0e3 50.5\n")
    columns = read_columns(tmp_path / "loop.data")
    assert columns["loop_db_p1"][1] == 50.5
    (tmp_path / "bad.data").write_text(" frequency loop_db_p1\n 1.0e2 70.5\n 1.0e3\n")
    with pytest.raises(DatasheetError):
        read_columns(tmp_path / "bad.data")
    with pytest.raises(DatasheetError):
        read_columns(tmp_path / "missing.data")


def test_record_of_one_phase(tmp_path):
    (tmp_path / "records.csv").write_text("phase0,phase90\n2048,2050\n2047,2049\n")
    assert list(read_record(tmp_path / "records.csv")) == [2048, 2047]
    with pytest.raises(DatasheetError):
        read_record(tmp_path / "records.csv", phase=180)


def test_drawn_area_from_a_report(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"dhow_integrator.area_um2": 24503.3}}')
    assert read_drawn_area(tmp_path / "report.json") == 24503.3
    (tmp_path / "bad.json").write_text('{"figures": {}}')
    with pytest.raises(DatasheetError):
        read_drawn_area(tmp_path / "bad.json")
