#!/usr/bin/env python3
"""The weak-stack bench: entry 15's bit-0 stored-1 compare stack is weakened
in a copy of the search-only slice, and the share of a one-bit miss's
current at which the slice reads that miss as a match is found by
bisection; the real-number model's boundary for the same stack at the same
corner is printed beside it.

    python3 bench/weak_stack.py                run by signoff, in $SIGNOFF_DIR
    python3 bench/weak_stack.py --transistors  the slice's boundary alone

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn core
is simulated extracted. A failed simulation or measure, a bracket that
never flips or a bisection that does not close exits non-zero and prints
no figure."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import gen_benches  # noqa: E402
import measure  # noqa: E402

WEAK_ENTRY = 15
WEAK_BIT = 0
NOMINAL_BIT = 2  # stores 1 in P_CRITICAL too, so its miss runs through a stack of the same sizes
FINGERS = ("xdb1", "xsb1", "xdb2", "xsb2")  # cell B's two fingers, gated by qb and slb

# KNOB
# The four devices are narrowed together down to 0.42 um, the narrowest
# that the kit's nfet_01v8 models cover, then lengthened together, so the
# knob is continuous and every step is a kit device on the 5 nm grid. The
# strength is W/0.6 down to 0.7 and then 0.7 (0.15/L)^(1/LENGTH_POWER);
# the bisection reads the measured ratio, not the strength.
NOMINAL_W = 0.6
NOMINAL_L = 0.15
MIN_W = 0.42
LENGTH_POWER = 1.5
GRID_UM = 0.005

# BISECTION
# Strengths of the first bracket, a match and then a miss.
START = (0.2, 0.9)
TOLERANCE = 0.02  # in the measured current ratio
MAX_STEPS = 8  # after the bracket's two ends
# The ratio is that of the two stacks' currents with the line held at vdd and
# both gates on, as the model bench measures a one-bit miss's current. Read as
# ml15's slopes from 95 % to 80 % of vdd it came out 0.37 where the currents
# gave 0.29 (tt), because a nominal line crosses that window while slb is
# still rising.

MODEL_ENTRY = {"entry": WEAK_ENTRY, "bit": WEAK_BIT, "stored": "1"}


class WeakStackError(Exception):
    pass


# WEAKENED NETLIST

def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def geometry(strength):
    """Width and length (um) of each device of both fingers."""
    if not 0 < strength <= 1:
        raise WeakStackError(f"strength {strength} is outside (0, 1]")
    if strength >= MIN_W / NOMINAL_W:
        return snap(NOMINAL_W * strength), NOMINAL_L
    return MIN_W, snap(NOMINAL_L * (MIN_W / (NOMINAL_W * strength)) ** LENGTH_POWER)


def resize(line, width, length):
    """A compare device at a new width and length. Its junctions keep their
    extent along the device, so areas scale with the width, and each
    perimeter keeps its edges across the width (one for the shared ml
    drain, none for an inner node, two for a source on vss)."""
    words = line.split()
    params = dict(word.split("=") for word in words[6:])
    if set(params) != {"w", "l", "ad", "as", "pd", "ps"}:
        raise WeakStackError(f"unexpected parameters in: {line}")
    old = float(params["w"])
    for area, perimeter in (("ad", "pd"), ("as", "ps")):
        depth = float(params[area]) / old
        edges = (float(params[perimeter]) - 2 * depth) / old
        if abs(edges - round(edges)) > 0.01:
            raise WeakStackError(f"{perimeter} of {words[0]} is not a strip's: {line}")
        params[area] = f"{depth * width:.6g}"
        params[perimeter] = f"{2 * depth + round(edges) * width:.6g}"
    params["w"], params["l"] = f"{width:g}", f"{length:g}"
    return " ".join(words[:6] + [f"{name}={params[name]}" for name in ("w", "l", "ad", "as", "pd", "ps")])


def renamed(text, old, new):
    """text with the subcircuit old renamed new, once at .subckt and once at .ends."""
    text, count = re.subn(rf"^\.subckt {old} ", f".subckt {new} ", text, flags=re.M)
    text, ends = re.subn(rf"^\.ends {old}$", f".ends {new}", text, flags=re.M)
    if count != 1 or ends != 1:
        raise WeakStackError(f"no single subcircuit {old} to copy")
    return text


def weak_cell(text, width, length):
    lines, found = [], []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in FINGERS:
            found.append(name)
            line = resize(line, width, length)
        lines.append(line)
    if sorted(found) != sorted(FINGERS):
        raise WeakStackError(f"the cell's stored-1 fingers are not {', '.join(FINGERS)}: found {found}")
    return renamed("\n".join(lines) + "\n", "tcam_cell", "tcam_cell_weak")


def subcircuit(text, name):
    """One subcircuit of a netlist, its + continuations joined."""
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    if not found:
        raise WeakStackError(f"no subcircuit {name}")
    return re.sub(r"\n\+", " ", found.group(0)) + "\n"


def pointed(text, instance, old, new):
    """text with the one instance's subcircuit old replaced by new."""
    text, count = re.subn(rf"^({instance} .*) {old}$", rf"\1 {new}", text, flags=re.M)
    if count != 1:
        raise WeakStackError(f"no single instance {instance} of {old}")
    return text


