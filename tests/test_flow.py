"""Decimator flow figures"""

from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swapped(text):
    """The same report with its paths in reverse order."""
    first, *rest = text.rstrip("\n").split("\n\n\nStartpoint:")
    paths = [first] + ["Startpoint:" + path for path in rest]
    return "\n\n\n".join(reversed(paths)) + "\n\n\n"


def without_path(text, start):
    """The same report without the paths from one start point."""
    paths = text.rstrip("\n").split("\n\n\n")
    return "\n\n\n".join(path for path in paths if path.split()[1] != start) + "\n\n\n"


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


def test_a_report_cut_inside_a_path_fails():
    # The cut case is the whole of hold_violated_last.rpt up to its line 55, inside the second path
    cut = case("hold_violated_cut.rpt")
    assert cut.splitlines() == case("hold_violated_last.rpt").splitlines()[:55]
    with pytest.raises(run.FlowError) as error:
        run.worst_slack(cut)
    print(error.value)


def test_a_path_without_its_slack_line_fails():
    whole = case("hold_violated_last.rpt")
    report = whole.replace("           244.1466   slack (MET)\n", "", 1)
    assert report != whole
    with pytest.raises(run.FlowError) as error:
        run.worst_slack(report)
    print(error.value)


@pytest.mark.parametrize("order", [str, swapped])
def test_setup_keeps_the_rst_n_bound_apart_from_the_clock_paths(order):
    report = order(case("setup_reset_bound.rpt"))
    assert report.count("slack (MET)") == 3
    assert run.setup_slacks(report) == pytest.approx((19.6220, 243.3650, 19.6220), abs=1e-6)


@pytest.mark.parametrize("order", [str, swapped])
def test_an_rst_n_recovery_path_is_not_a_clock_path(order):
    report = order(case("setup_async_first.rpt"))
    assert run.setup_slacks(report) == pytest.approx((242.9829, 971.7710, 242.9829), abs=1e-6)


def test_a_setup_report_without_a_path_from_rst_n_fails():
    with pytest.raises(run.FlowError) as error:
        run.setup_slacks(without_path(case("setup_reset_bound.rpt"), "rst_n"))
    print(error.value)


def test_a_setup_report_without_a_clock_path_fails():
    report = without_path(without_path(case("setup_reset_bound.rpt"), "rst_l"), "reset_sync[1]$_DFF_PN0_")
    assert report.count("slack (MET)") == 1
    with pytest.raises(run.FlowError) as error:
        run.setup_slacks(report)
    print(error.value)


def test_checks_are_counted():
    assert run.check_counts(case("checks_clean.rpt")) == {
        "unconstrained_endpoints": 0, "slew_violations": 0, "capacitance_violations": 0, "fanout_violations": 0}
    assert run.check_counts(case("checks_violated.rpt")) == {
        "unconstrained_endpoints": 4, "slew_violations": 28, "capacitance_violations": 92, "fanout_violations": 56}


def drop_section(text, name):
    """The checks report without one check's worst-pin section."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f"{name}\n")
    return "".join(lines[:start] + lines[start + 6 :])


CHECKS_EDITS = {
    "empty": lambda text: "",
    "no end marker": lambda text: text.replace("unconstrained endpoints end\n", ""),
    "two begin markers": lambda text: "unconstrained endpoints begin\n" + text,
    "no fanout count": lambda text: text.replace("max fanout violations 0\n", ""),
    "garbled fanout count": lambda text: text.replace("max fanout violations 0", "max fanout violations none"),
    "no slew section": lambda text: drop_section(text, "max slew"),
    "no capacitance section": lambda text: drop_section(text, "max capacitance"),
    "count against a violated pin": lambda text: text.replace("(MET)", "(VIOLATED)", 1),
    "unknown warning": lambda text: text + "Warning: There are 2 register/latch pins with no clock.\n",
    "unconstrained count against its list": lambda text: text.replace(
        "endpoints begin\n", "endpoints begin\nWarning: There are 2 unconstrained endpoints.\n  valid\n"),
}


@pytest.mark.parametrize("edit", CHECKS_EDITS)
def test_a_missing_or_garbled_check_fails(edit):
    report = CHECKS_EDITS[edit](case("checks_clean.rpt"))
    assert report != case("checks_clean.rpt")
    with pytest.raises(run.FlowError) as error:
        run.check_counts(report)
    print(error.value)


def test_a_violated_report_with_a_zero_count_fails():
    report = case("checks_violated.rpt").replace("max slew violations 28", "max slew violations 0")
    with pytest.raises(run.FlowError) as error:
        run.check_counts(report)
    print(error.value)


def test_clock_loads_without_a_net_are_left_out():
    nets, left_out = run.unannotated_nets(case("annotation_clock_loads.rpt"), case("unconnected_clock_loads.rpt"))
    assert nets == 0
    assert left_out == ["clkload0/X", "clkload1/Y", "clkload2/Y"]


def test_unannotated_and_partly_annotated_nets_count():
    partial = case("annotation_clock_loads.rpt").replace(
        "Found 0 partially unannotated drivers.", "Found 2 partially unannotated drivers.\n _288_/Y\n place85/X")
    nets, left_out = run.unannotated_nets(partial, "unconnected outputs 1\n  clkload1/Y\n")
    assert nets == 4
    assert left_out == ["clkload1/Y"]


@pytest.mark.parametrize("annotation", [
    "",
    "Found 3 unannotated drivers.\n clkload0/X\n clkload1/Y\n",
    "Found 4 unannotated drivers.\n clkload0/X\n clkload1/Y\n clkload2/Y\nFound 0 partially unannotated drivers.\n",
    "Found 0 partially unannotated drivers.\nFound 0 unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\nWarning: no SPEF read\n",
    "Found some unannotated drivers.\nFound 0 partially unannotated drivers.\n",
])
def test_a_missing_or_garbled_annotation_report_fails(annotation):
    with pytest.raises(run.FlowError) as error:
        run.unannotated_nets(annotation, "unconnected outputs 0\n")
    print(error.value)


@pytest.mark.parametrize("unconnected", ["", "unconnected outputs 3\n  clkload0/X\n", "clkload0/X\n",
                                         "unconnected outputs 1\n  clkload0/X is open\n"])
def test_a_missing_or_garbled_unconnected_list_fails(unconnected):
    with pytest.raises(run.FlowError) as error:
        run.unannotated_nets(case("annotation_clock_loads.rpt"), unconnected)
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
