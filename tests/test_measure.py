import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def search_values():
    return measure.parse((CASES / "search_run.log").read_text())


def energy_values(**energies):
    values = measure.parse((CASES / "energy_zero.log").read_text())
    for name, value in energies.items():
        values[f"raw_e_{name}_fj"] = value
    return values


# SEARCH

def test_search_known_answer():
    figures = measure.search_figures(search_values())
    assert figures["time_ns"] == pytest.approx(1.57)
    assert figures["time_miss_ns"] == pytest.approx(1.42)
    assert figures["margin_miss_mv"] == pytest.approx(497)
    assert figures["margin_match_mv"] == pytest.approx(688)
    assert figures["clk_to_sae_ns"] == pytest.approx(1.16)


@pytest.mark.parametrize("slow", ["miss_a", "match", "miss_b"])
def test_search_picks_the_slower_decision_in_any_order(slow):
    values = search_values()
    for decision in ("miss_a", "match", "miss_b"):
        values[f"raw_time_{decision}_ns"] = 1.0
        values[f"raw_first_{decision}_ns"] = 0.8
    values[f"raw_time_{slow}_ns"] = 2.5
    assert measure.search_figures(values)["time_ns"] == pytest.approx(2.5)


@pytest.mark.parametrize("low, high", [("miss_a", "miss_b"), ("miss_b", "miss_a")])
def test_search_picks_the_smaller_miss_margin_in_both_orders(low, high):
    values = search_values()
    values[f"raw_margin_{low}_mv"] = 120
    values[f"raw_margin_{high}_mv"] = 480
    assert measure.search_figures(values)["margin_miss_mv"] == pytest.approx(120)


def test_rate_ratio_known_answer():
    values = search_values()
    values["raw_fall_rml_miss_b_ns"] = 0.12
    values["raw_rate_miss_b"] = 0.5
    assert measure.search_figures(values)["rate_ratio"] == pytest.approx(0.4)


@pytest.mark.parametrize("far, near", [("miss_a", "miss_b"), ("miss_b", "miss_a")])
@pytest.mark.parametrize("ratio", [0.3, 0.7])
def test_rate_ratio_picks_the_one_farther_from_half_in_both_orders(far, near, ratio):
    values = search_values()
    for decision, value in ((far, ratio), (near, 0.48)):
        values[f"raw_fall_ml15_{decision}_ns"] = 0.06
        values[f"raw_fall_rml_{decision}_ns"] = 0.06 / value
        values[f"raw_rate_{decision}"] = value
    assert measure.search_figures(values)["rate_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("name, value", [("raw_rate_miss_a", 2.5), ("raw_fall_rml_miss_a_ns", 0.3),
                                         ("raw_fall_ml15_miss_b_ns", -0.06)])
def test_rate_ratio_fails_when_not_its_falls_own_or_swapped(name, value):
    values = search_values()
    values[name] = value
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_rate_ratio_fails_when_rml_falls_faster():
    values = search_values()
    values["raw_fall_rml_miss_a_ns"] = 0.03
    values["raw_rate_miss_a"] = 2.0
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_rate_ratio_missing_fails():
    values = search_values()
    del values["raw_fall_rml_miss_b_ns"]
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_earliest_change_known_answer():
    assert measure.search_figures(search_values())["earliest_ns"] == pytest.approx(1.18)


@pytest.mark.parametrize("early", ["miss_a", "match", "miss_b"])
def test_earliest_change_picks_the_first_decision_in_any_order(early):
    values = search_values()
    for decision in ("miss_a", "match", "miss_b"):
        values[f"raw_first_{decision}_ns"] = 1.3
    values[f"raw_first_{early}_ns"] = 0.9
    assert measure.search_figures(values)["earliest_ns"] == pytest.approx(0.9)


# missing, after the decision's own search time (a late edge caught), or before the clock
@pytest.mark.parametrize("value", [None, 1.9, -0.2])
def test_earliest_change_fails_when_missing_or_out_of_order(value):
    values = search_values()
    if value is None:
        del values["raw_first_match_ns"]
    else:
        values["raw_first_match_ns"] = value
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_precharge_known_answer():
    figures = measure.search_figures(search_values())
    assert figures["precharge_ns"] == pytest.approx(0.83)
    assert figures["precharge_done_ns"] == pytest.approx(2.47)


