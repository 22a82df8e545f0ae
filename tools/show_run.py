#!/usr/bin/env python3
"""Prints the match vectors that a slice run read after each cycle, beside
the expected ones, and the search figures of a search run.

    python3 tools/show_run.py DECK LOG [SEARCH_LOG]

DECK is the bench deck, whose cycle table names the expected vectors."""

import pathlib
import re
import sys

CYCLE = re.compile(r"^\*\s+([\d.]+)\s+(search|write|idle)\s+([01-]{16})\s+(.*)$")
SAMPLE = re.compile(r"^m(\d+)_(\d+)\s*=\s*(\S+)")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def cycles(deck):
    return [CYCLE.match(line).groups() for line in deck.splitlines() if CYCLE.match(line)]


def samples(log):
    found = {}
    for line in log.splitlines():
        hit = SAMPLE.match(line)
        if hit:
            found[(int(hit.group(1)), int(hit.group(2)))] = float(hit.group(3))
    return found


def show_function(deck_path, log_path):
    log_path = pathlib.Path(log_path)
    table = cycles(pathlib.Path(deck_path).read_text())
    values = samples(log_path.read_text())
    if not table or not values:
        raise SystemExit(f"show_run: no cycles or samples in {log_path.parent}")
    supply = max(values.values())
    wrong = read_cycles = 0
    print("edge ns  operation  match[15:0] read    expected          note")
    for index, (edge, kind, expected, note) in enumerate(table):
        if "-" in expected:
            print(f"{float(edge):7.1f}  {kind:9s}  {'-' * 16}  {expected}  {note}")
            continue
        bits = []
        for entry in range(15, -1, -1):
            if (index, entry) not in values:
                raise SystemExit(f"show_run: match{entry} was not read after cycle {index}")
            bits.append("1" if values[(index, entry)] > supply / 2 else "0")
        read = "".join(bits)
        read_cycles += 1
        flag = "" if read == expected else "  <-- wrong"
        wrong += read != expected
        print(f"{float(edge):7.1f}  {kind:9s}  {read}  {expected}  {note}{flag}")
    print(f"{wrong} of {read_cycles} read cycles wrong")
    return wrong


def show_search(log_path):
    figures = {}
    post = pathlib.Path(log_path).parent / "post.log"
    for line in post.read_text().splitlines():
        hit = FIGURE.match(line.strip())
        if hit:
            figures[hit.group(1)] = hit.group(2)
    for name in ("time_ns", "time_match_ns", "time_miss_ns", "margin_match_mv", "margin_miss_mv"):
        if name not in figures:
            raise SystemExit(f"show_run: {name} missing from {post}")
    print(f"search time {figures['time_ns']} ns (full match {figures['time_match_ns']} ns, "
          f"one-bit miss {figures['time_miss_ns']} ns)")
    print(f"margins at sae: full match {figures['margin_match_mv']} mV, "
          f"one-bit miss {figures['margin_miss_mv']} mV")


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    wrong = show_function(argv[1], argv[2])
    if len(argv) == 4:
        show_search(argv[3])
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
