import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import results  # noqa: E402

CASES = ROOT / "tests" / "cases"
DESIGN = "sky130hd/tcam_march/base"

RUN_FILES = {
    f"orfs/logs/{DESIGN}/5_2_route.log": "flow_route.log",
    f"orfs/reports/{DESIGN}/5_route_drc.rpt": "flow_route_drc.rpt",
    f"orfs/logs/{DESIGN}/6_report.json": "flow_6_report.json",
    "final_antennas.log": "flow_antennas.log",
    "sta_normal_slow.log": "flow_sta_normal_slow.log",
    "sta_normal_fast.log": "flow_sta_normal_fast.log",
    "sta_at_speed_slow.log": "flow_sta_at_speed_slow.log",
    "sta_at_speed_fast.log": "flow_sta_at_speed_fast.log",
    "flow_time.txt": "flow_time.txt",
}


def case(name):
    return (CASES / name).read_text()


def make_run(tmp_path, **replaced):
    for path, name in RUN_FILES.items():
        text = replaced.get(name, case(name))
        if text is None:
            continue
        target = tmp_path / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return tmp_path


def sta_log(setup, hold, mode="normal", falling=None):
    if falling is None:
        falling = "none" if mode == "normal" else "slack 0.5000"
    return (f"MODE {mode}\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
            "unannotated loaded drivers 0\n"
            f"SETUP\nworst slack max {setup}\nHOLD\nworst slack min {hold}\nFALLING CAPTURE {falling}\n")


# WHOLE RUN

def test_known_answer(tmp_path, capsys):
    results.main(make_run(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[-7:] == ["violations = 8", "slack_slow_ns = -1.1838", "slack_fast_ns = 0.0312",
                          "slack_slow_normal_ns = -1.1838", "slack_slow_at_speed_ns = 0.2051",
                          "slack_fast_normal_ns = 0.0469", "slack_fast_at_speed_ns = 0.0312"]
    assert "425 cells (taps, no fill)" in lines[0] and "core of 6277 um^2" in lines[0]
    assert "90 s wall, 117 s CPU" in lines[0]


@pytest.mark.parametrize("normal, at_speed, worst", [
    ("0.3000", "0.1000", "0.1000"),
    ("0.1000", "0.3000", "0.1000"),
    ("-0.2000", "0.4000", "-0.2000"),
    ("0.4000", "-0.2000", "-0.2000"),
])
def test_worst_of_both_modes_in_both_orders(tmp_path, capsys, normal, at_speed, worst):
    run = make_run(tmp_path, **{"flow_sta_normal_slow.log": sta_log(normal, "1.0"),
                                "flow_sta_at_speed_slow.log": sta_log(at_speed, "1.0", "at_speed")})
    results.main(run)
    lines = capsys.readouterr().out.splitlines()
    assert f"slack_slow_ns = {worst}" in lines
    assert f"slack_slow_normal_ns = {normal}" in lines
    assert f"slack_slow_at_speed_ns = {at_speed}" in lines


def test_swapped_mode_logs_fail(tmp_path):
    run = make_run(tmp_path, **{"flow_sta_normal_fast.log": case("flow_sta_at_speed_fast.log"),
                                "flow_sta_at_speed_fast.log": case("flow_sta_normal_fast.log")})
    with pytest.raises(results.FlowError):
        results.main(run)


@pytest.mark.parametrize("name", sorted(RUN_FILES.values()))
def test_a_missing_file_fails(tmp_path, name):
    with pytest.raises(results.FlowError):
        results.main(make_run(tmp_path, **{name: None}))


def test_command_exits_non_zero_on_a_missing_report(tmp_path):
    run = make_run(tmp_path, **{"flow_sta_at_speed_fast.log": None})
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "results.py"), str(run)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "slack_fast_ns" not in done.stdout


# ROUTING

def test_route_violations_known_answer():
    assert results.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 6


def test_clean_route_is_zero():
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert results.route_violations(log, "") == 0


def test_route_log_without_a_count_fails():
    with pytest.raises(results.FlowError):
        results.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_report_that_disagrees_with_the_log_fails():
    report = case("flow_route_drc.rpt")
    shortened = report[:report.rindex("violation type:")]
    with pytest.raises(results.FlowError):
        results.route_violations(case("flow_route.log"), shortened)


def test_antenna_known_answer():
    assert results.antenna_violations(case("flow_antennas.log")) == 2


@pytest.mark.parametrize("text", [
    "[INFO ANT-0002] Found 2 net violations.\n",
    "[INFO ANT-0001] Found 3 pin violations.\n",
    "[INFO ANT-0002] Found two net violations.\n[INFO ANT-0001] Found 3 pin violations.\n",
])
def test_garbled_antenna_log_fails(text):
    with pytest.raises(results.FlowError):
        results.antenna_violations(text)


# TIMING

def test_negative_slack_stays_negative():
    assert results.worst_slack(case("flow_sta_normal_slow.log"), "normal") == pytest.approx(-1.1838)


def test_hold_bound_slack_known_answer():
    assert results.worst_slack(case("flow_sta_normal_fast.log"), "normal") == pytest.approx(0.0469)
    assert results.worst_slack(case("flow_sta_at_speed_fast.log"), "at_speed") == pytest.approx(0.0312)


def test_at_speed_setup_known_answer():
    assert results.worst_slack(case("flow_sta_at_speed_slow.log"), "at_speed") == pytest.approx(0.2051)


@pytest.mark.parametrize("setup, hold, worst", [
    ("-0.2500", "0.1000", -0.25),
    ("0.1000", "-0.2500", -0.25),
    ("1.5000", "0.3000", 0.3),
    ("0.3000", "1.5000", 0.3),
])
@pytest.mark.parametrize("mode", results.MODES)
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, worst, mode):
    assert results.worst_slack(sta_log(setup, hold, mode), mode) == pytest.approx(worst)


