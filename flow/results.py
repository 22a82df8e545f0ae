import json
import math
import pathlib
import re
import sys

DESIGN = "sky130hd/tcam_march/base"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# ROUTING

def route_violations(route_log, drc_report):
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != final:
        raise FlowError(f"the route log ends with {final} violations, its report lists {listed}")
    return final


def antenna_violations(check_log):
    nets = int(single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", check_log, "antenna nets"))
    single(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", check_log, "antenna pins")
    return nets


# TIMING

MODES = ("normal", "at_speed")
VIEWS = ("slow", "fast")


def worst_slack(sta_log, mode):
    problems = re.findall(r"^(?:Warning|Error)\b.*$", sta_log, re.MULTILINE)
    if problems:
        raise FlowError(f"the timing session reported: {problems[0]}")
    logged_mode = single(r"^MODE (\S+)$", sta_log, "mode")
    if logged_mode != mode:
        raise FlowError(f"the {mode} timing session was run in {logged_mode} mode")
    missing = int(single(r"^unannotated loaded drivers (\d+)$", sta_log, "parasitic annotation"))
    if missing:
        raise FlowError(f"{missing} loaded drivers have no parasitics")
    slacks = []
    for label, check in (("SETUP", "max"), ("HOLD", "min")):
        text = single(rf"^{label}\nworst slack {check} (\S+)$", sta_log, f"{label.lower()} slack")
        slacks.append(number(text, f"{label.lower()} slack"))

    # The falling-edge capture is timed at speed and a false path in normal mode.
    falling = single(r"^FALLING CAPTURE (none|slack \S+)$", sta_log, "falling-edge capture")
    if mode == "normal" and falling != "none":
        raise FlowError(f"the falling-edge capture is timed in normal mode ({falling})")
    if mode == "at_speed":
        if falling == "none":
            raise FlowError("the falling-edge capture is not timed at speed")
        number(falling.split()[1], "falling-edge capture slack")
    return min(slacks)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}: no constrained path")
    return value


# SUMMARY

def summary(metrics, flow_time):
    try:
        figures = json.loads(metrics)
        cells = figures["finish__design__instance__count__stdcell"]
        area = figures["finish__design__instance__area__stdcell"]
        core = figures["finish__design__core__area"]
        wall, user, system = (float(word) for word in flow_time.split()[-3:])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"flow summary unreadable: {error!r}") from None
    return (f"flow: {cells} cells (taps, no fill), {area:.0f} um^2 of cells in a core of {core:.0f} um^2, "
            f"{wall:.0f} s wall, {user + system:.0f} s CPU")


def main(run):
    orfs = run / "orfs"
    violations = route_violations(read(orfs / "logs" / DESIGN / "5_2_route.log"),
                                  read(orfs / "reports" / DESIGN / "5_route_drc.rpt"))
    violations += antenna_violations(read(run / "final_antennas.log"))
    slacks = {(mode, view): worst_slack(read(run / f"sta_{mode}_{view}.log"), mode)
              for view in VIEWS for mode in MODES}
    print(summary(read(orfs / "logs" / DESIGN / "6_report.json"), read(run / "flow_time.txt")))
    print(f"violations = {violations}")
    for view in VIEWS:
        print(f"slack_{view}_ns = {min(slacks[mode, view] for mode in MODES):.4f}")
    for view in VIEWS:
        for mode in MODES:
            print(f"slack_{view}_{mode}_ns = {slacks[mode, view]:.4f}")


if __name__ == "__main__":
    try:
        main(pathlib.Path(sys.argv[1]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
