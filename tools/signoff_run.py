"""Whether one `signoff sim` run simulated to the end, for the tools that read its
figures (make plots, make integration, make memory, make demo).

    python3 tools/signoff_run.py signoff sim ...   runs it, prints its output, and
                                                  exits 0 where it completed

signoff exits with 1 when a row is missed, and the run's figures are still
good; it also exits with 1 when a row could not be measured. Only the row lines
it prints tell the two apart."""

import re
import subprocess
import sys

MEASURED_ROW = re.compile(r"^row \S+, (met|missed)\b", re.M)
ANY_ROW = re.compile(r"^row ", re.M)


def completed(returncode, output):
    """Exit 0, or exit 1 where every row printed was measured (met or missed).
    A row not measured, a run that printed no row, a crash or a killed run is
    not complete."""
    if returncode == 0:
        return True
    rows = ANY_ROW.findall(output)
    return returncode == 1 and bool(rows) and len(MEASURED_ROW.findall(output)) == len(rows)


def main(command):
    """Runs a `signoff sim` command for a tool that reads its figures: its
    output is printed, and a run that completed with a row missed (a row that
    stands in signoff/pending) exits 0."""
    if not command:
        print("signoff_run: no command", file=sys.stderr)
        return 2
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(result.stdout)
    if completed(result.returncode, result.stdout):
        return 0
    print(f"signoff_run: {' '.join(command)} did not complete (exit {result.returncode})", file=sys.stderr)
    return result.returncode or 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