@pytest.mark.parametrize("slow, fast", [("ml15_miss_all", "rml_miss_b"), ("rml_miss_b", "ml15_miss_all")])
def test_precharge_picks_the_slower_restore_in_both_orders(slow, fast):
    values = search_values()
    values[f"raw_pre_{slow}_ns"] = 1.3
    values[f"raw_back_{slow}_ns"] = 3.1
    values[f"raw_pre_{fast}_ns"] = 0.2
    values[f"raw_back_{fast}_ns"] = 1.9
    figures = measure.search_figures(values)
    assert figures["precharge_ns"] == pytest.approx(1.3)
    assert figures["precharge_done_ns"] == pytest.approx(3.1)


# a missing restore, and one before pre_n fell (the measure caught the wrong edge)
@pytest.mark.parametrize("name, value", [("raw_pre_rml_miss_all_ns", None), ("raw_pre_ml15_miss_b_ns", -0.4)])
def test_precharge_fails_on_a_missing_or_swapped_edge(name, value):
    values = search_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


# LINE DIFFERENCES WHEN THE CRITICAL LATCH STARTS

def test_latch_start_known_answer():
    figures = measure.search_figures(search_values())
    assert figures["line_match_start_mv"] == pytest.approx(760)
    assert figures["line_miss_start_mv"] == pytest.approx(400)
    assert figures["rml_start_match_v"] == pytest.approx(0.45)
    assert figures["sae_to_start_ns"] == pytest.approx(0.08)
    # the half-swing readings stay beside them
    assert figures["margin_match_mv"] == pytest.approx(688)


def set_start(values, decision, ml, rml, lead=0.05):
    sign = 1 if decision == "match" else -1
    values[f"raw_ml_start_{decision}_v"] = ml
    values[f"raw_rml_start_{decision}_v"] = rml
    values[f"raw_line_start_{decision}_mv"] = sign * (ml - rml) * 1000
    values[f"raw_sae_to_start_{decision}_ns"] = lead


@pytest.mark.parametrize("low, high", [("miss_a", "miss_b"), ("miss_b", "miss_a")])
def test_latch_start_picks_the_smaller_miss_in_both_orders(low, high):
    values = search_values()
    set_start(values, low, 0.1, 0.22)
    set_start(values, high, 0.05, 0.55)
    assert measure.search_figures(values)["line_miss_start_mv"] == pytest.approx(120)


@pytest.mark.parametrize("slow", ["miss_a", "match", "miss_b"])
def test_latch_start_picks_the_latest_start_in_any_order(slow):
    values = search_values()
    for decision in ("miss_a", "match", "miss_b"):
        values[f"raw_sae_to_start_{decision}_ns"] = -0.04  # the tail conducts above half swing
    values[f"raw_sae_to_start_{slow}_ns"] = 0.11
    assert measure.search_figures(values)["sae_to_start_ns"] == pytest.approx(0.11)


def test_latch_start_rml_is_the_full_match_one():
    values = search_values()
    set_start(values, "miss_a", 0.02, 0.3)
    assert measure.search_figures(values)["rml_start_match_v"] == pytest.approx(0.45)


# a full match with the miss's sign, and a miss with the match's
@pytest.mark.parametrize("decision, line", [("match", -760), ("miss_a", -420)])
def test_latch_start_fails_on_a_swapped_sign(decision, line):
    values = search_values()
    values[f"raw_line_start_{decision}_mv"] = line
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


# a sentinel's level, and a start a whole nanosecond from sae
@pytest.mark.parametrize("name, value", [("raw_rml_start_match_v", -1), ("raw_sae_to_start_miss_b_ns", 1.4)])
def test_latch_start_fails_out_of_range(name, value):
    values = search_values()
    values[name] = value
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_latch_start_not_found_fails():
    values = measure.parse((CASES / "search_run_no_start.log").read_text())
    with pytest.raises(measure.MeasureError, match="raw_line_start_match_mv"):
        measure.search_figures(values)


