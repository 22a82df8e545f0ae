#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import dataclasses
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/tcam.toml"
WORK = ROOT / "build" / "crossings"
SNAPSHOT = WORK / "snapshot"
RUNS = WORK / "runs"
RECORD = ROOT / "doc" / "crossings.md"
LEVELS = "signoff/tcam_sense.toml"
SAMPLES = 100


class FigureError(Exception):
    pass


# LIMITS AND AIMS

@dataclasses.dataclass(frozen=True)
class Bound:
    kind: str  # "max" or "min"
    value: float
    unit: str
    role: str  # "limit" or "aim"
    source: str

    def text(self):
        word = "at most" if self.kind == "max" else "at least"
        return f"{self.role}: {word} {self.value:g} {self.unit}".rstrip() + f" ({self.source})"


def verdict(value, bound):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"no finite figure to compare: {value!r}")
    if bound.kind == "max":
        return "met" if value <= bound.value else "missed"
    if bound.kind == "min":
        return "met" if value >= bound.value else "missed"
    raise FigureError(f"unknown bound kind {bound.kind}")


SEARCH_TIME = Bound("max", 3.0, "ns", "limit", "search_time")
NO_FALSE_MISS = Bound("max", 0, "", "limit", "no_false_miss")
NO_ERRORS = Bound("max", 0, "", "limit", "function")
TOLD_APART = Bound("max", 0, "", "limit", "told_apart")
MARGIN = Bound("min", 300, "mV", "aim", "sense margin at sae")
PRECHARGE = Bound("max", 1.0, "ns", "aim", "precharge restore")
PRECHARGE_DONE = Bound("max", 5.0, "ns", "aim", "back before the next edge")
OFFSET_SIGMA = Bound("max", 20, "mV", "aim", "offset budget; the offset_sigma limit is at tt")


# READING FIGURES

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{where} is not finite: {text!r}")
    return value


def csv_value(path, row):
    """The one value of a row in signoff's values.csv."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    if not table or not {"row", "value"} <= set(table[0]):
        raise FigureError(f"{path} has no row and value columns")
    found = [line["value"] for line in table if line["row"] == row]
    if len(found) != 1:
        raise FigureError(f"{path} holds {len(found)} values of row {row}, not one")
    return number(found[0], f"{row} in {path}")


def log_value(text, name, where="the log"):
    """The value of a figure printed exactly once as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise FigureError(f"{name} is printed {len(found)} times in {where}, not once")
    return number(found[0], f"{name} in {where}")


def log_file_value(path, name):
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    return log_value(text, name, str(path))


def smallest(values):
    values = list(values)
    if not values:
        raise FigureError("no values to take the smallest of")
    return min(values)


def spread(values):
    """Mean, sample sigma, smallest and largest."""
    values = list(values)
    if len(values) < 2:
        raise FigureError(f"a sigma needs two values or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def failed_in_summary(output, bench):
    """How many runs signoff's own summary line for the bench counts as failed."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
    if len(lines) != 1:
        raise FigureError(f"signoff printed {len(lines)} summary lines for {bench}, not one")
    counted = re.search(r": (\d+) of (\d+) runs failed", lines[0])
    return int(counted[1]) if counted else 0


def run_fault(output, bench):
    """signoff's reason for a run that gave no values, or its summary line."""
    for line in output.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            return line.split(": ", 1)[1].strip()
    return "signoff printed no summary line for the bench"


# CASES

@dataclasses.dataclass
class Case:
    name: str
    crossing: str
    bench: str
    corner: str
    at: tuple = ()
    samples: int = 0

    def command(self, cores, out):
        words = ["signoff", "sim", CONFIG, self.bench, "--schematic", "--corner", self.corner]
        for name, value in self.at:
            words += ["--at", f"{name}={value}"]
        if self.samples:
            words += ["--samples", str(self.samples)]
        return words + ["-j", str(cores), "--out", str(out)]


@dataclasses.dataclass
class Figure:
    name: str
    value: float = None
    bound: Bound = None
    result: str = ""
    text: str = ""  # shown in place of a plain value


@dataclasses.dataclass
class Outcome:
    case: Case
    command: str
    seconds: float = 0.0
    figures: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)


