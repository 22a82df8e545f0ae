import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import march  # noqa: E402

CASES = ROOT / "tests" / "cases"
ELEMENTS = {"INIT_ZERO": 0, "ONES_UP": 1, "FLIP_ONES": 2, "ZEROS_DOWN": 3, "FLIP_ZEROS": 4}


def case(name):
    return (CASES / name).read_text()


def stuck_miss(text=None):
    text = case("march_run_stuck_miss.log") if text is None else text
    return march.parse_run(text, "stuck_miss", 10, 0, "normal", 2.5, march.failing(10, 0, "ONES_UP"), ELEMENTS)


# DEFECT RUNS

def test_clean_run_known_answer():
    report = march.parse_run(case("march_run_clean.log"), "none", 0, 0, "normal", 2.5, None, ELEMENTS)
    assert report["wrong"] is False
    assert report["pass"] == "1"
    assert report["cycles"] == 1284
    assert report["stacks"] == 512
    assert report["latest_match_ns"] == pytest.approx(1.380)


def test_defect_run_known_answer():
    report = stuck_miss()
    assert report["wrong"] is False
    assert report["fail_entry"] == "1010"
    assert report["cycles"] == 57


def test_entry_read_msb_first():
    text = case("march_run_stuck_miss.log").replace("fail_entry=1010", "fail_entry=0101")
    assert stuck_miss(text)["wrong"] is True


def test_column_fault_known_answer():
    expected = march.failing(0, 1, "FLIP_ONES", 9)
    report = march.parse_run(case("march_run_key_stuck_one.log"), "key_stuck_one", 0, 9, "normal", 2.5,
                             expected, ELEMENTS)
    assert report["wrong"] is False
    assert report["fail_bit"] == "1001"


@pytest.mark.parametrize("old, new", [
    ("fail_multiple=1", "fail_multiple=0"),
    ("fail_bit=1001", "fail_bit=0110"),
    ("fail_bit=1001", "fail_bit=0000"),
    ("fail_entry=0000", "fail_entry=1000"),
    ("fail_element=0010", "fail_element=0001"),
    ("fail_element=0010", "fail_element=0100"),
])
def test_wrong_column_fault_reports(old, new):
    text = case("march_run_key_stuck_one.log").replace(old, new)
    report = march.parse_run(text, "key_stuck_one", 0, 9, "normal", 2.5, march.failing(0, 1, "FLIP_ONES", 9),
                             ELEMENTS)
    assert report["wrong"] is True


def test_single_fail_reported_as_multiple_is_wrong():
    text = case("march_run_weak_one.log").replace("fail_multiple=0", "fail_multiple=1")
    report = march.parse_run(text, "weak_one", 15, 0, "normal", 2.5, march.failing(15, 0, "FLIP_ONES"), ELEMENTS)
    assert report["wrong"] is True


def test_weak_stack_known_answer():
    report = march.parse_run(case("march_run_weak_one.log"), "weak_one", 15, 0, "normal", 2.5,
                             march.failing(15, 0, "FLIP_ONES"), ELEMENTS)
    assert report["wrong"] is False
    assert report["fail_entry"] == "1111"


def test_late_match_at_speed_known_answer():
    report = march.parse_run(case("march_run_late_at_speed.log"), "late_match", 0, 0, "at_speed", 3.0,
                             march.failing(0, 1, "ONES_UP"), ELEMENTS)
    assert report["wrong"] is False
    assert report["latest_match_ns"] == pytest.approx(3.311)


def test_late_match_that_passes_at_speed_is_wrong():
    text = case("march_run_late_at_speed.log").replace("pass=0", "pass=1")
    report = march.parse_run(text, "late_match", 0, 0, "at_speed", 3.0, march.failing(0, 1, "ONES_UP"), ELEMENTS)
    assert report["wrong"] is True


@pytest.mark.parametrize("old, new", [
    ("pass=0", "pass=1"),
    ("done=1", "done=0"),
    ("pass=0", "pass=x"),
    ("done=1", "done=z"),
    ("fail_entry=1010", "fail_entry=1x10"),
    ("fail_multiple=0", "fail_multiple=x"),
    ("fail_element=0001", "fail_element=000z"),
    ("fail_bit=0000", "fail_bit=x000"),
])
def test_wrong_defect_reports(old, new):
    text = case("march_run_stuck_miss.log").replace(old, new)
    assert stuck_miss(text)["wrong"] is True


def test_clean_run_that_fails_is_wrong():
    text = case("march_run_clean.log").replace("pass=1", "pass=0")
    assert march.parse_run(text, "none", 0, 0, "normal", 2.5, None, ELEMENTS)["wrong"] is True