def weak_netlist(width, length):
    """Copies of tcam_cell, tcam_word and tcam_slice_search from the
    committed netlists in which only entry 15's bit-0 cell is weakened."""
    cell = weak_cell((ROOT / "spice" / "tcam_cell.spice").read_text(), width, length)
    word = subcircuit((ROOT / "spice" / "tcam_word.spice").read_text(), "tcam_word")
    word = pointed(renamed(word, "tcam_word", "tcam_word_weak"), f"xcell{WEAK_BIT}", "tcam_cell", "tcam_cell_weak")
    top = subcircuit((ROOT / "spice" / "tcam_slice.spice").read_text(), "tcam_slice_search")
    top = pointed(renamed(top, "tcam_slice_search", "tcam_slice_weak"), f"xword{WEAK_ENTRY}", "tcam_word",
                  "tcam_word_weak")
    head = f"* entry {WEAK_ENTRY}, bit {WEAK_BIT}: stored-1 fingers at w={width:g} l={length:g}"
    return "\n".join([head, cell, word, top])


# DECK

def sequence():
    """A nominal one-bit miss at another stored-1 bit, a full match of all 16
    entries and the weakened one-bit miss, each a transition of match15
    where the read is right."""
    array = gen_benches.column_array(column=gen_benches.SEARCH_COLUMN)
    key = gen_benches.key_of(gen_benches.P_CRITICAL)
    nominal = gen_benches.flip(key, NOMINAL_BIT)
    if array.value(WEAK_ENTRY, NOMINAL_BIT) != "1" or array.value(WEAK_ENTRY, WEAK_BIT) != "1":
        raise WeakStackError("both missed bits of entry 15 must store 1")
    start_match = [not hit for hit in array.matches(nominal)]
    cycles = gen_benches.Sequence(array, start_match)
    cycles.search(nominal, f"one-bit miss at bit {NOMINAL_BIT}, nominal stack")
    cycles.search(key, "full match, all 16 entries")
    cycles.search(gen_benches.flip(key, WEAK_BIT), "one-bit miss at the weakened stack")
    start = gen_benches.start_state(gen_benches.column_array(column=gen_benches.SEARCH_COLUMN), start_match,
                                    phase=0, lines_low=False)
    return cycles, start


PROBE_NETS = {"qb": "probe_on", "slb": "probe_on", "vss": "0"}


def probe_stack(tag, cell_text):
    """Copies of a cell's stored-1 fingers with their line held at vdd by its
    own source and both gates on, whose current is the stack's."""
    lines = [f"vprobe_{tag} probe_{tag} 0 {{vdd}}"]
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0] in FINGERS:
            nets = [f"probe_{tag}" if net == "ml" else PROBE_NETS.get(net, f"{tag}_{net}")
                    for net in words[1:5]]
            lines.append(" ".join([f"{words[0]}_{tag}"] + nets + words[5:]))
    if len(lines) != len(FINGERS) + 1:
        raise WeakStackError(f"the cell has not the four fingers {', '.join(FINGERS)}")
    return lines


