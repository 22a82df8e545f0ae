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

# DEFECT RUNS: kind, entry, bit of the cell that cannot store X
POSITIONS = (0, 3, 10, 15)
CELLS = ((0, 0), (3, 13), (10, 6), (15, 15))
RUNS = ([("none", 0, 0)]
        + [(kind, entry, 0) for kind in ("stuck_match", "stuck_miss", "dead_word") for entry in POSITIONS]
        + [("no_x_cell", entry, bit) for entry, bit in CELLS])

RUN_LINE = re.compile(r"^march_run defect=(\w+) entry=(\d+) bit=(\d+) done=([01xz]) pass=([01xz]) "
                      r"fail_entry=([01xz]{4}) cycles=(\d+)$")
RESET_LINE = re.compile(r"^march_reset samples=(\d+) unknown=(\d+) done=([01xz]) pass=([01xz]) "
                        r"fail_entry=([01xz]{4}) cycles=(\d+)$")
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


def parse_run(text, defect, entry, bit):
    """The report of one defect run and whether it is wrong."""
    name, line_entry, line_bit, done, passed, fail_entry, cycles = only_line(text, "march_run", RUN_LINE)
    if (name, int(line_entry), int(line_bit)) != (defect, entry, bit):
        raise MarchError(f"run of {defect} at entry {entry} bit {bit} reports {name} at entry {line_entry} "
                         f"bit {line_bit}")

    wrong = done != "1" or passed not in "01" or not set(fail_entry) <= {"0", "1"}
    if not wrong:
        if defect == "none":
            wrong = passed != "1"
        else:
            wrong = passed != "0" or int(fail_entry, 2) != entry
    return {"done": done, "pass": passed, "fail_entry": fail_entry, "cycles": int(cycles), "wrong": wrong}


def parse_reset(text):
    """Unknown outputs of the reset test, and whether the run after the second reset is wrong."""
    samples, unknown, done, passed, fail_entry, cycles = only_line(text, "march_reset", RESET_LINE)
    if int(samples) == 0:
        raise MarchError("the reset test took no sample")
    return {"samples": int(samples), "unknown": int(unknown), "cycles": int(cycles),
            "wrong": done != "1" or passed != "1" or not set(fail_entry) <= {"0", "1"}}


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

    for source in set(MARCH_SOURCES + RESET_SOURCES):
        if not (ROOT / source).is_file():
            raise MarchError(f"{source} is missing")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "march")
    work.mkdir(parents=True, exist_ok=True)
    march_image = str(work / "march.vvp")
    reset_image = str(work / "march_reset.vvp")

    # COMPILE
    run(["iverilog", "-g2012", "-o", march_image] + MARCH_SOURCES)
    run(["iverilog", "-g2012", "-o", reset_image] + RESET_SOURCES)

    # MARCH ON THE CLEAN MODEL AND ON EACH DEFECT
    failures = 0
    for defect, entry, bit in RUNS:
        output = run(["vvp", "-n", march_image, f"+defect={defect}", f"+entry={entry}", f"+bit={bit}"])
        report = parse_run(output, defect, entry, bit)
        failures += report["wrong"]
        print(f"run {defect} entry {entry} bit {bit}: done {report['done']} pass {report['pass']} "
              f"fail_entry {report['fail_entry']} after {report['cycles']} cycles, "
              f"{'wrong' if report['wrong'] else 'right'}")

    # RESET TEST
    reset = parse_reset(run(["vvp", "-n", reset_image]))
    failures += reset["wrong"]
    print(f"reset test: {reset['unknown']} unknown outputs in {reset['samples']} samples, "
          f"report after the second reset {'wrong' if reset['wrong'] else 'right'}")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown']}")


if __name__ == "__main__":
    try:
        main()
    except MarchError as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
