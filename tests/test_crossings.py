"""Crossings figures and verdicts"""

from dhow import crossings


def run_of(bench, crossing, text, returncode=0):
    run = crossings.Run(bench, crossing, returncode)
    run.figures, run.message, run.left_out = crossings.parse(text, bench, crossing)
    return run


def test_known_answer_is_met():
    text = ("bias ss_bcs: iref_ua=2.3625, iavdd_ua=4.7914, startup_ramp_us=5.9429, startup_settled_us=0.25807, startup_us=5.9429\n"
            "Not a sign-off. Schematic of dhow_bias; runs in build/crossings/bias.ss_bcs/spec\n")
    figures, message, left_out = crossings.parse(text, "bias", "ss_bcs")
    assert figures["startup_us"] == ["5.9429"]
    assert figures["iref_ua"] == ["2.3625"]
    assert (message, left_out) == ("", 0)

    verdict = crossings.judge(run_of("bias", "ss_bcs", text))
    assert verdict.status == "met"
    assert verdict.shown == ["startup_us = 5.943 (at most 10 us)"]
    assert verdict.notes == []


def test_other_crossing_is_not_read():
    text = "bias ff_wcs: startup_us=5.7\n"
    verdict = crossings.judge(run_of("bias", "ss_bcs", text))
    assert verdict.status == "failed"
    assert "no line" in verdict.notes[0]


def test_missed_limit_is_reported():
    verdict = crossings.judge(run_of("bias", "fast_hot_low", "bias fast_hot_low: iref_ua=2.6, startup_us=12.5\n"))
    assert verdict.status == "missed"
    assert verdict.notes == ["startup_us 12.5 is not at most 10 us"]


def test_limit_at_bound():
    under = "comparator slow_cold_high: resolve_ns=49.99, errors=0\n"
    at = "comparator slow_cold_high: resolve_ns=50, errors=0\n"
    assert crossings.judge(run_of("comparator", "slow_cold_high", under)).status == "met"
    assert crossings.judge(run_of("comparator", "slow_cold_high", at)).status == "missed"

    least = "dac ff_wcs: nonoverlap_ns=5, strobe_gap_ns=11, errors=0\n"
    short = "dac ff_wcs: nonoverlap_ns=4.99, strobe_gap_ns=11, errors=0\n"
    assert crossings.judge(run_of("dac", "ff_wcs", least)).status == "met"
    assert crossings.judge(run_of("dac", "ff_wcs", short)).status == "missed"


def test_error_count_misses():
    text = "dac ss_bcs: nonoverlap_ns=11.2, strobe_gap_ns=11.7, errors=2\n"
    verdict = crossings.judge(run_of("dac", "ss_bcs", text))
    assert verdict.status == "missed"
    assert verdict.notes == ["errors 2 is not at most 0"]


def test_negative_delay_misses():
    text = "level_shifter ff_wcs: delay_rise_ns=-3.1, delay_fall_ns=4.2, duty_error_pct=0.8\n"
    verdict = crossings.judge(run_of("level_shifter", "ff_wcs", text))
    assert verdict.status == "missed"
    assert verdict.notes == ["delay_rise_ns -3.1 is not over 0 and under 20 ns"]


def test_garbled_figure_fails():
    text = "bias ss_bcs: iref_ua=2.3, startup_us=none\n"
    verdict = crossings.judge(run_of("bias", "ss_bcs", text))
    assert verdict.status == "failed"
    assert verdict.notes == ["startup_us is not a number (none)"]

    text = "dark ff_wcs: error_pct=nan, count_error_pct=0.5\n"
    assert crossings.judge(run_of("dark", "ff_wcs", text)).status == "failed"


def test_missing_figure_fails():
    text = "comparator ss_bcs: iavdd_ua=2.1, errors=0\n"
    verdict = crossings.judge(run_of("comparator", "ss_bcs", text))
    assert verdict.status == "failed"
    assert verdict.notes == ["no resolve_ns"]


def test_stopped_run_fails():
    text = ("dac slow_cold_high: the measure t_edge found nothing, and other figures rest on it; see run.log\n"
            "Not a sign-off.\n")
    verdict = crossings.judge(run_of("dac", "slow_cold_high", text, returncode=1))
    assert verdict.status == "failed"
    assert verdict.notes[0] == "signoff sim exited with code 1"
    assert verdict.notes[1].startswith("the measure t_edge found nothing")


def test_figures_good_but_exit_code_fails():
    text = "bias ss_bcs: startup_us=5.9\n"
    assert crossings.judge(run_of("bias", "ss_bcs", text, returncode=1)).status == "failed"


def test_range_judges_both_ends():
    text = "dark fast_hot_low: error_pct=0.2..1.4, count_error_pct=0.5\n"
    figures, _, _ = crossings.parse(text, "dark", "fast_hot_low")
    assert figures["error_pct"] == ["0.2", "1.4"]
    verdict = crossings.judge(run_of("dark", "fast_hot_low", text))
    assert verdict.status == "missed"
    assert verdict.notes == ["error_pct 1.4 is not at most 1 %FS"]


def test_line_cut_short():
    names = [f"figure_{index}=1" for index in range(28)]
    text = "ota ff_wcs: " + ", ".join(names) + ", failed_measures=0, gain_db=72.468 and 1 more\n"
    figures, message, left_out = crossings.parse(text, "ota", "ff_wcs")
    assert figures["gain_db"] == ["72.468"]
    assert (message, left_out) == ("", 1)

    verdict = crossings.judge(run_of("ota", "ff_wcs", text))
    assert verdict.status == "failed"
    assert verdict.notes == ["no phase_margin_deg among the 30 that signoff sim listed (1 left out)"]


def test_page_lists_every_run():
    runs = [run_of("bias", "ss_bcs", "bias ss_bcs: startup_us=5.9\n"),
            run_of("bias", "ff_wcs", "bias ff_wcs: startup_us=11\n"),
            run_of("dark", "ss_bcs", "", returncode=1)]
    text = crossings.page(runs, "2026-12-23")
    print(text)
    assert text.startswith(".. Written by dhow/crossings.py")
    assert "on 2026-12-23" in text
    assert "from the extracted integrator core and the schematic of every other block" in text
    assert "1 met every limit, 1 missed" in text
    assert "and 1 failed" in text
    assert "     - missed: startup_us 11 is not at most 10 us" in text
    assert "     - failed: signoff sim exited with code 1" in text
    assert "     - no figure" in text
    assert text.count("   * - ") == 4


def test_trim_runs_at_the_supply_ends_alone():
    assert crossings.WHERE["trim"] == crossings.SUPPLY_ENDS
    assert all(crossings.WHERE[bench] == crossings.CROSSINGS for bench in crossings.BENCHES if bench != "trim")


def test_trim_error_over_two_misses():
    text = "trim slow_3v6: code=23, error_10na_pct=0.5, error_90na_pct=2.5\n"
    verdict = crossings.judge(run_of("trim", "slow_3v6", text))
    assert verdict.status == "missed"
    assert verdict.notes == ["error_90na_pct 2.5 is not at most 2 %FS"]


def test_every_corner_is_described():
    lines = crossings.described()
    names = [line.split(":")[0].removeprefix("- ") for line in lines]
    assert names == list(crossings.CROSSINGS + crossings.SUPPLY_ENDS)
    assert "typical passives, 27 C, avdd 3.0 V" in lines[names.index("typical_3v0")]
