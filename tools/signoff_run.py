"""Whether one `signoff sim` run simulated to the end, for the tools that read its
figures (make plots, make integration, make memory).

signoff exits with 1 when a row is missed, and the run's figures are still
good; it also exits with 1 when a row could not be measured. Only the row lines
it prints tell the two apart."""

import re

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