def test_latch_start_garbled_fails():
    with pytest.raises(measure.MeasureError, match="raw_rml_start_miss_b_v"):
        measure.parse((CASES / "search_run_garbled.log").read_text())


def test_search_fails_on_a_missing_decision():
    values = search_values()
    del values["raw_time_match_ns"]
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_search_fails_after_a_wrong_decision():
    values = search_values()
    values["raw_decision_errors"] = 1
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


def test_search_fails_on_a_negative_time():
    values = search_values()
    values["raw_time_miss_b_ns"] = -0.2
    with pytest.raises(measure.MeasureError):
        measure.search_figures(values)


# ENERGY

def test_energy_known_answer():
    values = energy_values(crit_miss_one=100, crit_miss_all=80, crit_match=20)
    # 15 missing rows at 100 fJ and one matching row at 20 fJ, over 256 bits
    assert measure.energy_figures(values)["fj_per_bit"] == pytest.approx(1520 / 256)


@pytest.mark.parametrize("one, every", [(100, 80), (80, 100)])
def test_energy_takes_the_costlier_miss_in_both_orders(one, every):
    values = energy_values(crit_miss_one=one, crit_miss_all=every, crit_match=0)
    assert measure.energy_figures(values)["row_miss_fj"] == pytest.approx(100)


def test_energy_counts_the_periphery_once_and_scales_the_cells():
    values = energy_values(ctrl_match=512, sl_miss_one=256, rep_miss_all=256,
                           cell_match=31, oth_match=10000)
    # the other sense rows are not counted; 31 cells stand for 256
    assert measure.energy_figures(values)["fj_per_bit"] == pytest.approx((1024 + 256) / 256)


def test_energy_parts_add_up_to_the_search():
    values = energy_values(ctrl_match=1000, sl_miss_all=2000, rep_match=400, wr_miss_one=2,
                           cell_miss_one=62, crit_miss_all=300, crit_match=100)
    figures = measure.energy_figures(values)
    assert figures["cells_fj"] == pytest.approx(512)
    assert figures["write_drivers_fj"] == pytest.approx(2)
    parts = ("control_fj", "search_lines_fj", "replica_fj", "write_drivers_fj", "cells_fj")
    whole = sum(figures[name] for name in parts) + 15 * figures["row_miss_fj"] + figures["row_match_fj"]
    assert whole == pytest.approx(figures["pj_per_search"] * 1000)


@pytest.mark.parametrize("first, second", [(300, 500), (500, 300)])
def test_energy_takes_the_costliest_periphery_search_in_both_orders(first, second):
    values = energy_values(ctrl_miss_one=first, ctrl_match=second)
    assert measure.energy_figures(values)["control_fj"] == pytest.approx(500)


def test_energy_fails_on_a_missing_supply():
    values = energy_values()
    del values["raw_e_sl_match_fj"]
    with pytest.raises(measure.MeasureError):
        measure.energy_figures(values)


def test_energy_fails_on_no_energy():
    with pytest.raises(measure.MeasureError):
        measure.energy_figures(energy_values())


# LOG READING

def test_parse_rejects_a_garbled_value():
    with pytest.raises(measure.MeasureError):
        measure.parse("raw_time_match_ns = 1.2.3\n")


def test_parse_rejects_a_line_it_cannot_read():
    with pytest.raises(measure.MeasureError):
        measure.parse("raw_time_match_ns =\n")


def test_parse_rejects_a_value_printed_twice():
    with pytest.raises(measure.MeasureError):
        measure.parse("raw_sl_match_ns = 1\nraw_sl_match_ns = 2\n")


def test_parse_rejects_not_a_number():
    with pytest.raises(measure.MeasureError):
        measure.parse("raw_margin_match_mv = nan\n")


def test_command_prints_figures_and_fails_without_a_log(tmp_path):
    script = ROOT / "bench" / "measure.py"
    done = subprocess.run([sys.executable, script, "search", CASES / "search_run.log"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "time_ns = 1.57" in done.stdout
    missing = subprocess.run([sys.executable, script, "search", tmp_path / "run.log"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    assert missing.stdout == ""