def probes(weak_cell_text):
    cell = (ROOT / "spice" / "tcam_cell.spice").read_text()
    return (["* CURRENT PROBES: each stack of a stored 1, its line held at vdd, both gates on",
             "vprobe_on probe_on 0 {vdd}"]
            + probe_stack("nominal", cell) + probe_stack("weak", weak_cell_text) + [""])


def deck_text(header, netlist, weak):
    cycles, start = sequence()
    nominal_edge, weak_edge = gen_benches.edge_ns(0), gen_benches.edge_ns(2)
    read_at = weak_edge + gen_benches.SAMPLE_NS
    control = gen_benches.checks(cycles) + ["let raw_errors = errors"]
    control += gen_benches.print_figures(["raw_errors"])
    control += ["* READ OF THE WEAKENED MISS",
                f"let weak_level = {gen_benches.UNREAD}",
                f"meas tran weak_level find v(match{WEAK_ENTRY}) at={read_at:.3f}n",
                "let raw_weak_level_v = weak_level", "let raw_vdd_v = vdd_cs"]
    control += gen_benches.print_figures(["raw_weak_level_v", "raw_vdd_v"])
    control += ["* CURRENT RATIO"]
    for tag in ("nominal", "weak"):
        control += [f"let i_{tag} = {gen_benches.UNREAD}",
                    f"meas tran i_{tag} find i(vprobe_{tag}) at={nominal_edge - 0.5:.3f}n",
                    f"let raw_i_{tag}_ua = -i_{tag}*1e6"]
        control += gen_benches.print_figures([f"raw_i_{tag}_ua"])
    body = gen_benches.cycle_table(cycles) + [""] + probes(weak.read_text())
    text = gen_benches.deck("weak stack, a nominal one-bit miss, a full match and the weakened miss",
                            cycles, start, body, control, top="tcam_slice_weak",
                            saves=("i(vprobe_nominal)", "i(vprobe_weak)"))
    text = text.replace(".include ../spice/", f".include {ROOT}/spice/")
    if "../" in text:
        raise WeakStackError("the deck still includes a relative path")
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n.include {weak}\n{rest}"


# ONE STEP

class Step:
    def __init__(self, strength, width, length, ratio, flipped):
        self.strength, self.width, self.length = strength, width, length
        self.ratio, self.flipped = ratio, flipped

    def row(self):
        read = "match" if self.flipped else "miss"
        return (f"strength {self.strength:.4f}  w {self.width:g} um  l {self.length:g} um  "
                f"ratio {self.ratio:.4f}  read {read}")


def read_step(text):
    """(current ratio, whether the weakened miss read as a match) from one
    step's log. Every other output must be right, the read must be at a
    full level, and both falls must have been measured."""
    try:
        values = measure.parse(text)
        errors = measure.need(values, "raw_errors")
        level = measure.need(values, "raw_weak_level_v")
        vdd = measure.need(values, "raw_vdd_v")
        nominal = measure.need(values, "raw_i_nominal_ua")
        weak = measure.need(values, "raw_i_weak_ua")
    except measure.MeasureError as error:
        raise WeakStackError(str(error)) from None
    if not 1 < vdd < 2.2:
        raise WeakStackError(f"supply {vdd} V is out of range")
    if not (-0.1 * vdd < level < 0.1 * vdd or 0.9 * vdd < level < 1.1 * vdd):
        raise WeakStackError(f"match{WEAK_ENTRY} read {level} V in the weakened miss, not a full level")
    flipped = level > vdd / 2
    if errors != int(flipped):
        raise WeakStackError(f"{errors:g} wrong outputs, of which {int(flipped)} the weakened miss's own")
    if not (nominal > 0 and weak > 0):
        raise WeakStackError(f"stack currents must be positive: nominal {nominal}, weak {weak} uA")
    ratio = weak / nominal
    if not 0 < ratio < 1.5:
        raise WeakStackError(f"current ratio {ratio} is out of range")
    return ratio, flipped


