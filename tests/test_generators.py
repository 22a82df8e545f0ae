import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402
import show_run  # noqa: E402


@pytest.mark.parametrize("script, folder, names", [
    ("gen_netlists.py", "spice", ["tcam_word", "tcam_slice", "tcam16x16"]),
    ("gen_benches.py", "bench", list(gen_benches.BENCHES)),
])
def test_committed_files_match_their_generator(tmp_path, script, folder, names):
    subprocess.run([sys.executable, ROOT / "tools" / script, "--out", tmp_path], check=True)
    for name in names:
        suffix = ".spice" if folder == "spice" else ".sp"
        built = (tmp_path / f"{name}{suffix}").read_text()
        committed = (ROOT / folder / f"{name}{suffix}").read_text()
        assert built == committed, f"{folder}/{name}{suffix} is stale"


def test_array_netlist_has_every_cell_once():
    text = (ROOT / "spice" / "tcam16x16.spice").read_text()
    assert len(re.findall(r"^xword\d+ ", text, re.M)) == 16
    word = (ROOT / "spice" / "tcam_word.spice").read_text()
    assert len(re.findall(r"^xcell\d+ .*tcam_cell$", word, re.M)) == 16


def subckt_bodies(path):
    """name -> [header words, then each device line's words] of every .subckt
    in a netlist, with + continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for block in re.findall(r"^\.subckt (.*?)^\.ends", text, re.M | re.S):
        lines = [l.split("*")[0].split() for l in block.splitlines()]
        found[lines[0][0]] = [lines[0]] + [l for l in lines[1:] if l]
    return found


def search_gates(netlist, top, line):
    """Compare gates on a search line of a generated netlist: two a cell on
    each tcam_word or tcam_cell instance on it, and the m of each kit load
    whose gate it is (the replica's own finger is in tcam_sense)."""
    count = 0
    for words in subckt_bodies(ROOT / "spice" / netlist)[top][1:]:
        if words[-1] in ("tcam_word", "tcam_cell"):
            count += 2 * words.count(line)
        elif words[0].startswith("xload_") and "sky130_fd_pr__nfet_01v8" in words and words[2] == line:
            count += int(re.search(r"\bm=(\d+)", " ".join(words)).group(1))
    return count


@pytest.mark.parametrize("netlist, top", [("tcam16x16.spice", "tcam16x16"), ("tcam_slice.spice", "tcam_slice"),
                                         ("tcam_slice.spice", "tcam_slice_search")])
def test_replica_search_line_carries_a_full_column_less_its_own_finger(netlist, top):
    assert search_gates(netlist, top, "sl0") == 32
    assert search_gates(netlist, top, "sl5") == 32
    assert search_gates(netlist, top, "rsl") == 31


def test_no_multiplier_on_our_own_subcircuits():
    for path in list((ROOT / "spice").glob("*.spice")) + list((ROOT / "bench").glob("*.sp")):
        for line in path.read_text().splitlines():
            if re.match(r"^\s*x", line, re.I) and re.search(r"\btcam_\w+", line):
                assert not re.search(r"\sm\s*=", line, re.I), f"{path.name}: {line}"


# EXPECTED MATCH VECTORS

def test_ternary_compare_known_answers():
    array = gen_benches.Array(gen_benches.word("X" * 15 + "0"), "01XB" + "X" * 11)
    key_one = "1" + "0" * 15  # bit 0 is 1
    result = array.matches(key_one)
    assert result[15] is False  # stored 0, key 1
    assert result[0] is False and result[1] is True and result[2] is True
    assert result[3] is False  # qa = qb = 1 misses every key
    result = array.matches("0" * 16)
    assert result[15] is True and result[0] is True and result[1] is False and result[3] is False


def test_write_changes_only_the_addressed_entry():
    array = gen_benches.Array(gen_benches.word("0" * 16), "0" * 15)
    array.write(4, *gen_benches.care_data("1" * 16))
    assert array.value(4, 0) == "1"
    assert array.value(5, 0) == "0" and array.value(15, 0) == "0"


@pytest.mark.parametrize("name", ["function", "pattern", "search", "discriminate", "leakage", "energy"])
def test_every_critical_decision_is_a_transition(name, monkeypatch):
    captured = {}
    real_deck = gen_benches.deck

    def keep(title, sequence, *args, **kwargs):
        captured["sequence"] = sequence
        return real_deck(title, sequence, *args, **kwargs)

    monkeypatch.setattr(gen_benches, "deck", keep)
    gen_benches.BENCHES[name]()
    cycles = [c for c in captured["sequence"].cycles if c["kind"] == "search"]
    decisions = [c["expect"][15] for c in cycles]
    assert len(decisions) >= 2
    assert all(a != b for a, b in zip(decisions, decisions[1:]))


# INPUT WAVEFORMS

def test_inputs_change_half_a_nanosecond_after_the_edge():
    points = gen_benches.pwl([0, 1, 1, 0])
    # level 1 from 0.5 ns after edge 0 (1 ns), level 0 from 0.5 ns after edge 2 (11 ns)
    assert points == "0.000n 0 1.500n 0 1.580n {vdd} 11.500n {vdd} 11.580n 0"


# TIME STEP

def tran_of(name):
    lines = [l for l in (ROOT / "bench" / f"{name}.sp").read_text().splitlines() if l.startswith(".tran")]
    assert len(lines) == 1
    return lines[0].split()


@pytest.mark.parametrize("name", ["search", "energy"])
def test_timed_benches_step_at_the_print_step(name):
    fields = [f for f in tran_of(name) if f != "uic"]
    assert fields[1] == "20p" and len(fields) == 3  # no larger maximum step


def test_only_discriminate_starts_without_an_operating_point_and_checks_its_start():
    for name in gen_benches.BENCHES:
        assert ("uic" in tran_of(name)) == (name == "discriminate")
    text = (ROOT / "bench" / "discriminate.sp").read_text()
    assert "let errors = errors + start_errors" in text
    assert re.search(r"^  meas tran level find v\(match\$&entry\) at=0\.950n$", text, re.M)
    assert len(re.findall(r"xout\d+\.qn\)", text)) == 16  # both sides of each output latch
    # without an operating point, no active-low set or reset net may start at 0 V
    assert len(re.findall(r"xout\d+\.(set|reset)_n\)=\{vdd\}", text)) == 32
    for net in ("pulse_n", "set_n", "wset_n", "rst_n", "wrst_n", "wbusy_n"):
        assert f"v(xs.xctrl.{net})={{vdd}}" in text


@pytest.mark.parametrize("name", ["function", "pattern", "leakage", "discriminate"])
def test_counting_benches_step_at_most_50_ps(name):
    fields = [f for f in tran_of(name) if f != "uic"]
    assert fields[1] == "20p" and fields[3:] == ["0", "50p"]


@pytest.mark.parametrize("name, top", [("search", "tcam_slice_search"), ("discriminate", "tcam_slice_search"),
                                       ("function", "tcam_slice"), ("pattern", "tcam_slice"),
                                       ("leakage", "tcam_slice"), ("energy", "tcam_slice")])
def test_benches_without_writes_take_the_search_only_slice(name, top):
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    instance = re.search(r"^xs .*?(\S+)$", re.sub(r"\n\+", " ", text), re.M)
    assert instance and instance.group(1) == top


# OUTPUT CHECKS, RUN IN NGSPICE ON IDEAL LEVELS

def two_searches():
    sequence = gen_benches.Sequence(gen_benches.column_array(), [False] * 16)
    key = gen_benches.key_of(gen_benches.P_CRITICAL)
    sequence.search(key, "full match")
    sequence.search(gen_benches.flip(key, 0), "one-bit miss at the critical cell")
    return sequence


def expected_levels():
    return [list(cycle["expect"]) for cycle in two_searches().cycles]


def run_control(tmp_path, levels, stop_ns, control, names):
    """Runs control lines on match outputs that hold levels[k] from 1 ns
    after edge k (from time zero for k = 0) to their read at the end of
    cycle k; returns the ngspice output and the printed figures of the
    given names."""
    sources = []
    for entry in range(16):
        volts = [1.8 if cycle[entry] else 0 for cycle in levels]
        points = [f"0 {volts[0]}"]
        for index in range(1, len(levels)):
            change = gen_benches.edge_ns(index) + 1
            points += [f"{change}n {volts[index - 1]}", f"{change + 0.05}n {volts[index]}"]
        sources.append(f"vm{entry} match{entry} 0 pwl({' '.join(points)})")
    deck = "\n".join(["checks"] + sources + [f".tran 20p {stop_ns}n", ".control", "run",
                                             "let half = 0.9"] + control + [".endc", ".end", ""])
    (tmp_path / "checks.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "checks.sp"], cwd=tmp_path, capture_output=True, text=True)
    # a read after the end of the run may fail, nothing else
    faults = [line for line in result.stderr.splitlines()
              if re.match(r"(Error|Warning)", line) and not line.startswith("Error: measure  level ")]
    assert not faults, faults
    figures = dict(re.findall(rf"^({'|'.join(names)}) = (\S+)$", result.stdout, re.M))
    return result.stdout, tuple(float(figures[name]) for name in names)


def run_checks(tmp_path, levels, stop_ns):
    """The two searches' checks; returns the printed errors and false
    misses."""
    names = ["errors", "false_misses"]
    control = gen_benches.checks(two_searches()) + gen_benches.print_figures(names)
    return run_control(tmp_path, levels, stop_ns, control, names)[1]


def test_checks_pass_the_expected_vectors(tmp_path):
    levels = expected_levels()
    assert all(0 < sum(cycle) < 16 for cycle in levels)  # both kinds of output are read
    assert levels[0] != levels[1]
    assert run_checks(tmp_path, levels, 11.2) == (0, 0)


@pytest.mark.parametrize("cycle", [0, 1])
@pytest.mark.parametrize("want", [True, False])
def test_checks_count_one_wrong_output_of_either_sign(tmp_path, want, cycle):
    levels = expected_levels()
    entry = levels[cycle].index(want)
    levels[cycle][entry] = not want
    errors, false_misses = run_checks(tmp_path, levels, 11.2)
    assert errors == 1
    assert false_misses == (1 if want else 0)


@pytest.mark.parametrize("stop_ns, unread", [(4.0, [0, 1]), (8.0, [1])])
def test_checks_fail_a_run_cut_short(tmp_path, stop_ns, unread):
    levels = expected_levels()
    # every output of a cycle read after the end counts as unread, and an
    # expected match also as read low
    errors, false_misses = run_checks(tmp_path, levels, stop_ns)
    assert errors == false_misses == sum(16 + sum(levels[cycle]) for cycle in unread)


def test_checks_print_every_read_for_show_run(tmp_path):
    levels = expected_levels()
    names = ["errors"]
    control = gen_benches.checks(two_searches()) + gen_benches.print_figures(names)
    output, _ = run_control(tmp_path, levels, 11.2, control, names)
    read = show_run.samples(output)
    assert sorted(read) == [(cycle, entry) for cycle in range(2) for entry in range(16)]
    for cycle in range(2):
        assert [read[(cycle, entry)] > 0.9 for entry in range(16)] == levels[cycle]


START = [entry % 3 == 0 for entry in range(16)]


@pytest.mark.parametrize("wrong, stop_ns, counted", [
    (None, 2.0, 0), (0, 2.0, 1), (1, 2.0, 1),
    (None, 0.5, 16 + sum(START)),  # cut short before the 0.95 ns read
])
def test_start_checks(tmp_path, wrong, stop_ns, counted):
    levels = [list(START)]
    if wrong is not None:
        levels[0][wrong] = not levels[0][wrong]
    names = ["start_errors", "errors"]
    control = ["let errors = 0"] + gen_benches.start_checks(START) + gen_benches.print_figures(names)
    assert run_control(tmp_path, levels, stop_ns, control, names)[1] == (counted, counted)


# LINE DIFFERENCES WHEN THE CRITICAL LATCH STARTS, RUN IN NGSPICE ON RAMPS

def run_start(tmp_path, hit, drains_points):
    """ml15 falls 0.6 V/ns and rml 1.0 V/ns from 2 ns; both drains follow
    drains_points. Returns the ngspice output."""
    sources = ["vml xs.ml15 0 pwl(0 1.8 2n 1.8 3n 1.2)", "vrml xs.rml 0 pwl(0 1.8 2n 1.8 3n 0.8)",
               "vtrip xs.trip 0 pwl(0 0 2.2n 0 2.3n 1.8)"]
    sources += [f"v{node[-2:]} {node} 0 pwl({drains_points})" for node in gen_benches.LATCH_DRAINS]
    lines, started, line_start = gen_benches.latch_start("case", 1.0, hit)
    control = ["let half = 0.9"] + gen_benches.drains_vector() + lines + [f"let figure = {line_start}"]
    control += gen_benches.print_if(started, ["figure"], "no start")
    deck = "\n".join(["start"] + sources + [".tran 10p 4n", ".control", "run"] + control + [".endc", ".end", ""])
    (tmp_path / "start.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "start.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    return result.stdout


@pytest.mark.parametrize("hit, line_mv", [(True, 210), (False, -210)])
def test_latch_start_reads_the_lines_when_the_drains_rise(tmp_path, hit, line_mv):
    # each drain reaches 25 mV at 2.525 ns: ml15 1.485 V, rml 1.275 V
    output = run_start(tmp_path, hit, "0 0 2.5n 0 2.6n 0.1")
    figure = re.search(r"^figure = (\S+)$", output, re.M)
    assert figure and float(figure.group(1)) == pytest.approx(line_mv, abs=2)


def test_latch_start_waits_for_the_reset_of_a_late_cycle_before(tmp_path):
    # still set at the edge from the cycle before, reset at 1.55 ns before the trip (2.25 ns), then the rise
    output = run_start(tmp_path, True, "0 0.2 1.5n 0.2 1.6n 0 2.5n 0 2.6n 0.1")
    figure = re.search(r"^figure = (\S+)$", output, re.M)
    assert figure and float(figure.group(1)) == pytest.approx(210, abs=2)


# never rising, set from the cycle before with no reset in this one, and reset only after the trip
@pytest.mark.parametrize("points", ["0 0 4n 0", "0 0.2 4n 0.2", "0 0.2 2.4n 0.2 2.45n 0 2.5n 0 2.6n 0.1"])
def test_latch_start_prints_nothing_without_a_start_of_its_own(tmp_path, points):
    output = run_start(tmp_path, True, points)
    assert "no start" in output
    assert not re.search(r"^figure = ", output, re.M)


@pytest.mark.parametrize("name, count", [("search", 3), ("discriminate", 2)])
def test_every_timed_decision_reads_the_lines_when_the_latch_starts(name, count):
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    assert "let drains = v(xs.xsense.xslice_dp) + v(xs.xsense.xslice_dn)" in text
    assert "v(xs.xsense.xslice_dp) v(xs.xsense.xslice_dn)" in re.search(r"^save .*$", text, re.M).group(0)
    assert len(re.findall(r"^meas tran start_\w+ when drains=0.05 rise=1 td=", text, re.M)) == count
    if name == "discriminate":
        for kind in ("match", "miss"):
            assert len(re.findall(rf'^  echo "line_{kind}_start_mv = ', text, re.M)) == 1


def test_search_full_matches_are_all_sixteen_entries_after_a_miss():
    text = (ROOT / "bench" / "search.sp").read_text()
    cycles = re.findall(r"^\*\s+[\d.]+\s+search\s+([01]{16})\s+(.*)$", text, re.M)
    assert [label for _, label in cycles].count("full match, all 16 entries") == 2
    for (before, _), (vector, label) in zip(cycles, cycles[1:]):
        if label.startswith("full match"):
            assert vector == "1" * 16 and before[0] == "0"
    # each one-bit miss at the critical cell also misses in the 10 entries that store 1
    misses = [vector for vector, label in cycles if label.startswith("one-bit miss")]
    assert misses and all(vector.count("0") == 11 for vector in misses)


# DECK SIZE AND READ TABLE

def read_table(text):
    text = re.sub(r"\n\+", " ", text)
    return {name: values.split() for name, values in re.findall(r"^compose (\w+) values (.*)$", text, re.M)}


@pytest.mark.parametrize("name", ["function", "pattern", "search", "discriminate", "leakage", "energy"])
def test_every_cycle_of_the_table_is_read_once_at_its_vector(name):
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    cycles = re.findall(r"^\*\s+([\d.]+)\s+(?:search|write|idle)\s+([01-]{16})\s", text, re.M)
    table = read_table(text)
    read = [(int(c), t, int(w)) for c, t, w in zip(table["read_cycle"], table["read_at"], table["expect"])]
    assert len(read) == len(table["read_cycle"]) == len(table["read_at"]) == len(table["expect"])
    wanted = [(index, f"{float(edge) + 4.8:.3f}n", int(vector, 2))
              for index, (edge, vector) in enumerate(cycles) if "-" not in vector]
    assert read == wanted
    assert len(re.findall(r"find v\(match", text)) == 1 + (name == "discriminate")


@pytest.mark.parametrize("name", ["function", "pattern", "search", "discriminate", "leakage", "energy"])
def test_decks_are_short(name):
    assert len((ROOT / "bench" / f"{name}.sp").read_text().splitlines()) < 600


# START STATE NODES

def subcircuits():
    """name -> (tokens used as nets, {instance: subcircuit}) of every .subckt
    under spice/."""
    found = {}
    for path in (ROOT / "spice").glob("*.spice"):
        for name, (header, *body) in subckt_bodies(path).items():
            nets = set(header[1:])
            instances = {}
            for words in body:
                nets.update(w for w in words[1:] if "=" not in w)
                if words[0].lower().startswith("x"):
                    instances[words[0].lower()] = words[-1] if "=" not in words[-1] else None
            found[name] = (nets, instances)
    return found


@pytest.mark.parametrize("name", ["function", "pattern", "search", "discriminate", "leakage", "energy"])
def test_every_start_node_exists_in_the_netlists(name):
    """A start value on a node that is not there would be dropped, and the
    start would not be the one the bench claims."""
    cells = subcircuits()
    text = re.sub(r"\n\+", " ", (ROOT / "bench" / f"{name}.sp").read_text())
    top = re.search(r"^xs .* (tcam_slice\w*)$", text, re.M).group(1)
    paths = re.findall(r"v\((xs\.[\w.]+)\)=", re.search(r"^\.ic .*$", text, re.M).group(0))
    assert len(paths) > 100
    for path in paths:
        *instances, net = path.split(".")[1:]
        cell = top
        for instance in instances:
            cell = cells[cell][1][instance]
        assert net in cells[cell][0], f"{path}: no net {net} in {cell}"
