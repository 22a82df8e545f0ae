import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import march  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# DEFECT RUNS

def test_clean_run_known_answer():
    report = march.parse_run(case("march_run_clean.log"), "none", 0, 0)
    assert report["wrong"] is False
    assert report["pass"] == "1"
    assert report["cycles"] == 1219


def test_defect_run_known_answer():
    report = march.parse_run(case("march_run_stuck_miss.log"), "stuck_miss", 10, 0)
    assert report["wrong"] is False
    assert report["fail_entry"] == "1010"
    assert report["cycles"] == 56


def test_entry_read_msb_first():
    text = case("march_run_stuck_miss.log").replace("fail_entry=1010", "fail_entry=0101")
    assert march.parse_run(text, "stuck_miss", 10, 0)["wrong"] is True


@pytest.mark.parametrize("old, new", [
    ("pass=0", "pass=1"),
    ("done=1", "done=0"),
    ("pass=0", "pass=x"),
    ("done=1", "done=z"),
    ("fail_entry=1010", "fail_entry=1x10"),
])
def test_wrong_defect_reports(old, new):
    text = case("march_run_stuck_miss.log").replace(old, new)
    assert march.parse_run(text, "stuck_miss", 10, 0)["wrong"] is True


def test_clean_run_that_fails_is_wrong():
    text = case("march_run_clean.log").replace("pass=1", "pass=0")
    assert march.parse_run(text, "none", 0, 0)["wrong"] is True


def test_clean_run_with_unknown_entry_is_wrong():
    text = case("march_run_clean.log").replace("fail_entry=0000", "fail_entry=xxxx")
    assert march.parse_run(text, "none", 0, 0)["wrong"] is True


def test_report_of_another_run_fails():
    with pytest.raises(march.MarchError):
        march.parse_run(case("march_run_stuck_miss.log"), "stuck_miss", 15, 0)
    with pytest.raises(march.MarchError):
        march.parse_run(case("march_run_stuck_miss.log"), "stuck_match", 10, 0)


def test_missing_run_line_fails():
    with pytest.raises(march.MarchError):
        march.parse_run(case("march_run_missing.log"), "stuck_miss", 10, 0)


def test_garbled_run_line_fails():
    with pytest.raises(march.MarchError):
        march.parse_run(case("march_run_garbled.log"), "stuck_miss", 10, 0)


def test_repeated_run_line_fails():
    text = case("march_run_stuck_miss.log") * 2
    with pytest.raises(march.MarchError):
        march.parse_run(text, "stuck_miss", 10, 0)


# RESET TEST

def test_reset_known_answer():
    report = march.parse_reset(case("march_reset.log").replace("unknown=0", "unknown=7"))
    assert report["unknown"] == 7
    assert report["samples"] == 1634
    assert report["wrong"] is False


def test_reset_run_that_fails_is_wrong():
    assert march.parse_reset(case("march_reset.log").replace("pass=1", "pass=0"))["wrong"] is True


def test_reset_without_samples_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_reset.log").replace("samples=1634", "samples=0"))


def test_garbled_reset_line_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_reset_garbled.log"))


def test_missing_reset_line_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_run_clean.log"))
