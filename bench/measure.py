#!/usr/bin/env python3
"""Figures of the slice benches, made from the raw values that a deck prints
into its run log: the slower decision of a search, the worst margins (at
sae_n's half swing and when the critical latch starts) and stage times, and
the search energy scaled to the whole array.

    python3 bench/measure.py search [LOG]
    python3 bench/measure.py energy [LOG]
    python3 bench/measure.py integration [LOG]
    python3 bench/measure.py pins [LOG]

LOG defaults to $SIGNOFF_DIR/run.log. Any missing or unreadable value is an
error, never a zero."""

import os
import re
import sys

LINE = re.compile(r"^(raw_\w+)\s*=\s*(\S+)\s*$")

ENTRIES = 16
BITS = 16
SLICE_CELLS = ENTRIES + BITS - 1  # the critical word and column
DECISIONS = ("miss_a", "match", "miss_b")
PRECHARGE = [f"{line}_{case}" for case in ("miss_b", "miss_all") for line in ("ml15", "rml")]
ENERGY_CASES = ("miss_one", "match", "miss_all")


class MeasureError(Exception):
    pass


def parse(text):
    """Every raw_ value of a log, each printed once."""
    values = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if not found:
            if line.strip().startswith("raw_"):
                raise MeasureError(f"unreadable line: {line.strip()}")
            continue
        name, number = found.groups()
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {number}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{name} is not finite: {number}")
        if name in values:
            raise MeasureError(f"{name} printed twice")
        values[name] = value
    return values


def need(values, name):
    if name not in values:
        raise MeasureError(f"missing {name}")
    return values[name]


def latch_starts(values):
    """Each timed decision's line difference when the critical latch starts
    (mV), ml15 and rml there (V) and the time from sae_n's half swing to the
    start (ns), which is negative where the tail conducts above half swing.
    The difference must be the printed lines' own, with the sign of the
    decision's kind."""
    starts = {}
    for decision in DECISIONS:
        line = need(values, f"raw_line_start_{decision}_mv")
        ml = need(values, f"raw_ml_start_{decision}_v")
        rml = need(values, f"raw_rml_start_{decision}_v")
        lead = need(values, f"raw_sae_to_start_{decision}_ns")
        for name, level in (("ml15", ml), ("rml", rml)):
            if not -0.2 < level < 2.2:
                raise MeasureError(f"{name} at the latch's start in {decision} is out of range: {level} V")
        sign = 1 if decision == "match" else -1
        if abs(line - sign * (ml - rml) * 1000) > 0.5:
            raise MeasureError(f"line difference at the latch's start in {decision}, {line} mV, is not "
                               f"that of ml15 {ml} V and rml {rml} V")
        if not -1 < lead < 1:
            raise MeasureError(f"the latch starts {lead} ns after sae_n's half swing in {decision}")
        starts[decision] = {"line": line, "rml": rml, "lead": lead}
    return starts


def rate_ratio(values):
    """The ratio of rml's slope to a one-bit miss's ml15 slope over the same
    fall, from 95 % to 80 % of vdd, in each one-bit miss: the one farther from
    half. Each ratio must be its printed fall times' own, and rml must fall
    slower than the missing line."""
    ratios = []
    for decision in DECISIONS:
        if decision == "match":
            continue
        ml = need(values, f"raw_fall_ml15_{decision}_ns")
        rml = need(values, f"raw_fall_rml_{decision}_ns")
        ratio = need(values, f"raw_rate_{decision}")
        if ml <= 0 or rml <= 0:
            raise MeasureError(f"a fall time of {decision} is not positive: ml15 {ml} ns, rml {rml} ns")
        if abs(ratio - ml / rml) > 1e-3 * ratio:
            raise MeasureError(f"the rate ratio of {decision}, {ratio}, is not that of its falls, {ml} and {rml} ns")
        if not 0 < ratio < 1:
            raise MeasureError(f"rml falls {ratio} times as fast as a one-bit miss in {decision}")
        ratios.append(ratio)
    return max(ratios, key=lambda ratio: abs(ratio - 0.5))