CROSSINGS = [
    ("ss_85c", "ss at 85 C", "ss", (("temp", 85),)),
    ("sf_85c", "sf at 85 C", "sf", (("temp", 85),)),
    ("fs_m40c", "fs at -40 C", "fs", (("temp", -40),)),
    ("ff_m40c", "ff at -40 C", "ff", (("temp", -40),)),
    ("ff_1v62", "ff at 1.62 V", "ff", (("vdd", 1.62),)),
    ("tt_m40c", "tt at -40 C", "tt", (("temp", -40),)),
    ("tt_85c", "tt at 85 C", "tt", (("temp", 85),)),
]
WIRE_LOADS = (0.85, 1.15)
RML_WIRES = (0.7, 1.3)  # the replica is a timer, so its wiring is crossed alone
OFFSET_CORNERS = ("ss", "ff")


def cases(levels):
    single = [Case(f"{name}_{bench}", crossing, bench, corner, at)
              for name, crossing, corner, at in CROSSINGS for bench in ("search", "leakage", "function")]
    single += [Case(f"{corner}_wire{load:g}_{bench}", f"{corner}, wire load x{load:g}", bench, corner, (("wire_load", load),))
               for corner in ("ss", "ff") for load in WIRE_LOADS for bench in ("search", "leakage")]
    single += [Case(f"ss_rml{scale:g}_search", f"ss, replica wiring x{scale:g}", "search", "ss", (("rml_wire", scale),))
               for scale in RML_WIRES]
    mismatch = [Case("sf_discriminate", "sf mismatch", "discriminate", "sf", samples=SAMPLES)]
    mismatch += [Case(f"{corner}_offset", f"{corner} mismatch, rml at {vrml:g} V", "offset", corner, (("vrml", vrml),), SAMPLES)
                 for corner, vrml in levels.items()]
    return single, mismatch


# FIGURES OF A RUN

SINGLE_FIGURES = {
    "search": [("time_ns", "search_time", SEARCH_TIME), ("margin_match_mv", None, MARGIN),
               ("margin_miss_mv", None, MARGIN), ("precharge_ns", None, PRECHARGE),
               ("precharge_done_ns", None, PRECHARGE_DONE)],
    "leakage": [("false_misses", "no_false_miss", NO_FALSE_MISS)],
    "function": [("errors", "function", NO_ERRORS)],
}


def run_folders(out, bench):
    return sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())


def single_figures(outcome, out, output):
    """Row figures from values.csv, so that only a run that signoff kept gives one; the others from post.log."""
    bench = outcome.case.bench
    table = out / "spec" / "values.csv"
    folders = run_folders(out, bench)
    try:
        if len(folders) != 1:
            raise FigureError(f"{len(folders)} run folders for {bench}, not one")
        csv_value(table, SINGLE_FIGURES[bench][0][1])
    except FigureError as error:
        reason = f"{run_fault(output, bench)} ({error})"
        outcome.failures.append(reason)
        for name, _, bound in SINGLE_FIGURES[bench]:
            outcome.figures.append(Figure(name, bound=bound, result="failed", text="no figure, see the summary"))
        return
    for name, row, bound in SINGLE_FIGURES[bench]:
        try:
            value = csv_value(table, row) if row else log_file_value(folders[0] / "post.log", name)
            outcome.figures.append(Figure(name, value, bound, verdict(value, bound)))
        except FigureError as error:
            outcome.figures.append(Figure(name, bound=bound, result="failed", text=f"no figure: {error}"))
            outcome.failures.append(f"{name}: {error}")


def sample_number(folder):
    found = re.search(r"sample_(\d+)$", folder.name)
    if not found:
        raise FigureError(f"{folder} is not a sample's folder")
    return int(found[1])


def sample_values(out, bench, names):
    """{sample: {name: value}} for the samples that printed every name, and {sample: reason} for the rest."""
    values, missing = {}, {}
    for folder in run_folders(out, bench):
        sample = sample_number(folder)
        try:
            values[sample] = {name: log_file_value(folder / "run.log", name) for name in names}
        except FigureError as error:
            missing[sample] = str(error)
    return values, missing


