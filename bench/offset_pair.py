#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "offset.sp"
SCHEMATIC = ROOT / "spice" / "tcam_sense.spice"
SIMULATION_LIMIT_S = 1800
ERROR = re.compile(r"^\s*error\b|\bmeasure?\b.*\bfailed\b", re.I | re.M)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


class OffsetError(Exception):
    pass


# DECKS

def header_parameters(header_text):
    return {match.group(1).lower() for line in header_text.splitlines()
            if (match := PARAMETER.match(line.strip()))}


# the core with its input routes on their own lines, and on each other's
CORE = "xcore vdd vddr 0 pre_n rsl sae_n ml ml rml rml outp outn trip tcam_sense"
SWAPPED = "xcore vdd vddr 0 pre_n rsl sae_n ml rml rml ml outp outn trip tcam_sense"


def core_deck(deck_text, header, core, header_text, parameters=None):
    """The offset deck on one netlist of the core: its title, the corner's header
    and the core, then the deck's own lines. A parameter that the header sets
    (the corner's rml level) is dropped from the deck, as is one that parameters
    sets, and the deck's includes are made absolute, because the deck runs in the
    run folder. With swap = 1 the ml line enters the latch through the rml route
    and the rml line through the ml route; every other load stays on its line."""
    parameters = dict(parameters or {})
    lines = deck_text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise OffsetError("the offset deck has no title line")
    if parameters.get("swap"):
        if lines.count(CORE) != 1:
            raise OffsetError("the offset deck has no single core line to swap the routes of")
        lines = [SWAPPED if line == CORE else line for line in lines]
    corner = header_parameters(header_text) | {name.lower() for name in parameters}
    out = [lines[0], f".include {header}", f".include {core}"]
    out += [f".param {name}={value}" for name, value in parameters.items()]
    # The deck probes the latch's inner drains by their names in the extraction.
    if pathlib.Path(core).resolve() == SCHEMATIC.resolve():
        lines = [line.replace("xcore.xslice_d", "xcore.xslice.d") for line in lines]
    for line in lines[1:]:
        parameter = PARAMETER.match(line.strip())
        if parameter and parameter.group(1).lower() in corner:
            continue
        include = INCLUDE.match(line.strip())
        if include:
            path = pathlib.Path(include.group(1).strip('"'))
            line = f".include {path if path.is_absolute() else (DECK.parent / path).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


# FIGURES

def value_of(log_text, name, figure="offset_mv"):
    """One figure that one run printed, in mV. A run that reported an error or a
    failed measure, or printed no figure, or more than one, or a garbled one, fails."""
    if ERROR.search(log_text):
        raise OffsetError(f"{name}: ngspice reported an error or a failed measure")
    found = re.findall(rf"^{figure} = (\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise OffsetError(f"{name}: {len(found)} {figure} figures, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise OffsetError(f"{name}: {figure} '{found[0]}' is not a number") from None
    if value != value or abs(value) > 1000:
        raise OffsetError(f"{name}: {figure} {found[0]} is out of range")
    return value


def offset_of(log_text, name):
    return value_of(log_text, name, "offset_mv")


def figures(extracted_log, schematic_log, swapped_log, matching_log):
    """The core's systematic offset (extracted less schematic), its asymmetry (half
    the difference of the extracted core's offsets with the lines on their own
    routes and on swapped routes) and the latch's threshold when it starts, with
    the other entries all missing and all matching."""
    extracted = offset_of(extracted_log, "extracted core")
    schematic = offset_of(schematic_log, "schematic core")
    swapped = offset_of(swapped_log, "extracted core, routes swapped")
    return {"offset_extracted_mv": extracted, "offset_schematic_mv": schematic,
            "difference_mv": extracted - schematic,
            "offset_swapped_mv": swapped, "asymmetry_mv": (extracted - swapped) / 2,
            "threshold_missing_mv": value_of(extracted_log, "extracted core", "threshold_mv"),
            "threshold_matching_mv": value_of(matching_log, "extracted core, others matching",
                                              "threshold_mv")}


# RUNS

def simulate(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=SIMULATION_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise OffsetError(f"{name}: ngspice ran over {SIMULATION_LIMIT_S} s") from None
        except FileNotFoundError:
            raise OffsetError("ngspice is not installed") from None
    if done.returncode:
        raise OffsetError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    return log.read_text()


def runs(netlist):
    """Name, core netlist and parameters of each run, in the order figures takes them."""
    return (("extracted", netlist, {}), ("schematic", SCHEMATIC, {}),
            ("swapped", netlist, {"swap": 1}), ("matching", netlist, {"others_match": 1}))


def main(argv):
    if len(argv) == 5 and argv[0] == "--figures":
        paths = [pathlib.Path(path) for path in argv[1:]]
        try:
            values = figures(*(path.read_text() for path in paths))
        except (OSError, OffsetError) as error:
            print(f"offset_pair: {error}", file=sys.stderr)
            return 1
    elif not argv:
        folder, header, netlist = (os.environ.get(name) for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not (folder and header and netlist):
            print("offset_pair: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
            return 1
        try:
            deck_text = DECK.read_text()
            header_text = pathlib.Path(header).read_text()
            folder = pathlib.Path(folder)
            logs = [simulate(core_deck(deck_text, header, core, header_text, parameters), folder, name)
                    for name, core, parameters in runs(netlist)]
            values = figures(*logs)
        except (OSError, OffsetError) as error:
            print(f"offset_pair: {error}", file=sys.stderr)
            return 1
    else:
        print("usage: offset_pair.py [--figures EXTRACTED_LOG SCHEMATIC_LOG SWAPPED_LOG MATCHING_LOG]",
              file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
