"""Decimator flow figures"""

from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swapped(text):
    """The same report with its two paths in the other order."""
    first, second = text.split("\n\n\nStartpoint:")
    return "Startpoint:" + second.rstrip("\n") + "\n\n\n" + first + "\n\n\n"


def test_routing_counts_the_last_iteration():
    assert run.route_violations(case("route_clean.log")) == 0
    assert run.route_violations(case("route_left.log")) == 3


def test_antenna_counts_the_last_check():
    assert run.antenna_violations(case("route_clean.log")) == 0
    assert run.antenna_violations(case("route_left.log")) == 2


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_unfinished_or_garbled_routing_fails(name):
    with pytest.raises(run.FlowError) as error:
        run.route_violations(case(name))
    print(error.value)


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log"])
def test_missing_or_garbled_antenna_check_fails(name):
    with pytest.raises(run.FlowError) as error:
        run.antenna_violations(case(name))
    print(error.value)


@pytest.mark.parametrize("order", [str, swapped])
def test_setup_takes_the_worst_group_in_either_order(order):
    report = order(case("setup_async_first.rpt"))
    assert report.count("slack (MET)") == 2
    assert run.worst_slack(report) == pytest.approx(242.9829, abs=1e-6)


@pytest.mark.parametrize("order", [str, swapped])
def test_hold_keeps_the_sign_of_a_violation_in_either_order(order):
    report = order(case("hold_violated_last.rpt"))
    assert report.count("slack (") == 2
    assert run.worst_slack(report) == pytest.approx(-0.0213, abs=1e-6)


@pytest.mark.parametrize("name", ["no_paths.rpt", "setup_garbled.rpt", "setup_sign_mismatch.rpt", "timing_slow.log"])
def test_a_report_without_a_readable_slack_fails(name):
    with pytest.raises(run.FlowError) as error:
        run.worst_slack(case(name))
    print(error.value)


def test_area_is_the_cell_area():
    assert run.design_area(case("timing_slow.log")) == pytest.approx(9192)


def test_a_log_without_the_area_fails():
    with pytest.raises(run.FlowError) as error:
        run.design_area(case("timing_no_area.log"))
    print(error.value)


def test_a_missing_or_empty_report_fails(tmp_path):
    empty = tmp_path / "setup.rpt"
    empty.write_text("")
    for path in (tmp_path / "hold.rpt", empty):
        with pytest.raises(run.FlowError) as error:
            run.read(path)
        print(error.value)