def mismatch_figures(outcome, out, output):
    case = outcome.case
    names = ("errors", "margin_0_mv", "margin_1_mv") if case.bench == "discriminate" else ("offset_mv",)
    values, missing = sample_values(out, case.bench, names)
    if len(values) + len(missing) != case.samples:
        outcome.failures.append(f"{len(values) + len(missing)} sample folders, not {case.samples}")
    voided = failed_in_summary(output, case.bench)
    if voided != len(missing):
        outcome.failures.append(f"signoff counts {voided} failed samples, and {len(missing)} logs lack a figure")
    if missing:
        first = min(missing)
        outcome.failures.append(f"{len(missing)} samples gave no figure (sample {first}: {missing[first]})")
    outcome.figures.append(Figure("samples with no figure", len(missing), result="failed" if missing else ""))
    try:
        if not values:
            raise FigureError("no sample gave a figure")
        samples, over = list(values.values()), f"over {len(values)} samples"
        if case.bench == "discriminate":
            wrong = sum(sample["errors"] for sample in samples)
            outcome.figures.append(Figure(f"wrong decisions {over}", wrong, TOLD_APART, verdict(wrong, TOLD_APART)))
            outcome.figures.append(Figure("samples with a wrong decision", sum(sample["errors"] > 0 for sample in samples)))
            for name, kind in (("margin_0_mv", "full match"), ("margin_1_mv", "one-bit miss")):
                least = smallest(sample[name] for sample in samples)
                outcome.figures.append(Figure(f"smallest {name} ({kind}) {over}", least, MARGIN, verdict(least, MARGIN)))
        else:
            mean, sigma, least, most = spread(sample["offset_mv"] for sample in samples)
            outcome.figures.append(Figure(f"offset_mv mean {over}", mean))
            outcome.figures.append(Figure(f"offset_mv sigma {over}", sigma, OFFSET_SIGMA, verdict(sigma, OFFSET_SIGMA)))
            outcome.figures.append(Figure("offset_mv min", least))
            outcome.figures.append(Figure("offset_mv max", most))
    except FigureError as error:
        outcome.figures.append(Figure("sample figures", result="failed", text=f"no figure: {error}"))
        outcome.failures.append(str(error))


# RUNNING

def run_case(case, cores):
    out = RUNS / case.name
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    words = case.command(cores, pathlib.Path("..", "runs", case.name).as_posix())
    outcome = Outcome(case, " ".join(words))
    start = time.monotonic()
    try:
        done = subprocess.run(words, cwd=SNAPSHOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        outcome.failures.append(f"signoff did not start: {error}")
        outcome.figures.append(Figure("run", result="failed", text="no figure, signoff did not start"))
        return outcome
    outcome.seconds = time.monotonic() - start
    (out / "signoff.log").write_text(done.stdout, encoding="utf-8")
    if not (out / "spec" / "values.csv").exists():
        last = done.stdout.strip().splitlines()[-1:] or ["no output"]
        outcome.failures.append(f"signoff ended with code {done.returncode} and no values.csv: {last[0]}")
        outcome.figures.append(Figure("run", result="failed", text="no figure, signoff wrote no values.csv"))
        return outcome
    try:
        (mismatch_figures if case.samples else single_figures)(outcome, out, done.stdout)
    except FigureError as error:
        outcome.failures.append(str(error))
        outcome.figures.append(Figure("run", result="failed", text=f"no figure: {error}"))
    return outcome


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.rstrip("\n")


def take_snapshot():
    shutil.rmtree(WORK, ignore_errors=True)
    shutil.copytree(ROOT, SNAPSHOT, symlinks=True,
                    ignore=lambda folder, names: [name for name in names if pathlib.Path(folder) == ROOT and name in ("build", ".git")])
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()]
    return {
        "commit": git("rev-parse", "--short", "HEAD"),
        "changed": changed,
        "offset_revision": git("log", "-1", "--format=%h", "--", "bench/offset.sp"),
        "offset_changed": any(path == "bench/offset.sp" for path in changed),
    }


def held_levels():
    """rml at sae in the search bench, for each offset corner, as the drawn core's configuration holds it."""
    with open(SNAPSHOT / LEVELS, "rb") as stream:
        table = tomllib.load(stream)
    levels = {corner["name"]: corner.get("params", {}).get("vrml") for corner in table.get("corner", [])}
    return {corner: levels[corner] for corner in OFFSET_CORNERS if isinstance(levels.get(corner), (int, float))}


def corner_table():
    """The corners of the configuration and of the files that it includes."""
    corners, files = {}, [CONFIG]
    while files:
        with open(SNAPSHOT / files.pop(), "rb") as stream:
            table = tomllib.load(stream)
        corners |= {corner["name"]: corner for corner in table.get("corner", [])}
        files += [table["include"]] if isinstance(table.get("include"), str) else table.get("include", [])
    return corners


