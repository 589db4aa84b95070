"""Step study tests."""

from pathlib import Path

import pytest

from cruvel import step_study
from cruvel.step_study import StudyError, check_reading, compare, halve_step, kind_of, read_logs, read_summary, tolerance


ROOT = Path(__file__).resolve().parent.parent

PRESENT = [bench for bench in step_study.BENCHES if (ROOT / bench.step_file).exists()]


def test_every_bench_but_the_codes_bench_is_present():
    missing = {bench.name for bench in step_study.BENCHES} - {bench.name for bench in PRESENT}
    assert missing <= {"codes"}


@pytest.mark.parametrize("bench", PRESENT, ids=lambda bench: bench.name)
def test_each_bench_holds_its_step_in_one_line(bench):
    text = (ROOT / bench.step_file).read_text()
    halved, step, half = halve_step(text, bench.step_file)
    assert half == pytest.approx(step / 2)
    assert halved != text
    assert halve_step(halved, bench.step_file)[1] == pytest.approx(half)


def test_deck_step_is_halved_in_its_set_line():
    text = "* bench\n.control\nset max_step = 5p\ntran 5p 118n 0 $max_step\n.endc\n"
    halved, step, half = halve_step(text, "benches/bench.sp")
    assert "set max_step = 2.5p\n" in halved
    assert "tran 5p 118n 0 $max_step" in halved
    assert (step, half) == (pytest.approx(5e-12), pytest.approx(2.5e-12))


def test_model_step_is_halved_in_its_constant():
    halved, _, half = halve_step("TRAN_STOP = 118e-9\nTRANSIENT_MAX_STEP = 5e-12\n", "cruvel/characterise.py")
    assert "TRANSIENT_MAX_STEP = 2.5e-12\n" in halved
    assert half == pytest.approx(2.5e-12)


@pytest.mark.parametrize("text", ["tran 5p 118n 0 20p\n", "set max_step = 5p\nset max_step = 10p\n"])
def test_deck_without_exactly_one_step_line_fails(text):
    with pytest.raises(StudyError, match="exactly one"):
        halve_step(text, "benches/bench.sp")


@pytest.mark.parametrize(
    "bench, figure, kind",
    [
        ("tran", "rise_ps", "edge"),
        ("tran", "fall_tail_ps", "edge"),
        ("tran", "dcd_ps", "duty"),
        ("tran", "overshoot_pct", "overshoot"),
        ("tran", "swing_ma", "settled"),
        ("tran", "off_branch_pct", None),
        ("dac", "peak_ma_3", "peak"),
        ("dac", "high_ma_3", "settled"),
        ("dac", "error_pct", None),
        ("dac", "dcd_ps_1", "duty"),
        ("dac", "dcd_max_ps", "duty"),
        ("dac", "dcd_worst_code", None),
        ("codes", "delay_code_1_ps", "delay"),
        ("codes", "laser_min_ma", "minimum"),
        ("codes", "rise_delay_ps_1", "delay"),
        ("codes", "centre_ps_15", "delay"),
        ("codes", "overshoot_pct_7", "overshoot"),
        ("codes", "min_ma_1", "minimum"),
        ("codes", "depth_offset_mm_1", "depth"),
        ("model", "rise_transistor_ps", "edge"),
        ("model", "rise_error_pct", None),
        ("headroom", "margin_mv", None),
    ],
)
def test_figures_fall_into_their_kinds(bench, figure, kind):
    assert kind_of(bench, figure) == kind


def test_tolerances_follow_the_test_conditions():
    assert tolerance("edge", "rise_ps", 114.0, {}) == pytest.approx(1.14)
    assert tolerance("delay", "delay_ps", 300.0, {}) == 0.5
    assert tolerance("duty", "dcd_ps", 8.7, {}) == 1.0
    assert tolerance("overshoot", "overshoot_pct", 0.02, {}) == 0.1
    assert tolerance("minimum", "laser_min_ma", 0.7, {}) == pytest.approx(0.01)
    assert tolerance("settled", "swing_ma", 30.0, {}) == pytest.approx(0.03)
    assert tolerance("peak", "peak_ma_1", 3.8, {"high_ma_1": [3.0]}) == pytest.approx(0.003)