def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise WeakStackError(f"ngspice exited with {result.returncode}; see {log}")
    if re.search(r"^\s*(Error|error)\b", text, re.M):
        raise WeakStackError(f"ngspice reported an error; see {log}")
    return text


def transistor_step(header, netlist, folder):
    """A function of the strength that simulates one step and returns its Step."""
    count = [0]

    def simulate(strength):
        count[0] += 1
        width, length = geometry(strength)
        weak = folder / f"weak_{count[0]}.spice"
        weak.write_text(weak_netlist(width, length))
        ratio, flipped = read_step(ngspice(deck_text(header, netlist, weak), folder, f"step_{count[0]}"))
        step = Step(strength, width, length, ratio, flipped)
        with open(folder / "steps.txt", "a") as steps:
            steps.write(f"{count[0]}: {step.row()}\n")
        return step

    return simulate


# BISECTION

def bisect(simulate, start=START, tolerance=TOLERANCE, max_steps=MAX_STEPS):
    """The last bracket of measured ratios about the flip: (low, high), a
    step read as a match and one read as a miss. Each step aims its
    strength at the middle of the bracket's ratios, interpolated between
    its ends and kept off them."""
    low, high = simulate(start[0]), simulate(start[1])
    if not low.flipped or high.flipped:
        raise WeakStackError(f"the bracket never flips: strength {low.strength} read "
                             f"{'a match' if low.flipped else 'a miss'}, {high.strength} "
                             f"{'a match' if high.flipped else 'a miss'}")
    if not low.ratio < high.ratio:
        raise WeakStackError(f"the ratio does not rise with the strength: {low.ratio} and {high.ratio}")
    for _ in range(max_steps):
        if high.ratio - low.ratio <= tolerance:
            return low, high
        span = high.strength - low.strength
        aimed = (low.ratio + high.ratio) / 2
        strength = low.strength + (aimed - low.ratio) / (high.ratio - low.ratio) * span
        strength = min(max(strength, low.strength + 0.1 * span), high.strength - 0.1 * span)
        step = simulate(strength)
        if not low.ratio < step.ratio < high.ratio:
            raise WeakStackError(f"the ratio {step.ratio} at strength {strength} lies outside its bracket "
                                 f"{low.ratio} to {high.ratio}")
        if step.flipped:
            low = step
        else:
            high = step
    if high.ratio - low.ratio <= tolerance:
        return low, high
    raise WeakStackError(f"the bracket is {high.ratio - low.ratio:.4f} wide after {max_steps} steps")


def transistor_figures(low, high):
    return {
        "boundary": (low.ratio + high.ratio) / 2,
        "boundary_low": low.ratio,
        "boundary_high": high.ratio,
        "width_low_um": low.width,
        "length_low_um": low.length,
        "width_high_um": high.width,
        "length_high_um": high.length,
    }


# THE MODEL'S BOUNDARY

def model_boundary(header, netlist, folder):
    """The real-number model's boundary for the same stack at this corner,
    from bench/model.py's characterise and model_boundary."""
    import model
    for name in ("characterise", "model_boundary"):
        if not callable(getattr(model, name, None)):
            raise WeakStackError(f"bench/model.py has no {name}()")
    try:
        params = model.characterise(header, netlist, folder)
        value = float(model.model_boundary(params, folder, **MODEL_ENTRY))
    except model.ModelError as error:
        raise WeakStackError(f"model: {error}") from None
    if not (math.isfinite(value) and 0 < value < 1):
        raise WeakStackError(f"the model's boundary {value} is not a share of the current")
    return value


def model_figures(transistor, model_value):
    return {"model_boundary": model_value, "model_error": abs(model_value - transistor["boundary"])}


def main(argv):
    if argv[1:] not in ([], ["--transistors"]):
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("weak_stack: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder)
    try:
        (folder / "steps.txt").write_text("")
        low, high = bisect(transistor_step(header, netlist, folder))
        figures = transistor_figures(low, high)
        if argv[1:] != ["--transistors"]:
            figures.update(model_figures(figures, model_boundary(header, netlist, folder)))
    except (OSError, WeakStackError) as error:
        print(f"weak_stack: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
