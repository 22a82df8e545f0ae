#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The testbench comes first so that its timescale also covers the self-test.
MARCH_SOURCES = ["tb/tcam_march_tb.sv", "tb/tcam_defect.sv", "model/tcam16x16.sv", "rtl/tcam_march.sv"]
RESET_SOURCES = ["tb/tcam_march_reset_tb.sv", "model/tcam16x16.sv", "rtl/tcam_march.sv"]

STACKS = 512   # 16 entries x 16 bits x 2 compare stacks

# DEFECT RUNS
# Each run is a defect, its entry and bit, the capture mode with the clock's
# high phase (ns), and the report it must give: None for a pass, else the
# failing entry, the multiple-fail flag, the element and the bit. At speed the
# high phase is the search_time limit, with no capture path in the bench.
# A stack at half current is decided right, so the march must pass it.
NORMAL = ("normal", 2.5)
AT_SPEED = ("at_speed", 3.0)


def failing(entry, multiple, element, bit=0):
    return {"entry": entry, "multiple": multiple, "element": element, "bit": bit}


RUNS = ([("none", 0, 0, NORMAL, None), ("none", 0, 0, AT_SPEED, None)]
        + [("stuck_match", entry, 0, NORMAL, failing(entry, 0, "FLIP_ONES" if entry == 0 else "ONES_UP"))
           for entry in (0, 3, 10, 15)]
        + [("stuck_miss", entry, 0, NORMAL, failing(entry, 0, "ONES_UP")) for entry in (0, 3, 10, 15)]
        + [("dead_word", entry, 0, NORMAL, failing(entry, 0, "FLIP_ONES" if entry == 0 else "ONES_UP"))
           for entry in (0, 3, 10, 15)]
        + [("no_x_cell", entry, bit, NORMAL, failing(entry, 0, "WALK_ZERO_UP", bit))
           for entry, bit in ((0, 0), (3, 13), (10, 6), (15, 15))]
        + [("weak_one", entry, bit, NORMAL, failing(entry, 0, "FLIP_ONES", bit))
           for entry, bit in ((15, 0), (0, 15), (7, 8))]
        + [("weak_zero", entry, bit, NORMAL, failing(entry, 0, "FLIP_ZEROS", bit))
           for entry, bit in ((0, 0), (15, 15))]
        + [("faint_one", entry, bit, NORMAL, failing(entry, 0, "FLIP_ONES", bit))
           for entry, bit in ((15, 0), (0, 15))]
        + [("faint_zero", entry, bit, NORMAL, failing(entry, 0, "FLIP_ZEROS", bit))
           for entry, bit in ((0, 0), (15, 15))]
        + [("half_one", 15, 0, NORMAL, None), ("half_one", 15, 0, AT_SPEED, None)]
        + [("key_stuck_one", 0, bit, NORMAL, failing(0, 1, "FLIP_ONES", bit)) for bit in (0, 9)]
        + [("key_stuck_zero", 0, bit, NORMAL, failing(0, 0, "ONES_UP")) for bit in (0, 9)]
        + [("x_first", entry, 0, mode, failing(entry, 0, "ONES_UP"))
           for entry, mode in ((9, NORMAL), (15, NORMAL), (9, AT_SPEED))]
        + [("late_match", 0, 0, NORMAL, None), ("late_match", 0, 0, AT_SPEED, failing(0, 1, "ONES_UP"))])

# QUARTER-CURRENT STACKS
# A stack at a quarter of a one-bit miss's current must be reported. The model
# reads its line against the replica plus the latch's threshold as the latch
# starts, and with the replica at about 0.37 of a one-bit miss's rate a
# quarter-current stack reads as the miss it is, with the tt parameters and with
# the ss ones.
QUARTER_STACKS = {("weak_one", 15, 0, "normal"), ("weak_one", 0, 15, "normal"), ("weak_one", 7, 8, "normal"),
                  ("weak_zero", 0, 0, "normal"), ("weak_zero", 15, 15, "normal")}

# LISTED MISSES
# Runs whose report is known to be wrong, each counted in listed_misses and not
# in failures, and each in signoff/pending. There are none.
LISTED_MISSES = set()

# SLOW-CORNER RUNS
# The clean march and the quarter-current stacks on the model with its parameters
# at ss (tb/tcam16x16_params_ss.vh, make model-params): a tester screening at
# 1.62 V and -40 C.
SLOW_PARAMS = "tb/tcam16x16_params_ss.vh"
SLOW_VDD = 1.62
SLOW_RUNS = ([("none", 0, 0, NORMAL, None)]
             + [(defect, entry, bit, mode, expected) for defect, entry, bit, mode, expected in RUNS
                if (defect, entry, bit, mode[0]) in QUARTER_STACKS])