# RECORD

def formatted(value, name):
    if value is None:
        return ""
    unit = "ns" if "_ns" in name else "mV" if "_mv" in name else ""
    if not unit and float(value).is_integer():
        return f"{int(value)}"
    return f"{value:.4g} {unit}".strip()


def conditions(case, corners):
    if case.corner not in corners:
        return f"corner {case.corner} is not in {CONFIG}"
    corner = dict(corners[case.corner])
    changes = dict(case.at)
    vdd, temp = changes.pop("vdd", corner["vdd"]), changes.pop("temp", corner["temp"])
    extra = ", ".join(f"{name} {value:g}" for name, value in changes.items())
    return f"{corner['process']}, {vdd:.2f} V, {temp:g} C" + (f", {extra}" if extra else "")


def figure_rows(outcomes, corners):
    lines = ["| crossing | conditions | bench | figure | value | limit or aim | result | run |", "|---" * 8 + "|"]
    for outcome in outcomes:
        for figure in outcome.figures:
            value = figure.text or formatted(figure.value, figure.name)
            bound = figure.bound.text() if figure.bound else ""
            lines.append(f"| {outcome.case.crossing} | {conditions(outcome.case, corners)} | {outcome.case.bench} "
                         f"| {figure.name} | {value} | {bound} | {figure.result} | `{outcome.case.name}` |")
    return lines


def misses(outcomes, role):
    return [f"{outcome.case.crossing} {outcome.case.bench} {figure.name} = {formatted(figure.value, figure.name)}, {figure.bound.text()}"
            for outcome in outcomes for figure in outcome.figures
            if figure.result == "missed" and figure.bound.role == role]


