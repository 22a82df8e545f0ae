import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sample_folders(tmp_path, bench, logs):
    for sample, log in enumerate(logs, start=1):
        folder = tmp_path / "spec" / bench / f"ss_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "run.log")
    (tmp_path / "spec" / "values.csv").write_text((CASES / "crossings_values_empty.csv").read_text())
    return tmp_path


def outcome_of(bench, samples):
    return crossings.Outcome(crossings.Case("trial", "ss", bench, "ss", samples=samples), "")


def figure(outcome, name):
    found = [one for one in outcome.figures if one.name == name]
    assert len(found) == 1
    return found[0]


# VALUES.CSV

def test_csv_known_answer():
    assert crossings.csv_value(CASES / "crossings_values.csv", "search_time") == pytest.approx(2.41735, rel=1e-6)
    assert crossings.csv_value(CASES / "crossings_values.csv", "no_false_miss") == 0


@pytest.mark.parametrize("table, row", [
    ("crossings_values_empty.csv", "search_time"),
    ("crossings_values.csv", "function"),
    ("crossings_values_garbled.csv", "search_time"),
    ("crossings_values_garbled.csv", "no_false_miss"),
    ("crossings_values_garbled.csv", "function"),
    ("crossings_missing.csv", "search_time"),
    ("crossings_post.log", "search_time"),
])
def test_csv_missing_or_garbled_raises(table, row):
    with pytest.raises(crossings.FigureError):
        crossings.csv_value(CASES / table, row)


# RUN LOGS

def test_log_known_answer():
    log = CASES / "crossings_post.log"
    assert crossings.log_file_value(log, "time_ns") == pytest.approx(2.41735, rel=1e-6)
    assert crossings.log_file_value(log, "margin_miss_mv") == pytest.approx(-37.25)
    assert crossings.log_file_value(log, "precharge_ns") == pytest.approx(0.871)
    assert crossings.log_file_value(log, "precharge_done_ns") == pytest.approx(3.904)


def test_log_takes_the_exact_name():
    log = CASES / "crossings_discriminate_b.log"
    assert crossings.log_file_value(log, "errors") == 2
    assert crossings.log_file_value(log, "start_errors") == 1


@pytest.mark.parametrize("name", ["margin_miss_mv", "precharge_ns", "precharge_done_ns", "clk_to_sl_ns"])
def test_log_missing_or_garbled_raises(name):
    with pytest.raises(crossings.FigureError):
        crossings.log_file_value(CASES / "crossings_post_garbled.log", name)


def test_log_missing_file_raises():
    with pytest.raises(crossings.FigureError):
        crossings.log_file_value(CASES / "crossings_missing.log", "time_ns")


# WORST AND SPREAD

@pytest.mark.parametrize("values", [[251.7, -12.5, 300.0], [300.0, -12.5, 251.7]])
def test_smallest_in_either_order(values):
    assert crossings.smallest(values) == -12.5


def test_smallest_of_nothing_raises():
    with pytest.raises(crossings.FigureError):
        crossings.smallest([])


def test_spread_known_answer():
    mean, sigma, least, most = crossings.spread([-12.5, 7.5, 20.5])
    assert mean == pytest.approx(15.5 / 3)
    assert sigma == pytest.approx(16.62328, rel=1e-5)
    assert (least, most) == (-12.5, 20.5)


@pytest.mark.parametrize("values", [[], [4.0]])
def test_spread_of_too_few_raises(values):
    with pytest.raises(crossings.FigureError):
        crossings.spread(values)


# MET OR MISSED

@pytest.mark.parametrize("value, result", [(2.99, "met"), (3.0, "met"), (3.01, "missed"), (6.0, "missed")])
def test_verdict_against_a_limit(value, result):
    assert crossings.verdict(value, crossings.SEARCH_TIME) == result


@pytest.mark.parametrize("value, result", [(301, "met"), (300, "met"), (299, "missed"), (-301, "missed")])
def test_verdict_against_an_aim(value, result):
    assert crossings.verdict(value, crossings.MARGIN) == result


@pytest.mark.parametrize("value", [None, float("nan"), "0"])
def test_verdict_without_a_figure_raises(value):
    with pytest.raises(crossings.FigureError):
        crossings.verdict(value, crossings.NO_ERRORS)


# WHOLE CASES

def search_run(tmp_path, values, summary):
    """The figures of one search run folder with the given values.csv."""
    run = tmp_path / "spec" / "search" / "ss_temp_85.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / "crossings_post.log", run / "post.log")
    shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    outcome = outcome_of("search", 0)
    crossings.single_figures(outcome, tmp_path, summary)
    return outcome


def test_single_run_figures(tmp_path):
    outcome = search_run(tmp_path, "crossings_values.csv", "search ss temp=85.0: time_ns=2.4174")
    assert not outcome.failures
    assert figure(outcome, "time_ns").value == pytest.approx(2.41735, rel=1e-6)
    assert figure(outcome, "time_ns").result == "met"
    assert figure(outcome, "margin_miss_mv").result == "missed"
    assert figure(outcome, "precharge_ns").result == "met"


def test_single_run_that_signoff_voided_fails(tmp_path):
    outcome = search_run(tmp_path, "crossings_values_empty.csv",
                         "search ss temp=85.0: ngspice: timestep too small; see run.log")
    assert "timestep too small" in outcome.failures[0]
    assert all(one.value is None and one.result == "failed" for one in outcome.figures)


