#!/usr/bin/env python3
import argparse
import csv
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from signoff_run import completed  # noqa: E402
from crossings import FigureError, log_value, number  # noqa: E402

CONFIG = "signoff/tcam.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
PNG_BYTES = 100_000
CORNERS = ("tt", "ss", "ff", "sf", "fs")

SEARCH_CORNER = "ss"
SEARCH_CYCLES = ((1.0, "one-bit miss"), (6.0, "full match"), (11.0, "one-bit miss"))
SEARCH_END_NS = 16.0
SEARCH_WAVES = ("clk", "xs.sl0", "xs.slb0", "xs.ml15", "xs.rml", "xs.sae_n", "match15")

OFFSET_CORNER = "tt"
OFFSET_SAMPLES = 100
OFFSET_LIMIT_MV = 20.0

ENERGY_CORNER = "tt"
ENTRIES = 16
BITS = 16
ENERGY_PARTS = (
    ("control", "control_fj", 1),
    ("search lines and drivers", "search_lines_fj", 1),
    ("replica", "replica_fj", 1),
    ("write drivers", "write_drivers_fj", 1),
    ("cells (256)", "cells_fj", 1),
    ("15 missing rows", "row_miss_fj", ENTRIES - 1),
    ("matching row", "row_match_fj", 1),
)

# The leakage bench rewrites entry 15 at 16 ns and writes it all don't care at
# 31 ns, which takes bit 0 from 1 (qb high) to X (qb low).
WRITE_EDGE_NS = 31.0
WRITE_WAVES = ("clk", "xs.xctrl.hold", "xs.wl15", "xs.xword15.xcell0.qb")

# Every bench changes its inputs 0.5 ns after an edge. The setup rerun moves
# those changes 4.2 ns later, so they start 0.3 ns before the next edge.
PERIOD_NS = 5.0
INPUT_DELAY_NS = 0.5
SETUP_NS = 0.3
INPUT_SOURCES = 2 + 4 + 3 * 16
INPUT_SOURCE = re.compile(r"^(v(?:se|we|addr\d+|key\d+|wdata\d+|wcare\d+)\s+\S+\s+0\s+pwl\()([^)]*)(\)\s*)$")
SETUP_EDGE_NS = 16.0  # a write, its we rising before the edge
SETUP_WAVES = ("clk", "we")


# SIGNOFF RUNS