def test_figures_of_one_code_keep_their_unit():
    assert tolerance("delay", "rise_delay_ps_1", 447.0, {}) == 0.5
    assert tolerance("overshoot", "overshoot_pct_15", 0.07, {}) == 0.1
    assert tolerance("minimum", "min_ma_7", 0.97, {}) == pytest.approx(0.01)
    assert tolerance("depth", "depth_offset_mm_1", -3.3, {}) == pytest.approx(0.075)
    with pytest.raises(StudyError, match="mm"):
        tolerance("depth", "depth_offset_ps_1", 3.3, {})


def test_figure_in_an_unexpected_unit_fails():
    with pytest.raises(StudyError, match="ps"):
        tolerance("duty", "dcd_ns", 0.02, {})


SUMMARY = "tran ss_cold: laser_mean_a=0.015858, high1=0.0010113..0.031137, core_ma=10.7 and 2 more\nrow rise, met\n"


def test_summary_gives_the_shown_figures_and_the_count_of_the_rest():
    shown, hidden = read_summary(SUMMARY, "tran", "ss_cold")
    assert shown == {"laser_mean_a": (0.015858,), "high1": (0.0010113, 0.031137), "core_ma": (10.7,)}
    assert hidden == 2


def test_failed_run_gives_no_figures():
    with pytest.raises(StudyError, match="no figures"):
        read_summary("tran ss_cold: ngspice: Error: no such vector\n", "tran", "ss_cold")
    with pytest.raises(StudyError, match="0 lines"):
        read_summary("SIGNOFF ERROR: no bench codes\n", "codes", "ss_cold")


def write_log(tmp_path):
    """A run log with two figures shown by signoff, a repeated one and two more."""
    log = tmp_path / "run.log"
    log.write_text(
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
        "laser_mean_a        =  1.585821e-02 from=  1.020000e-07 to=  1.180000e-07\n"
        "high1 = 1.0113e-03\nhigh1 = 3.11370e-02\ncore_ma = 1.0699600000e+01\n"
        "rise_ps = 114.3\nfall_ps = 130.2\n"
    )
    return log


def test_log_figures_agree_with_signoff(tmp_path):
    figures = read_logs([write_log(tmp_path)])
    assert figures["high1"] == [1.0113e-3, 3.1137e-2]
    shown, hidden = read_summary(SUMMARY, "tran", "ss_cold")
    check_reading(figures, shown, hidden, "tran")


def test_log_that_signoff_reads_otherwise_fails(tmp_path):
    figures = read_logs([write_log(tmp_path)])
    shown, hidden = read_summary(SUMMARY.replace("10.7", "10.8"), "tran", "ss_cold")
    with pytest.raises(StudyError, match="core_ma"):
        check_reading(figures, shown, hidden, "tran")
    with pytest.raises(StudyError, match="counted"):
        check_reading(figures, shown, hidden + 1, "tran")


def test_figure_that_moves_past_its_tolerance_is_reported():
    coarse = {"rise_ps": [108.2], "dcd_ps": [34.3]}
    fine = {"rise_ps": [114.3], "dcd_ps": [34.0]}
    rows, unjudged = compare("tran", "ss_cold", coarse, fine, {}, {})
    verdicts = {row[2]: row[8] for row in rows}
    assert verdicts == {"rise_ps": "moved", "dcd_ps": "ok"}
    assert unjudged == []


def test_settled_levels_come_from_the_tight_runs():
    coarse, fine = {"swing_ma": [30.0]}, {"swing_ma": [30.05]}
    tight_coarse, tight_fine = {"swing_ma": [30.0]}, {"swing_ma": [30.01]}
    rows, _ = compare("tran", "ss_cold", coarse, fine, tight_coarse, tight_fine)
    assert rows[0][4:6] == (30.0, 30.01)
    assert rows[0][8] == "ok"


def test_figure_missing_from_one_run_is_reported():
    rows, _ = compare("tran", "ss_cold", {"rise_ps": [100.0], "margin_mv": [1.0]}, {"margin_mv": [1.0]}, {}, {})
    assert [(row[2], row[8]) for row in rows] == [("rise_ps", "missing")]