def test_offset_samples(tmp_path):
    logs = ["crossings_offset_a.log", "crossings_offset_noflip.log", "crossings_offset_b.log", "crossings_offset_c.log"]
    out = sample_folders(tmp_path, "offset", logs)
    outcome = outcome_of("offset", 4)
    crossings.mismatch_figures(outcome, out, "offset ss vrml=0.275 mismatch: 1 of 4 runs failed: no line")
    assert figure(outcome, "samples with no figure").value == 1
    assert figure(outcome, "offset_mv mean over 3 samples").value == pytest.approx(15.5 / 3)
    assert figure(outcome, "offset_mv sigma over 3 samples").value == pytest.approx(16.6233, rel=1e-4)
    assert figure(outcome, "offset_mv min").value == -12.5
    assert figure(outcome, "offset_mv max").value == 20.5
    assert len(outcome.failures) == 1 and "sample 2" in outcome.failures[0]


def test_offset_count_disagreeing_with_signoff_fails(tmp_path):
    out = sample_folders(tmp_path, "offset", ["crossings_offset_a.log", "crossings_offset_b.log"])
    outcome = outcome_of("offset", 2)
    crossings.mismatch_figures(outcome, out, "offset ss vrml=0.275 mismatch: 1 of 2 runs failed: ngspice")
    assert any("signoff counts 1" in text for text in outcome.failures)


@pytest.mark.parametrize("logs", [["crossings_discriminate_a.log", "crossings_discriminate_b.log"],
                                  ["crossings_discriminate_b.log", "crossings_discriminate_a.log"]])
def test_discriminate_samples_in_either_order(tmp_path, logs):
    out = sample_folders(tmp_path, "discriminate", logs)
    outcome = outcome_of("discriminate", 2)
    crossings.mismatch_figures(outcome, out, "discriminate sf mismatch: errors=0..2")
    assert not outcome.failures
    assert figure(outcome, "wrong decisions over 2 samples").value == 2
    assert figure(outcome, "wrong decisions over 2 samples").result == "missed"
    assert figure(outcome, "samples with a wrong decision").value == 1
    assert figure(outcome, "smallest margin_0_mv (full match) over 2 samples").value == pytest.approx(1290.4)
    assert figure(outcome, "smallest margin_1_mv (one-bit miss) over 2 samples").value == pytest.approx(-12.5)


def test_samples_without_figures_give_no_zero(tmp_path):
    out = sample_folders(tmp_path, "discriminate", ["crossings_offset_a.log", "crossings_offset_noflip.log"])
    outcome = outcome_of("discriminate", 2)
    crossings.mismatch_figures(outcome, out, "discriminate sf mismatch: 2 of 2 runs failed: no line")
    assert figure(outcome, "samples with no figure").value == 2
    assert figure(outcome, "samples with no figure").result == "failed"
    assert figure(outcome, "sample figures").result == "failed"
    assert not [one for one in outcome.figures if one.name.startswith(("wrong", "smallest"))]
    assert outcome.failures


def test_missing_samples_fail(tmp_path):
    out = sample_folders(tmp_path, "discriminate", ["crossings_discriminate_a.log"])
    outcome = outcome_of("discriminate", 2)
    crossings.mismatch_figures(outcome, out, "discriminate sf mismatch: errors=0")
    assert any("1 sample folders, not 2" in text for text in outcome.failures)


def test_summary_count():
    output = "discriminate sf mismatch: 3 of 100 runs failed: ngspice: x; see y\nrow told_apart, failed"
    assert crossings.failed_in_summary(output, "discriminate") == 3
    assert crossings.failed_in_summary("offset ss mismatch: offset_mv=-1..2", "offset") == 0
    with pytest.raises(crossings.FigureError):
        crossings.failed_in_summary("row offset_sigma, met", "offset")


# RECORD

def test_record_lists_misses_failures_and_what_was_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.md")
    corners = {"ss": {"name": "ss", "process": "ss", "vdd": 1.62, "temp": -40}}
    search = crossings.Case("ss_85c_search", "ss at 85 C", "search", "ss", (("temp", 85),))
    offset = crossings.Case("ss_offset", "ss mismatch", "offset", "ss", (("vrml", 0.29),), 100)
    single = [crossings.Outcome(search, "signoff sim", 60, [
        crossings.Figure("time_ns", 3.2, crossings.SEARCH_TIME, "missed"),
        crossings.Figure("margin_miss_mv", bound=crossings.MARGIN, result="failed", text="no figure, see the summary")],
        ["ngspice: timestep too small"])]
    mismatch = [crossings.Outcome(offset, "signoff sim", 60, [
        crossings.Figure("offset_mv sigma over 100 samples", 21.5, crossings.OFFSET_SIGMA, "missed")])]
    snapshot = {"commit": "abc1234", "changed": ["spice/tcam_sa.spice"], "offset_revision": "def5678", "offset_changed": True}
    crossings.write_record(snapshot, corners, single, mismatch, ["`offset` at ff: no rml level"], 4, 600)
    text = (tmp_path / "crossings.md").read_text()
    assert text.startswith("This file is generated by tools/crossings.py")
    assert "abc1234" in text and "def5678 with uncommitted changes" in text and "schematic" in text
    assert "time_ns = 3.2 ns" in text and "offset_mv sigma over 100 samples = 21.5 mV" in text
    assert "timestep too small" in text and "`offset` at ff: no rml level" in text
    assert "0.29 V at ss" in text