MODEL_LINE = re.compile(r"^march_model vdd=(\d+\.\d+) c_ml=(\S+) c_rml=(\S+)$")

RUN_LINE = re.compile(r"^march_run defect=(\w+) entry=(\d+) bit=(\d+) mode=(\w+) high=(\d+\.\d+) "
                      r"done=([01xz]) pass=([01xz]) fail_entry=([01xz]{4}) fail_multiple=([01xz]) "
                      r"fail_element=([01xz]{4}) fail_bit=([01xz]{4}) cycles=(\d+) stacks=(\d+) "
                      r"latest_match=(\d+\.\d+)$")
RESET_LINE = re.compile(r"^march_reset mode=(\w+) samples=(\d+) unknown=(\d+) done=([01xz]) pass=([01xz]) "
                        r"fail_entry=([01xz]{4}) fail_multiple=([01xz]) fail_element=([01xz]{4}) "
                        r"fail_bit=([01xz]{4}) cycles=(\d+)$")
ELEMENT_LINE = re.compile(r"^\s*localparam logic \[3:0\] (\w+)\s*=\s*4'd(\d+);", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"error|march_error|sorry", re.IGNORECASE)


class MarchError(Exception):
    pass


def only_line(text, prefix, pattern):
    """The one line of a simulation's output that starts with prefix, parsed."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise MarchError(f"no {prefix} line in the output")
    if len(lines) > 1:
        raise MarchError(f"{len(lines)} {prefix} lines in the output")
    found = pattern.match(lines[0])
    if not found:
        raise MarchError(f"unreadable line: {lines[0]}")
    return found.groups()


def elements(rtl_text):
    """The self-test's march elements by name, from its RTL."""
    table = {name: int(number) for name, number in ELEMENT_LINE.findall(rtl_text)}
    if not table:
        raise MarchError("no march elements in the self-test's RTL")
    if len(set(table.values())) != len(table):
        raise MarchError("two march elements share a number in the self-test's RTL")
    return table


def known(*fields):
    return all(set(field) <= {"0", "1"} for field in fields)


def parse_run(text, defect, entry, bit, mode, high, expected, element_numbers):
    """The report of one defect run and whether it is wrong."""
    (name, line_entry, line_bit, line_mode, line_high, done, passed, fail_entry, multiple, element,
     fail_bit, cycles, stacks, latest) = only_line(text, "march_run", RUN_LINE)
    if (name, int(line_entry), int(line_bit), line_mode) != (defect, entry, bit, mode) \
            or abs(float(line_high) - high) > 1e-6:
        raise MarchError(f"run of {defect} at entry {entry} bit {bit} in {mode} mode with a {high} ns high "
                         f"phase reports {name} at entry {line_entry} bit {line_bit} in {line_mode} mode with "
                         f"{line_high} ns")

    wrong = done != "1" or not known(passed, fail_entry, multiple, element, fail_bit)
    if not wrong:
        if expected is None:
            wrong = passed != "1"
        else:
            if expected["element"] not in element_numbers:
                raise MarchError(f"no march element {expected['element']} in the self-test")
            wrong = (passed != "0" or int(fail_entry, 2) != expected["entry"]
                     or int(multiple) != expected["multiple"]
                     or int(element, 2) != element_numbers[expected["element"]]
                     or int(fail_bit, 2) != expected["bit"])
    return {"done": done, "pass": passed, "fail_entry": fail_entry, "fail_multiple": multiple,
            "fail_element": element, "fail_bit": fail_bit, "cycles": int(cycles), "stacks": int(stacks),
            "latest_match_ns": float(latest), "wrong": wrong}


def model_vdd(text):
    """The supply of the model that a run printed, which tells its parameter set."""
    (vdd, _, _) = only_line(text, "march_model", MODEL_LINE)
    return float(vdd)