@pytest.mark.parametrize("old, new", [
    ("fail_entry=0000", "fail_entry=xxxx"),
    ("fail_multiple=0", "fail_multiple=x"),
    ("fail_element=0000", "fail_element=xxxx"),
    ("fail_bit=0000", "fail_bit=0z00"),
])
def test_clean_run_with_an_unknown_report_is_wrong(old, new):
    text = case("march_run_clean.log").replace(old, new)
    assert march.parse_run(text, "none", 0, 0, "normal", 2.5, None, ELEMENTS)["wrong"] is True


@pytest.mark.parametrize("defect, entry, bit, mode, high", [
    ("stuck_miss", 15, 0, "normal", 2.5),
    ("stuck_match", 10, 0, "normal", 2.5),
    ("stuck_miss", 10, 3, "normal", 2.5),
    ("stuck_miss", 10, 0, "at_speed", 2.5),
    ("stuck_miss", 10, 0, "normal", 3.0),
])
def test_report_of_another_run_fails(defect, entry, bit, mode, high):
    with pytest.raises(march.MarchError):
        march.parse_run(case("march_run_stuck_miss.log"), defect, entry, bit, mode, high,
                        march.failing(entry, 0, "ONES_UP"), ELEMENTS)


def test_expected_element_missing_from_the_rtl_fails():
    with pytest.raises(march.MarchError):
        march.parse_run(case("march_run_stuck_miss.log"), "stuck_miss", 10, 0, "normal", 2.5,
                        march.failing(10, 0, "ONES_UP"), {"INIT_ZERO": 0})


def test_missing_run_line_fails():
    with pytest.raises(march.MarchError):
        stuck_miss(case("march_run_missing.log"))


def test_garbled_run_line_fails():
    with pytest.raises(march.MarchError):
        stuck_miss(case("march_run_garbled.log"))


def test_repeated_run_line_fails():
    with pytest.raises(march.MarchError):
        stuck_miss(case("march_run_stuck_miss.log") * 2)


# MARCH ELEMENTS FROM THE RTL

def test_elements_known_answer():
    text = ("  localparam logic [3:0] INIT_ZERO     = 4'd0;   // write only\n"
            "  localparam logic [3:0] FLIP_ONES     = 4'd2;\n"
            "  localparam logic [3:0] FINISH        = 4'd10;\n")
    assert march.elements(text) == {"INIT_ZERO": 0, "FLIP_ONES": 2, "FINISH": 10}


def test_elements_of_the_self_test():
    table = march.elements((ROOT / "rtl" / "tcam_march.sv").read_text())
    for name, number in ELEMENTS.items():
        assert table[name] == number
    for defect, entry, bit, mode, expected in march.RUNS:
        if expected is not None:
            assert expected["element"] in table


@pytest.mark.parametrize("text", [
    "",
    "  localparam logic [3:0] ONES_UP = 4'd1;\n  localparam logic [3:0] FLIP_ONES = 4'd1;\n",
])
def test_missing_or_ambiguous_elements_fail(text):
    with pytest.raises(march.MarchError):
        march.elements(text)


# RESET TEST

def test_reset_known_answer():
    report = march.parse_reset(case("march_reset.log").replace("unknown=0", "unknown=7"), "normal")
    assert report["unknown"] == 7
    assert report["samples"] == 1698
    assert report["wrong"] is False


@pytest.mark.parametrize("old, new", [
    ("pass=1", "pass=0"),
    ("fail_entry=0000", "fail_entry=00x0"),
    ("fail_multiple=0", "fail_multiple=x"),
    ("fail_element=0000", "fail_element=zzzz"),
    ("fail_bit=0000", "fail_bit=x000"),
])
def test_wrong_reset_reports(old, new):
    assert march.parse_reset(case("march_reset.log").replace(old, new), "normal")["wrong"] is True


def test_reset_of_another_mode_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_reset.log"), "at_speed")


def test_reset_without_samples_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_reset.log").replace("samples=1698", "samples=0"), "normal")


def test_garbled_reset_line_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_reset_garbled.log"), "normal")


def test_missing_reset_line_fails():
    with pytest.raises(march.MarchError):
        march.parse_reset(case("march_run_clean.log"), "normal")


# RUN LIST

def test_runs_hold_the_planted_cases():
    runs = {(defect, entry, bit, mode[0]): expected for defect, entry, bit, mode, expected in march.RUNS}
    assert runs[("weak_one", 15, 0, "normal")] == march.failing(15, 0, "FLIP_ONES", 0)
    assert runs[("late_match", 0, 0, "normal")] is None
    assert runs[("half_one", 15, 0, "normal")] is None
    assert runs[("late_match", 0, 0, "at_speed")]["multiple"] == 1
    assert any(defect == "key_stuck_one" and expected["multiple"] == 1 for defect, _, _, _, expected in march.RUNS)
    assert any(defect == "x_first" and expected["entry"] != 0 for defect, _, _, _, expected in march.RUNS)
    assert march.AT_SPEED[1] <= 3.0
    assert runs[("faint_one", 15, 0, "normal")] == march.failing(15, 0, "FLIP_ONES", 0)
    assert runs[("faint_zero", 0, 0, "normal")] == march.failing(0, 0, "FLIP_ZEROS", 0)