def search_figures(values):
    """The slower of the full match and the one-bit misses, the smaller
    margin of each kind and the slowest stage times. The margins are the
    line differences at sae_n's half swing, and the start figures the same
    when the critical latch starts, where it reads them. The precharge
    figures are the slowest restore of ml15 and rml to within 20 mV of vdd
    after a one-bit and an all-bit miss: from pre_n falling, and from the
    clock edge (which must stay under the 5 ns cycle)."""
    if need(values, "raw_decision_errors") != 0:
        raise MeasureError("a decision was wrong, so no search time is valid")
    times = {d: need(values, f"raw_time_{d}_ns") for d in DECISIONS}
    for decision, time in times.items():
        if time <= 0:
            raise MeasureError(f"search time of {decision} is not positive: {time}")
    firsts = {d: need(values, f"raw_first_{d}_ns") for d in DECISIONS}
    for decision, first in firsts.items():
        if not 0 < first <= times[decision]:
            raise MeasureError(f"first change of {decision} at {first} ns is not within its search time")
    misses = [need(values, f"raw_margin_{d}_mv") for d in DECISIONS if d != "match"]
    restore = {line: need(values, f"raw_pre_{line}_ns") for line in PRECHARGE}
    back = {line: need(values, f"raw_back_{line}_ns") for line in PRECHARGE}
    for line in PRECHARGE:
        if restore[line] <= 0 or back[line] <= restore[line]:
            raise MeasureError(f"precharge of {line} is out of order: restored {restore[line]} ns "
                               f"after pre_n, {back[line]} ns after the edge")
    starts = latch_starts(values)
    return {
        "time_ns": max(times.values()),
        "time_match_ns": times["match"],
        "time_miss_ns": max(times["miss_a"], times["miss_b"]),
        "earliest_ns": min(firsts.values()),
        "margin_match_mv": need(values, "raw_margin_match_mv"),
        "margin_miss_mv": min(misses),
        "line_match_start_mv": starts["match"]["line"],
        "line_miss_start_mv": min(starts[d]["line"] for d in DECISIONS if d != "match"),
        "rml_start_match_v": starts["match"]["rml"],
        "sae_to_start_ns": max(start["lead"] for start in starts.values()),
        "clk_to_sl_ns": max(need(values, f"raw_sl_{d}_ns") for d in DECISIONS),
        "clk_to_trip_ns": max(need(values, f"raw_trip_{d}_ns") for d in DECISIONS),
        "clk_to_sae_ns": max(need(values, f"raw_sae_{d}_ns") for d in DECISIONS),
        "precharge_ns": max(restore.values()),
        "precharge_done_ns": max(back.values()),
        "rate_ratio": rate_ratio(values),
    }


def energy_figures(values):
    """One search of the whole array with 15 entries missing. Each supply
    class counts once at its real number of copies: the critical entry's
    sense row 15 times at its costlier miss and once at a match, the cells
    as 256 over the 31 simulated, and the periphery at its costliest search.
    The other 15 sense rows of the slice repeat the critical entry's class
    and are left out."""
    if need(values, "raw_decision_errors") != 0:
        raise MeasureError("a decision was wrong, so the energy is not of a search")

    def energy(supply, case):
        return need(values, f"raw_e_{supply}_{case}_fj")

    def costliest(supply):
        return max(energy(supply, case) for case in ENERGY_CASES)

    row_miss = max(energy("crit", "miss_one"), energy("crit", "miss_all"))
    row_match = energy("crit", "match")
    periphery = sum(costliest(s) for s in ("ctrl", "sl", "rep", "wr"))
    cells = costliest("cell") * ENTRIES * BITS / SLICE_CELLS
    total = periphery + cells + (ENTRIES - 1) * row_miss + row_match
    if total <= 0:
        raise MeasureError(f"search energy is not positive: {total}")
    return {
        "fj_per_bit": total / (ENTRIES * BITS),
        "pj_per_search": total / 1000,
        "row_miss_fj": row_miss,
        "row_match_fj": row_match,
        "control_fj": costliest("ctrl"),
        "search_lines_fj": costliest("sl"),
        "replica_fj": costliest("rep"),
        "write_drivers_fj": costliest("wr"),
        "cells_fj": cells,
    }


SUPPLIES = ("ctrl", "sl", "rep", "crit", "oth", "cell", "wr")
PINS = ("clk", "se", "we", "addr0", "key0", "wdata0", "wcare0")


def integration_figures(values):
    """Energy of a write cycle (every cell of entry 15 flips) and of an idle
    cycle, and the static current of the whole array. Every block of the
    periphery and every sense row is in the slice, so those classes count
    once; the idle cells count as 256 over the 31 simulated."""
    if need(values, "raw_decision_errors") != 0:
        raise MeasureError("an output was wrong, so the cycles are not a write and an idle")
    cell_scale = ENTRIES * BITS / SLICE_CELLS
    write = {s: need(values, f"raw_e_{s}_write_fj") for s in SUPPLIES}
    idle = {s: need(values, f"raw_e_{s}_idle_fj") for s in SUPPLIES}
    leak = {s: need(values, f"raw_leak_{s}_ua") for s in SUPPLIES}
    idle["cell"] *= cell_scale
    leak["cell"] *= cell_scale
    figures = {"write_pj": sum(write.values()) / 1000, "idle_pj": sum(idle.values()) / 1000,
               "leakage_ua": sum(leak.values())}
    for name, value in figures.items():
        if value <= 0:
            raise MeasureError(f"{name} is not positive: {value}")
    figures.update({f"leakage_{s}_ua": leak[s] for s in SUPPLIES})
    return figures


def pins_figures(values):
    """Input capacitance of each pin, the larger of its rising and falling
    charge over the swing."""
    figures = {}
    for pin in PINS:
        charges = [need(values, f"raw_cap_{pin}_{edge}_ff") for edge in ("rise", "fall")]
        if not all(0 < charge < 1000 for charge in charges):
            raise MeasureError(f"capacitance of {pin} out of range: {charges} fF")
        figures[f"cap_{pin}_ff"] = max(charges)
    return figures


FIGURES = {"search": search_figures, "energy": energy_figures, "integration": integration_figures,
           "pins": pins_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 1
        path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as log:
            figures = FIGURES[argv[1]](parse(log.read()))
    except (OSError, MeasureError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