def signoff_sim(bench, corner, samples=None):
    """Runs one bench at one corner on one core and returns its spec folder.
    A run that did not simulate to the end (signoff_run.completed) or left no
    values.csv stops here; a missed row still leaves figures to plot."""
    out = RUNS / f"{bench}_{corner}"
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
             "--out", out.relative_to(ROOT).as_posix()]
    if samples is not None:
        words += ["--samples", str(samples)]
    print("$", " ".join(words), flush=True)
    try:
        done = subprocess.run(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise FigureError(f"signoff did not start: {error}") from None
    last = done.stdout.strip().splitlines()[-3:]
    print("\n".join(last))
    if not completed(done.returncode, done.stdout):
        raise FigureError(f"signoff sim {bench} ended with code {done.returncode} or left a row unmeasured")
    spec = out / "spec"
    if not (spec / "values.csv").is_file():
        raise FigureError(f"signoff sim {bench} left no values.csv in {spec}")
    return spec


def analysis_seconds(spec):
    """ngspice's own analysis time summed over every run log of a spec folder."""
    logs = sorted(spec.glob("*/*/run.log"))
    if not logs:
        raise FigureError(f"no run logs under {spec}")
    return sum(log_value(path.read_text(errors="replace"), "Total analysis time (seconds)", str(path))
               for path in logs)


def deck_vdd(deck):
    """The supply that signoff set in a run's deck (it writes the corner's parameters at both ends)."""
    found = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", deck, re.M))
    if len(found) != 1:
        raise FigureError(f"the deck sets vdd to {len(found)} values, not one")
    return number(found.pop(), "vdd in the deck")


# WAVEFORMS FROM A RERUN

def with_wave_output(deck, vectors, name, tail=()):
    """The deck with the vectors saved and written to a text file right after its one run command,
    and the tail lines at the end of its control section."""
    lines = deck.splitlines()
    runs = [index for index, line in enumerate(lines) if line.strip().lower() == "run"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(runs) != 1 or len(ends) != 1 or ends[0] < runs[0]:
        raise FigureError(f"the deck has {len(runs)} run commands and {len(ends)} control ends, not one of each")
    probes = " ".join(f"v({vector})" for vector in vectors)
    at, end = runs[0], ends[0]
    added = ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {probes}"]
    return "\n".join(lines[:at] + [f"save {probes}", lines[at]] + added + lines[at + 1:end] + list(tail)
                     + lines[end:]) + "\n"


def inputs_moved(deck, shift_ns):
    """The deck with every change of every input pin moved shift_ns later; the level at time zero stays."""
    moved = 0
    lines = []
    for line in deck.splitlines():
        found = INPUT_SOURCE.match(line)
        if found:
            words = found[2].split()
            if len(words) % 2 or not words:
                raise FigureError(f"unreadable input source: {line}")
            points = []
            for index in range(0, len(words), 2):
                moment = words[index]
                if not moment.endswith("n"):
                    raise FigureError(f"input time {moment} is not in ns: {line}")
                value = number(moment[:-1], f"input time in {line}")
                points += [f"{value + shift_ns if value > 0 else value:.3f}n", words[index + 1]]
            line = found[1] + " ".join(points) + found[3]
            moved += 1
        lines.append(line)
    if moved != INPUT_SOURCES:
        raise FigureError(f"{moved} input sources in the deck, not {INPUT_SOURCES}")
    return "\n".join(lines) + "\n"


def read_waves(path, vectors, least_rows=100):
    """{vector: [values]} and the time column of an ngspice wrdata file."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise FigureError(f"{path} is empty")
    header = [name.lower() for name in rows[0]]
    if header[:1] != ["time"]:
        raise FigureError(f"{path} does not start with a time column")
    columns = {}
    for vector in vectors:
        probe = f"v({vector})".lower()
        if header.count(probe) != 1:
            raise FigureError(f"{path} holds {header.count(probe)} columns of {probe}, not one")
        columns[vector] = header.index(probe)
    data = []
    for count, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise FigureError(f"line {count} of {path} has {len(row)} values, not {len(header)}")
        data.append([number(value, f"line {count} of {path}") for value in row])
    if len(data) < least_rows:
        raise FigureError(f"{path} has {len(data)} time points, fewer than {least_rows}")
    times = [row[0] for row in data]
    if any(later < earlier for earlier, later in zip(times, times[1:])) or times[-1] <= times[0]:
        raise FigureError(f"time does not advance in {path}")
    waves = {vector: [row[column] for row in data] for vector, column in columns.items()}
    return times, waves


def rerun(folder, spiceinit, vectors, edit=None, tail=()):
    """Reruns a run folder's deck in a scratch folder, writing the vectors out; the scratch folder is removed."""
    for needed in (folder / "run.sp", folder / "cells.spice", spiceinit):
        if not needed.is_file():
            raise FigureError(f"missing {needed}")
    with tempfile.TemporaryDirectory(prefix="tcam_plots_") as scratch:
        scratch = pathlib.Path(scratch)
        shutil.copy(folder / "cells.spice", scratch / "cells.spice")
        shutil.copy(spiceinit, scratch / ".spiceinit")
        deck = (folder / "run.sp").read_text()
        if edit:
            deck = edit(deck)
        (scratch / "run.sp").write_text(with_wave_output(deck, vectors, "waves.txt", tail))
        print(f"$ ngspice -b run.sp  (copy of {folder.relative_to(ROOT)} with wrdata)", flush=True)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise FigureError(f"ngspice did not start: {error}") from None
        if done.returncode != 0:
            raise FigureError(f"the rerun of {folder} ended with code {done.returncode}")
        times, waves = read_waves(scratch / "waves.txt", vectors)
    return done.stdout, times, waves, deck_vdd(deck)


def crossing(times, values, level, rising, after=0.0):
    """First time after 'after' at which the wave crosses level in the given direction, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    direction = "rising" if rising else "falling"
    raise FigureError(f"no {direction} crossing of {level:g} after {after:g}")


# SEARCH WAVEFORM

def search_times(times, waves, vdd):
    """Clock edge to match15 at half supply for each of the first three cycles, in ns."""
    half = vdd / 2
    found = []
    for edge_ns, kind in SEARCH_CYCLES:
        start = (edge_ns - 0.5) * 1e-9
        edge = crossing(times, waves["clk"], half, True, start)
        out = crossing(times, waves["match15"], half, kind == "full match", edge)
        found.append((out - edge) * 1e9)
    return found


def plot_search(times, waves, vdd, found, png):
    span = [index for index, moment in enumerate(times) if moment <= SEARCH_END_NS * 1e-9]
    ns = [times[index] * 1e9 for index in span]

    def trace(vector):
        return [waves[vector][index] for index in span]

    figure, axes = plt.subplots(4, 1, figsize=(7.6, 6.2), sharex=True,
                                gridspec_kw={"height_ratios": [1, 1, 1.8, 1]})
    axes[0].plot(ns, trace("clk"), color="black", lw=1)
    axes[0].set_ylabel("clk (V)")
    axes[1].plot(ns, trace("xs.sl0"), lw=1, label="sl0")
    axes[1].plot(ns, trace("xs.slb0"), lw=1, label="slb0")
    axes[1].set_ylabel("bit 0 (V)")
    axes[2].plot(ns, trace("xs.ml15"), lw=1.2, label="ml15")
    axes[2].plot(ns, trace("xs.rml"), lw=1.2, label="rml")
    axes[2].plot(ns, trace("xs.sae_n"), lw=0.9, ls="--", color="gray", label="sae_n")
    axes[2].set_ylabel("entry 15 (V)")
    axes[3].plot(ns, trace("match15"), color="black", lw=1)
    axes[3].set_ylabel("match15 (V)")
    for (edge_ns, kind), delay in zip(SEARCH_CYCLES, found):
        axes[0].text(edge_ns + 0.1, vdd * 0.55, kind, fontsize=8)
        axes[3].annotate(f"{delay:.2f} ns", xy=(edge_ns + delay, vdd / 2), xytext=(edge_ns + delay + 0.3, vdd * 0.45),
                         fontsize=8, arrowprops={"arrowstyle": "-", "lw": 0.6})
    for axis in axes:
        axis.set_ylim(-0.15 * vdd, 1.15 * vdd)
        axis.grid(lw=0.3)
        for edge_ns, _ in SEARCH_CYCLES:
            axis.axvline(edge_ns, color="gray", lw=0.4)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8, frameon=False)
    axes[3].set_xlabel("time (ns)")
    axes[3].set_xlim(0, SEARCH_END_NS)
    figure.suptitle(f"Search at ss ({vdd:.2f} V, -40 C), slice with the extracted tcam_sense", fontsize=10)
    save(figure, png)


def make_search():
    spec = signoff_sim("search", SEARCH_CORNER)
    folder = spec / "search" / SEARCH_CORNER
    bench_log = (folder / "run.log").read_text(errors="replace")
    log, times, waves, vdd = rerun(folder, spec.parent / "spice" / ".spiceinit", SEARCH_WAVES)
    for name in ("raw_time_miss_a_ns", "raw_time_match_ns", "raw_time_miss_b_ns"):
        first, again = log_value(bench_log, name, "the bench run"), log_value(log, name, "the rerun")
        if abs(first - again) > 1e-4:
            raise FigureError(f"the rerun gives {name} = {again}, the bench run {first}")
    found = search_times(times, waves, vdd)
    printed = [log_value(log, f"raw_time_{name}_ns", "the rerun") for name in ("miss_a", "match", "miss_b")]
    for delay, figure in zip(found, printed):
        if abs(delay - figure) > 0.02:
            raise FigureError(f"the waveform gives a search time of {delay:.3f} ns, the bench {figure:.3f} ns")
    plot_search(times, waves, vdd, found, DOC / "search_ss.png")
    print("search ss: clock to match15 " + ", ".join(f"{delay:.3f} ns" for delay in found))
    return spec


# OFFSET HISTOGRAM

def offset_samples(spec, corner, count):
    """offset_mv of samples 1 to count, each from its own run log."""
    folders = sorted(path.name for path in (spec / "offset").glob(f"{corner}_sample_*"))
    wanted = sorted(f"{corner}_sample_{sample}" for sample in range(1, count + 1))
    if folders != wanted:
        raise FigureError(f"{len(folders)} sample folders under {spec / 'offset'}, not samples 1 to {count}")
    values = []
    for sample in range(1, count + 1):
        path = spec / "offset" / f"{corner}_sample_{sample}" / "run.log"
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise FigureError(f"cannot read {path}: {error.strerror}") from None
        values.append(log_value(text, "offset_mv", str(path)))
    return values


def signoff_sigma(spec, corner, count):
    """signoff's own offset_sigma over the same samples, from values.csv."""
    path = spec / "values.csv"
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    where = f"{corner}, sigma of {count} samples"
    found = [line.get("value") for line in table if line.get("row") == "offset_sigma" and line.get("where") == where]
    if len(found) != 1:
        raise FigureError(f"{path} holds {len(found)} offset_sigma values at '{where}', not one")
    return number(found[0], f"offset_sigma in {path}")


def offset_figures(values, sigma_signoff):
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    if abs(sigma - sigma_signoff) > 1e-3 * max(1.0, sigma_signoff):
        raise FigureError(f"the samples give a sigma of {sigma:.4f} mV, signoff {sigma_signoff:.4f} mV")
    return mean, sigma


def plot_offset(values, mean, sigma, png):
    """The limit is on the spread, not on any one sample, so it is drawn as
    the normal curve of a 20 mV sigma about the samples' mean, beside the
    curve of the measured sigma."""
    figure, axis = plt.subplots(figsize=(6.0, 3.6))
    width = 4.0
    reach = width * max(15, math.ceil(max(abs(value - mean) for value in values) / width) + 1)
    low = width * math.floor((mean - reach) / width)
    bins = [low + edge * width for edge in range(round(2 * reach / width) + 2)]
    axis.hist(values, bins=bins, color="#7a9cc6", edgecolor="black", lw=0.5)
    axis.axvline(mean, color="black", lw=1)
    grid = [mean - reach + step * reach / 100 for step in range(201)]
    for spread, style, label in ((sigma, "tab:blue", f"normal, measured sigma {sigma:.2f} mV"),
                                 (OFFSET_LIMIT_MV, "tab:red", f"normal, sigma {OFFSET_LIMIT_MV:g} mV (the limit)")):
        curve = [len(values) * width / (spread * math.sqrt(2 * math.pi))
                 * math.exp(-0.5 * ((x - mean) / spread) ** 2) for x in grid]
        axis.plot(grid, curve, color=style, lw=1.2, ls="-" if spread == sigma else ":", label=label)
    axis.set_xlim(mean - reach, mean + reach)
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset, {len(values)} mismatch samples at tt (extracted core), mean {mean:.2f} mV",
                   fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(lw=0.3, axis="y")
    save(figure, png)


def make_offset():
    spec = signoff_sim("offset", OFFSET_CORNER, OFFSET_SAMPLES)
    values = offset_samples(spec, OFFSET_CORNER, OFFSET_SAMPLES)
    mean, sigma = offset_figures(values, signoff_sigma(spec, OFFSET_CORNER, OFFSET_SAMPLES))
    plot_offset(values, mean, sigma, DOC / "offset_histogram.png")
    print(f"offset tt: {len(values)} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
          f"from {min(values):.2f} to {max(values):.2f} mV")
    return spec


# ENERGY SPLIT

def energy_split(post):
    """(label, fJ) of each supply class of one search, and the whole in fJ, from the energy bench's post.log."""
    parts = []
    for label, name, copies in ENERGY_PARTS:
        value = log_value(post, name, "post.log")
        if value < 0:
            raise FigureError(f"{name} is negative: {value}")
        parts.append((label, copies * value))
    whole = log_value(post, "pj_per_search", "post.log") * 1000
    if whole <= 0:
        raise FigureError(f"search energy is not positive: {whole} fJ")
    total = sum(value for _, value in parts)
    if abs(total - whole) > 1e-3 * whole:
        raise FigureError(f"the parts add up to {total:.1f} fJ, the search to {whole:.1f} fJ")
    return parts, whole


def plot_energy(parts, whole, png):
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    labels = [label for label, _ in parts][::-1]
    values = [value / 1000 for _, value in parts][::-1]
    axis.barh(labels, values, color="#7a9cc6", edgecolor="black", lw=0.5)
    for row, value in enumerate(values):
        energy = value * 1000
        share = 100 * energy / whole
        text = f"{energy:.0f} fJ ({share:.1f} %)" if energy >= 10 else f"{energy:.2f} fJ ({share:.3f} %)"
        axis.text(value + whole / 1000 * 0.01, row, text, va="center", fontsize=8)
    axis.set_xlim(0, max(values) * 1.35)
    axis.set_xlabel("energy of one search (pJ)")
    axis.set_title(f"One search at tt, 15 of 16 entries missing: {whole / 1000:.2f} pJ, "
                   f"{whole / (ENTRIES * BITS):.2f} fJ/bit", fontsize=9)
    axis.tick_params(axis="y", labelsize=8)
    axis.grid(lw=0.3, axis="x")
    save(figure, png)


def make_energy():
    spec = signoff_sim("energy", ENERGY_CORNER)
    path = spec / "energy" / ENERGY_CORNER / "post.log"
    try:
        post = path.read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    parts, whole = energy_split(post)
    plot_energy(parts, whole, DOC / "energy_split.png")
    print("energy tt: " + ", ".join(f"{label} {value:.1f} fJ" for label, value in parts) + f", search {whole:.1f} fJ")
    return spec


# WRITE TIMING

def write_timing(times, waves, vdd, edge_ns):
    """Input latch closing, word-line pulse and cell flip of the write at edge_ns, in ns from the clock edge."""
    half = vdd / 2
    edge = crossing(times, waves["clk"], half, True, (edge_ns - 0.5) * 1e-9)
    closed = crossing(times, waves["xs.xctrl.hold"], half, True, edge)
    rise = crossing(times, waves["xs.wl15"], half, True, edge)
    fall = crossing(times, waves["xs.wl15"], half, False, rise)
    flip = crossing(times, waves["xs.xword15.xcell0.qb"], half, False, edge)
    if not edge < rise < flip:
        raise FigureError("the cell flipped before its word line rose")
    return {"latch_closed_ns": (closed - edge) * 1e9, "wl_rise_ns": (rise - edge) * 1e9,
            "wl_pulse_ns": (fall - rise) * 1e9, "cell_flip_ns": (flip - rise) * 1e9}


def setup_check(log, times, waves, vdd):
    """Wrong outputs of the setup rerun, and how long before the edge its we input crossed half supply, in ns."""
    errors = log_value(log, "setup_errors", "the setup rerun")
    half = vdd / 2
    edge = crossing(times, waves["clk"], half, True, (SETUP_EDGE_NS - 0.5) * 1e-9)
    arrival = crossing(times, waves["we"], half, True, (SETUP_EDGE_NS - 1.0) * 1e-9)
    return errors, (edge - arrival) * 1e9


def make_timing(corners):
    rows = []
    for corner in corners:
        spec = signoff_sim("leakage", corner)
        folder = spec / "leakage" / corner
        spiceinit = spec.parent / "spice" / ".spiceinit"
        _, times, waves, vdd = rerun(folder, spiceinit, WRITE_WAVES)
        figures = write_timing(times, waves, vdd, WRITE_EDGE_NS)
        shift = PERIOD_NS - INPUT_DELAY_NS - SETUP_NS
        log, times, waves, vdd = rerun(folder, spiceinit, SETUP_WAVES, lambda deck: inputs_moved(deck, shift),
                                       ['echo "setup_errors = $&errors"'])
        figures["setup_errors"], figures["setup_ns"] = setup_check(log, times, waves, vdd)
        rows.append((corner, figures))
        print(f"{corner}: analysis {analysis_seconds(spec):.1f} s in the signoff run", flush=True)
    print("corner  latches closed  wl15 rises  wl15 pulse  cell flips   we before edge  wrong outputs (ns, ns from the edge or from wl15)")
    for corner, figures in rows:
        print(f"{corner:6s}  {figures['latch_closed_ns']:14.3f}  {figures['wl_rise_ns']:10.3f}  "
              f"{figures['wl_pulse_ns']:10.3f}  {figures['cell_flip_ns']:10.3f}  {figures['setup_ns']:14.3f}  "
              f"{figures['setup_errors']:13.0f}")


# OUTPUT

def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)
    size = png.stat().st_size
    if size > PNG_BYTES:
        raise FigureError(f"{png.name} is {size} bytes, over {PNG_BYTES}")
    print(f"wrote {png.relative_to(ROOT)} ({size} bytes)")


PARTS = {"search": make_search, "offset": make_offset, "energy": make_energy}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("parts", nargs="*", help=f"of {', '.join(PARTS)} and timing; all but timing by default")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the timing part")
    arguments = parser.parse_args(argv[1:])
    unknown = [part for part in arguments.parts if part not in PARTS and part != "timing"]
    if unknown:
        parser.error(f"unknown part {unknown[0]}")
    arguments.parts = arguments.parts or list(PARTS)
    RUNS.mkdir(parents=True, exist_ok=True)
    try:
        for part in arguments.parts:
            start = time.monotonic()
            if part == "timing":
                make_timing(arguments.corners.split(","))
                continue
            spec = PARTS[part]()
            print(f"{part}: {time.monotonic() - start:.0f} s wall, "
                  f"{analysis_seconds(spec):.1f} s of ngspice analysis in the signoff run")
    except FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