def parse_reset(text, mode):
    """Unknown outputs of the reset test, and whether the run after the second reset is wrong."""
    (line_mode, samples, unknown, done, passed, fail_entry, multiple, element, fail_bit,
     cycles) = only_line(text, "march_reset", RESET_LINE)
    if line_mode != mode:
        raise MarchError(f"reset test in {mode} mode reports {line_mode} mode")
    if int(samples) == 0:
        raise MarchError("the reset test took no sample")
    return {"samples": int(samples), "unknown": int(unknown), "cycles": int(cycles),
            "wrong": done != "1" or passed != "1" or not known(fail_entry, multiple, element, fail_bit)}


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise MarchError(f"{' '.join(command)} exited with {result.returncode}:\n{text}")
    errors = [line for line in text.splitlines() if SIMULATOR_ERROR.search(line)]
    if errors:
        raise MarchError(f"{' '.join(command)} reported:\n" + "\n".join(errors))
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MarchError(f"{tool} is not on PATH")

    # Icarus 12 aborts in the model's forked processes.
    version = re.search(r"version (\d+)", subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout)
    if not version or int(version.group(1)) < 13:
        raise MarchError("the bench needs Icarus Verilog 13 or later")

    for source in set(MARCH_SOURCES + RESET_SOURCES + [SLOW_PARAMS]):
        if not (ROOT / source).is_file():
            raise MarchError(f"{source} is missing")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "march")
    work.mkdir(parents=True, exist_ok=True)
    march_image = str(work / "march.vvp")
    reset_image = str(work / "march_reset.vvp")

    # COMPILE
    run(["iverilog", "-g2012", "-o", march_image] + MARCH_SOURCES)
    run(["iverilog", "-g2012", "-o", reset_image] + RESET_SOURCES)
    slow_image = str(work / "march_ss.vvp")
    run(["iverilog", "-g2012", f'-DTCAM_MODEL_PARAMS="{SLOW_PARAMS}"', "-o", slow_image] + MARCH_SOURCES)

    element_numbers = elements((ROOT / "rtl" / "tcam_march.sv").read_text())

    # MARCH ON THE CLEAN MODEL AND ON EACH DEFECT
    failures = 0
    listed = 0
    stacks = None
    for defect, entry, bit, (mode, high), expected in RUNS:
        output = run(["vvp", "-n", march_image, f"+defect={defect}", f"+entry={entry}", f"+bit={bit}",
                      f"+mode={mode}", f"+high={high}"])
        if model_vdd(output) == SLOW_VDD:
            raise MarchError("the default image runs the model at the slow corner's supply")
        report = parse_run(output, defect, entry, bit, mode, high, expected, element_numbers)
        listed_miss = (defect, entry, bit, mode) in LISTED_MISSES
        if listed_miss:
            listed += report["wrong"]
        else:
            failures += report["wrong"]
        if defect == "none" and mode == "normal":
            stacks = report["stacks"]
            cycles = report["cycles"]
        print(f"run {defect} entry {entry} bit {bit} {mode} (high {high:.1f} ns): done {report['done']} "
              f"pass {report['pass']} fail_entry {report['fail_entry']} multiple {report['fail_multiple']} "
              f"element {report['fail_element']} bit {report['fail_bit']} after {report['cycles']} cycles, "
              f"latest match {report['latest_match_ns']:.3f} ns, {'wrong' if report['wrong'] else 'right'}"
              f"{' (a listed miss)' if listed_miss else ''}")

    # THE SAME RUNS ON THE MODEL AT SS
    for defect, entry, bit, (mode, high), expected in SLOW_RUNS:
        output = run(["vvp", "-n", slow_image, f"+defect={defect}", f"+entry={entry}", f"+bit={bit}",
                      f"+mode={mode}", f"+high={high}"])
        if abs(model_vdd(output) - SLOW_VDD) > 1e-6:
            raise MarchError(f"the slow-corner image runs the model at {model_vdd(output)} V, not {SLOW_VDD} V")
        report = parse_run(output, defect, entry, bit, mode, high, expected, element_numbers)
        failures += report["wrong"]
        print(f"run at ss {defect} entry {entry} bit {bit} {mode} (high {high:.1f} ns): done {report['done']} "
              f"pass {report['pass']} fail_entry {report['fail_entry']} multiple {report['fail_multiple']} "
              f"element {report['fail_element']} bit {report['fail_bit']} after {report['cycles']} cycles, "
              f"latest match {report['latest_match_ns']:.3f} ns, {'wrong' if report['wrong'] else 'right'}")

    # ONE-BIT MISS OF EVERY COMPARE STACK
    if stacks is None:
        raise MarchError("no clean run in normal mode")
    failures += stacks != STACKS
    print(f"clean march: {cycles} cycles, {stacks} of {STACKS} compare stacks given a one-bit miss")

    # RESET TEST
    unknown = 0
    for mode in ("normal", "at_speed"):
        reset = parse_reset(run(["vvp", "-n", reset_image, f"+mode={mode}"]), mode)
        failures += reset["wrong"]
        unknown += reset["unknown"]
        print(f"reset test {mode}: {reset['unknown']} unknown outputs in {reset['samples']} samples, "
              f"report after the second reset {'wrong' if reset['wrong'] else 'right'}")

    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"unknown_outputs = {unknown}")
    print(f"stacks_covered = {stacks}")
    print(f"march_cycles = {cycles}")


if __name__ == "__main__":
    try:
        main()
    except MarchError as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