def write_record(snapshot, corners, single, mismatch, not_run, cores, seconds):
    outcomes = single + mismatch
    limit_misses, aim_misses = misses(outcomes, "limit"), misses(outcomes, "aim")
    failed = [outcome for outcome in outcomes if outcome.failures]
    changed = snapshot["changed"]
    tree = (f"The working tree had uncommitted changes in {len(changed)} paths when it was copied ({', '.join(changed)}), "
            "and the copy holds them." if changed else "The working tree had no uncommitted changes.")
    held = " and ".join(f"{dict(outcome.case.at)['vrml']:g} V at {outcome.case.corner}"
                        for outcome in mismatch if outcome.case.bench == "offset") or "no level"
    offset_revision = snapshot["offset_revision"] + (" with uncommitted changes" if snapshot["offset_changed"] else "")
    locked = [f"{name} ({corner['vdd']:.2f} V, {corner['temp']:g} C)" for name, corner in corners.items()]
    lines = [
        "This file is generated by tools/crossings.py (`make crossings`). Edit the script, not this file.",
        "",
        "# Crossings outside the locked corners",
        "",
        f"The locked corners are {', '.join(locked[:-1])} and {locked[-1]}. The specification allows 1.62 to 1.98 V and -40 to 85 C, so each block's shortest "
        "benches (`search`, `leakage` and `function`) are run once at the crossings that the five corners leave out. "
        "The macro has no kit passives and its wire loads are plain capacitors, so the corners' res and cap settings "
        "move nothing. The passives are crossed against the transistors by scaling every wire estimate "
        "(`wire_load` 0.85 and 1.15) at ss and at ff. The mismatch records hold `discriminate` at sf and `offset` "
        f"at ss and ff, {SAMPLES} samples each with signoff's default seeds.",
        "",
        f"Every figure is from the schematic: the drawn core is not extracted in these runs. The runs are of commit "
        f"{snapshot['commit']}. {tree} Each run was made by `signoff sim` from a copy of the tree in "
        f"`build/crossings/snapshot`, in its own folder under `build/crossings/runs`, with {cores} runs at once "
        f"(one core each) and the mismatch cases on {cores} cores. The whole record took {seconds / 60:.0f} minutes "
        "of wall time. Figures are read from each run's `spec/values.csv`, `post.log` (search) and `run.log`. "
        "Limits are the specification's rows, aims are the architecture's. A run that gave no figure is listed as "
        "failed with its reason.",
        "",
        "## Summary",
        "",
    ]
    lines += [f"- Limits missed: {len(limit_misses)}." if limit_misses else "- Every limit was met where a figure was made."]
    lines += [f"  - {text}" for text in limit_misses]
    lines += [f"- Aims missed: {len(aim_misses)}." if aim_misses else "- Every aim was met where a figure was made."]
    lines += [f"  - {text}" for text in aim_misses]
    lines += [f"- Runs that failed or gave no figure: {len(failed)}." if failed else "- Every run gave its figures."]
    lines += [f"  - `{outcome.case.name}`: {'; '.join(outcome.failures)}" for outcome in failed]
    lines += ["", "## Crossings and wire loads", "",
              "The search margins are taken at `sae`. The precharge figures are the slowest restore of `ml15` and "
              "`rml` to within 20 mV of vdd after a one-bit and an all-bit miss, from `pre_n` falling and from the "
              "clock edge.", ""]
    lines += figure_rows(single, corners)
    lines += ["", "## Mismatch records", "",
              "`discriminate` counts wrong decisions between a full match and a one-bit miss in each sample, and "
              "prints the margin of each at `sae` (margin_0_mv for the full match, margin_1_mv for the one-bit miss). "
              f"`offset` holds `rml` at the level that the search bench shows at `sae` for the corner and ramps `ml` "
              f"across it. The levels ({held}) are the corner parameters of `{LEVELS}`, which holds them for the "
              "extracted core, while the core in these runs is the schematic. The offset records are of bench/offset.sp at revision "
              f"{offset_revision}. A sample whose `ml` ramp showed no decision flip gives no offset figure.", ""]
    lines += figure_rows(mismatch, corners)
    lines += ["", "## Runs", "",
              f"Each command was run in `build/crossings/snapshot`.", "",
              "| run | command | wall time | result |", "|---|---|---|---|"]
    for outcome in outcomes:
        result = "failed" if outcome.failures else "ran"
        lines.append(f"| `{outcome.case.name}` | `{outcome.command}` | {outcome.seconds / 60:.1f} min | {result} |")
    lines += ["", "## Not run", ""]
    lines += [f"- {text}" for text in not_run]
    lines += [
        "- The extracted core: every run above is on the schematic.",
        "- `pattern`, `energy`, `discriminate` and `offset` at the crossings, which were left to the locked corners.",
    ]
    RECORD.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv):
    parser = argparse.ArgumentParser(description="Crossings outside the locked corners and mismatch records.")
    parser.add_argument("--cores", type=int, default=4, help="runs at once, and cores of a mismatch case")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores takes 1 or more")

    start = time.monotonic()
    snapshot = take_snapshot()
    corners = corner_table()
    try:
        levels, unread = held_levels(), ""
    except (OSError, tomllib.TOMLDecodeError) as error:
        levels, unread = {}, f", which could not be read ({error})"
    not_run = [f"`offset` at {corner}: no rml level (vrml) for the corner in {LEVELS}{unread}"
               for corner in OFFSET_CORNERS if corner not in levels]
    single, mismatch = cases(levels)
    print(f"crossings: commit {snapshot['commit']}, {len(snapshot['changed'])} uncommitted changes, "
          f"{len(single)} single runs and {len(mismatch)} mismatch cases on {args.cores} cores", flush=True)

    # SINGLE RUNS
    single_outcomes = []
    with concurrent.futures.ThreadPoolExecutor(args.cores) as pool:
        for outcome in pool.map(lambda case: run_case(case, 1), single):
            single_outcomes.append(outcome)
            print(f"crossings: {outcome.case.name} {'failed' if outcome.failures else 'ran'} "
                  f"in {outcome.seconds / 60:.1f} min", flush=True)

    # MISMATCH CASES
    mismatch_outcomes = []
    for case in mismatch:
        mismatch_outcomes.append(outcome := run_case(case, args.cores))
        print(f"crossings: {case.name} {'failed' if outcome.failures else 'ran'} in {outcome.seconds / 60:.1f} min", flush=True)

    write_record(snapshot, corners, single_outcomes, mismatch_outcomes, not_run, args.cores, time.monotonic() - start)
    failed = [outcome.case.name for outcome in single_outcomes + mismatch_outcomes if outcome.failures]
    print(f"crossings: wrote {RECORD.relative_to(ROOT)}; {len(failed)} cases failed"
          + (f": {', '.join(failed)}" if failed else "") + (f"; not run: {'; '.join(not_run)}" if not_run else ""), flush=True)
    return 1 if failed or not_run else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