def test_listed_misses_are_planted_defects_that_must_fail():
    # A listed miss moves a wrong report out of failures, so it may only be a run
    # that expects a failure report, never a clean or must-pass run.
    runs = {(defect, entry, bit, mode[0]): expected for defect, entry, bit, mode, expected in march.RUNS}
    for key in march.LISTED_MISSES | march.QUARTER_STACKS:
        assert key in runs and runs[key] is not None, key
    assert {key[0] for key in march.QUARTER_STACKS} == {"weak_one", "weak_zero"}


# ZERO-DELAY RUN
# A chip simulation without delays changes the macro's pins at the clock edge
# itself. With the model's setup and hold check off, the march passes there; with
# it on, every access breaks the hold and the march cannot pass.

def zero_delay_march(tmp_path, plusargs):
    image = tmp_path / "march.vvp"
    march.run(["iverilog", "-g2012", "-Ptcam_march_tb.PIN_DELAY=0", "-o", str(image)] + march.MARCH_SOURCES)
    output = march.run(["vvp", "-n", str(image), "+defect=none", "+entry=0", "+bit=0", "+mode=normal",
                        "+high=2.5"] + plusargs)
    elements = march.elements((ROOT / "rtl" / "tcam_march.sv").read_text())
    return march.parse_run(output, "none", 0, 0, "normal", 2.5, None, elements)


def test_march_at_zero_delay_passes_with_the_check_off(tmp_path):
    report = zero_delay_march(tmp_path, ["+tcam_no_timing_check"])
    assert not report["wrong"] and report["pass"] == "1" and report["stacks"] == march.STACKS, report


def test_march_at_zero_delay_does_not_pass_with_the_check_on(tmp_path):
    report = zero_delay_march(tmp_path, [])
    assert report["pass"] != "1", report


# SLOW-CORNER RUNS

def test_slow_runs_are_the_clean_run_and_the_quarter_current_stacks():
    keys = [(defect, entry, bit, mode[0]) for defect, entry, bit, mode, _ in march.SLOW_RUNS]
    assert keys[0] == ("none", 0, 0, "normal") and march.SLOW_RUNS[0][4] is None
    assert set(keys[1:]) == march.QUARTER_STACKS and len(keys) == 6
    assert all(expected is not None for *_, expected in march.SLOW_RUNS[1:])


def test_model_line_known_answer_and_missing():
    assert march.model_vdd("x\nmarch_model vdd=1.620 c_ml=4.3019e-14 c_rml=8.0155e-14\n") == pytest.approx(1.62)
    with pytest.raises(march.MarchError):
        march.model_vdd("march_run defect=none\n")
    with pytest.raises(march.MarchError):
        march.model_vdd("march_model vdd=1.62V c_ml=4e-14 c_rml=8e-14\n")


def test_quarter_stack_is_reported_on_the_model_at_tt(tmp_path):
    image = tmp_path / "march.vvp"
    march.run(["iverilog", "-g2012", "-o", str(image)] + march.MARCH_SOURCES)
    output = march.run(["vvp", "-n", str(image), "+defect=weak_zero", "+entry=0", "+bit=0", "+mode=normal",
                        "+high=2.5"])
    elements = march.elements((ROOT / "rtl" / "tcam_march.sv").read_text())
    report = march.parse_run(output, "weak_zero", 0, 0, "normal", 2.5, march.failing(0, 0, "FLIP_ZEROS", 0),
                             elements)
    assert not report["wrong"], report


def test_quarter_stack_is_reported_on_the_model_at_ss(tmp_path):
    image = tmp_path / "march_ss.vvp"
    march.run(["iverilog", "-g2012", f'-DTCAM_MODEL_PARAMS="{march.SLOW_PARAMS}"', "-o", str(image)]
              + march.MARCH_SOURCES)
    output = march.run(["vvp", "-n", str(image), "+defect=weak_one", "+entry=15", "+bit=0", "+mode=normal",
                        "+high=2.5"])
    assert march.model_vdd(output) == pytest.approx(march.SLOW_VDD)
    elements = march.elements((ROOT / "rtl" / "tcam_march.sv").read_text())
    report = march.parse_run(output, "weak_one", 15, 0, "normal", 2.5, march.failing(15, 0, "FLIP_ONES", 0),
                             elements)
    assert not report["wrong"], report