@pytest.mark.parametrize("text, mode", [
    (sta_log("0.5", "0.2", "normal"), "at_speed"),
    (sta_log("0.5", "0.2", "at_speed"), "normal"),
    (sta_log("0.5", "0.2", "normal", "slack 0.3000"), "normal"),
    (sta_log("0.5", "0.2", "at_speed", "none"), "at_speed"),
    (sta_log("0.5", "0.2", "at_speed", "slack INF"), "at_speed"),
    (sta_log("0.5", "0.2", "at_speed", "slack 0.3.1"), "at_speed"),
    (sta_log("0.5", "0.2", "at_speed").replace("FALLING CAPTURE slack 0.5000\n", ""), "at_speed"),
    (sta_log("0.5", "0.2", "normal").replace("FALLING CAPTURE none\n", ""), "normal"),
    (sta_log("0.5", "0.2").replace("MODE normal\n", ""), "normal"),
    (sta_log("0.5", "0.2") + "MODE normal\n", "normal"),
])
def test_wrong_or_missing_mode_fails(text, mode):
    with pytest.raises(results.FlowError):
        results.worst_slack(text, mode)


@pytest.mark.parametrize("text", [
    sta_log("0.5", "0.2").replace("HOLD\nworst slack min 0.2\n", ""),
    sta_log("0.5", "0.2").replace("SETUP\n", ""),
    sta_log("INF", "0.2"),
    sta_log("0.5", "0.2.1"),
    sta_log("0.5", "0.2") + "SETUP\nworst slack max -0.4\n",
    sta_log("0.5", "0.2").replace("drivers 0", "drivers 2"),
    sta_log("0.5", "0.2").replace("unannotated loaded drivers 0\n", ""),
    "Warning 366: constraint.sdc line 32, port 'done' not found.\n" + sta_log("0.5", "0.2"),
    "Warning: There are 17 output ports missing set_output_delay.\n" + sta_log("0.5", "0.2"),
    "",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(results.FlowError):
        results.worst_slack(text, "normal")


# SUMMARY

@pytest.mark.parametrize("metrics, flow_time", [
    ("{", "89.85 105.88 11.56"),
    ('{"finish__design__core__area": 6277.27}', "89.85 105.88 11.56"),
    (case("flow_6_report.json"), "Command terminated by signal 9"),
])
def test_garbled_summary_fails(metrics, flow_time):
    with pytest.raises(results.FlowError):
        results.summary(metrics, flow_time)
