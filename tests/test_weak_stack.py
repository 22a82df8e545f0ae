import math
import pathlib
import re
import subprocess
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402
import weak_stack  # noqa: E402

CASES = ROOT / "tests" / "cases"


# KNOB

@pytest.mark.parametrize("strength, width, length", [
    (1.0, 0.6, 0.15), (0.9, 0.54, 0.15), (0.7, 0.42, 0.15), (0.3, 0.42, 0.535), (0.1, 0.42, 2.78)])
def test_geometry_known_answers(strength, width, length):
    assert weak_stack.geometry(strength) == (pytest.approx(width), pytest.approx(length))


def test_geometry_weakens_steadily_on_the_grid():
    sizes = [weak_stack.geometry(k / 100) for k in range(5, 101)]
    widths, lengths = zip(*sizes)
    assert all(a <= b for a, b in zip(widths, widths[1:]))
    assert all(a >= b for a, b in zip(lengths, lengths[1:]))
    assert min(widths) == 0.42 and min(lengths) == 0.15
    for value in widths + lengths:
        assert abs(value / 0.005 - round(value / 0.005)) < 1e-6


@pytest.mark.parametrize("strength", [0, -0.2, 1.2])
def test_geometry_refuses_a_strength_out_of_range(strength):
    with pytest.raises(weak_stack.WeakStackError):
        weak_stack.geometry(strength)


# WEAKENED NETLIST

def device(text, name):
    line = re.search(rf"^{name} .*$", text, re.M).group(0)
    return dict(word.split("=") for word in line.split()[6:]), line.split()[1:6]


def test_only_the_stored_one_fingers_change_with_their_junctions():
    committed = (ROOT / "spice" / "tcam_cell.spice").read_text()
    weak = weak_stack.weak_cell(committed, 0.42, 0.5)
    assert weak.startswith(".subckt tcam_cell_weak ") and weak.rstrip().endswith(".ends tcam_cell_weak")
    changed = [a for a, b in zip(committed.splitlines(), weak.splitlines()) if a != b]
    assert len(changed) == 4 + 2  # the four devices, .subckt and .ends
    data, nodes = device(weak, "xdb1")
    assert nodes == ["ml", "qb", "nb1", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(data["w"]) == 0.42 and float(data["l"]) == 0.5
    # the shared ml drain, the inner node, and the source on vss
    assert float(data["ad"]) == pytest.approx(0.0609) and float(data["pd"]) == pytest.approx(0.71)
    assert float(data["as"]) == pytest.approx(0.0441) and float(data["ps"]) == pytest.approx(0.21)
    select, nodes = device(weak, "xsb2")
    assert nodes[:3] == ["nb2", "slb", "vss"]
    assert float(select["as"]) == pytest.approx(0.1218) and float(select["ps"]) == pytest.approx(1.42)
    assert device(weak, "xda1")[0]["w"] == "0.6"  # cell A's stack is untouched


def test_a_cell_without_its_fingers_fails():
    committed = (ROOT / "spice" / "tcam_cell.spice").read_text()
    with pytest.raises(weak_stack.WeakStackError):
        weak_stack.weak_cell(committed.replace("xdb2 ", "xdbx "), 0.42, 0.5)


def test_only_entry_15_bit_0_takes_the_weak_cell():
    text = weak_stack.weak_netlist(0.42, 0.5)
    assert len(re.findall(r"^\.subckt ", text, re.M)) == 3
    assert re.findall(r"^(x\w+) .* tcam_cell_weak$", text, re.M) == ["xcell0"]
    assert len(re.findall(r"^xcell\d+ .* tcam_cell$", text, re.M)) == 15
    assert re.findall(r"^(x\w+) .* tcam_word_weak$", text, re.M) == ["xword15"]
    assert not re.search(r"^\+", text, re.M)
    slice_search = weak_stack.subcircuit((ROOT / "spice" / "tcam_slice.spice").read_text(), "tcam_slice_search")
    top = weak_stack.subcircuit(text, "tcam_slice_weak")
    assert top.replace("tcam_slice_weak", "tcam_slice_search").replace("tcam_word_weak", "tcam_word") == slice_search


# DECK

def test_deck_text(tmp_path):
    weak = tmp_path / "weak_1.spice"
    weak.write_text(weak_stack.weak_netlist(0.42, 0.5))
    text = weak_stack.deck_text("/runs/header.spice", "/runs/cells.spice", weak)
    assert text.splitlines()[1:4] == [".include /runs/header.spice", ".include /runs/cells.spice",
                                      f".include {weak}"]
    assert f".include {ROOT}/spice/tcam_slice.spice" in text and "../" not in text
    assert re.search(r"^xs .*tcam_slice_weak$", re.sub(r"\n\+", " ", text), re.M)
    cycles = re.findall(r"^\*\s+([\d.]+)\s+search\s+([01]{16})\s+(.*)$", text, re.M)
    assert [(edge, vector[0]) for edge, vector, _ in cycles] == [("1.0", "0"), ("6.0", "1"), ("11.0", "0")]
    assert cycles[1][1] == "1" * 16
    assert "meas tran i_nominal find i(vprobe_nominal) at=0.500n" in text
    assert "meas tran i_weak find i(vprobe_weak) at=0.500n" in text
    assert "meas tran weak_level find v(match15) at=15.800n" in text
    assert re.search(r"^\.tran 20p 16\.200n$", text, re.M)
    # the bit-2 miss is entry 15's alone, the weakened one also misses where the column stores 1
    assert cycles[0][1] == "0" + "1" * 15 and cycles[2][1].count("0") == 11


def test_probe_stacks_hold_the_line_and_turn_both_gates_on(tmp_path):
    cell = (ROOT / "spice" / "tcam_cell.spice").read_text()
    weak = weak_stack.weak_cell(cell, 0.42, 0.5)
    lines = weak_stack.probes(weak)
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert sorted(devices) == sorted(f"{name}_{tag}" for name in weak_stack.FINGERS
                                     for tag in ("nominal", "weak"))
    assert devices["xdb1_weak"][1:5] == ["probe_weak", "probe_on", "weak_nb1", "0"]
    assert devices["xsb1_nominal"][1:5] == ["nominal_nb1", "probe_on", "0", "0"]
    assert "w=0.42" in devices["xdb2_weak"] and "w=0.6" in devices["xdb2_nominal"]
    with pytest.raises(weak_stack.WeakStackError):
        weak_stack.probe_stack("weak", cell.replace("xsb2 ", "xsbx "))


def test_current_measure_on_resistors(tmp_path):
    """1 kohm and 2.5 kohm on the two probe sources: 1800 and 720 uA."""
    text = weak_stack.deck_text("h", "c", _weak(tmp_path))
    control = [line for line in text.split(".control", 1)[1].splitlines()
               if "i_nominal" in line or "i_weak" in line or line.startswith("echo \"raw_i_")]
    deck = "\n".join(["resistors", "vprobe_nominal n 0 1.8", "rn n 0 1k", "vprobe_weak w 0 1.8", "rw w 0 2.5k",
                      ".tran 10p 2n", ".control", "run"] + control + [".endc", ".end", ""])
    (tmp_path / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^raw_i_(\w+)_ua = (\S+)$", done.stdout, re.M))
    assert float(found["nominal"]) == pytest.approx(1800, rel=1e-3)
    assert float(found["weak"]) == pytest.approx(720, rel=1e-3)


def _weak(folder):
    path = folder / "weak.spice"
    path.write_text(weak_stack.weak_netlist(0.42, 0.5))
    return path


# ONE STEP'S LOG

def test_read_step_known_answers():
    ratio, flipped = weak_stack.read_step((CASES / "weak_stack_step_match.log").read_text())
    assert ratio == pytest.approx(52.1 / 181.5) and flipped
    ratio, flipped = weak_stack.read_step((CASES / "weak_stack_step_miss.log").read_text())
    assert ratio == pytest.approx(56.3 / 181.5) and not flipped
    exchanged = (CASES / "weak_stack_step_miss.log").read_text().replace("181.5", "X").replace(
        "56.3", "181.5").replace("X", "56.3")
    with pytest.raises(weak_stack.WeakStackError):  # a weak stack stronger than 1.5 nominal ones
        weak_stack.read_step(exchanged.replace("raw_i_weak_ua = 181.5", "raw_i_weak_ua = 300"))


@pytest.mark.parametrize("case, old, new", [
    ("match", "raw_errors = 1", "raw_errors = 2"),  # another output wrong beside the weakened read
    ("miss", "raw_errors = 0", "raw_errors = 1"),
    ("miss", "raw_weak_level_v = 3.52732E-07", "raw_weak_level_v = 0.9"),  # not a full level
    ("miss", "raw_weak_level_v = 3.52732E-07", "raw_weak_level_v = -1"),  # never read
    ("miss", "raw_i_weak_ua = 56.3", "raw_i_weak_ua = -56.3"),
    ("miss", "raw_i_weak_ua = 56.3", "raw_i_weak_ua = 56.3.1"),  # garbled
    ("miss", "raw_i_nominal_ua = 181.5", "raw_i_nominal_ua = 0"),
    ("miss", "raw_vdd_v = 1.8\n", ""),  # missing
])
def test_read_step_fails_on_a_wrong_missing_or_garbled_value(case, old, new):
    text = (CASES / f"weak_stack_step_{case}.log").read_text()
    assert old in text
    with pytest.raises(weak_stack.WeakStackError):
        weak_stack.read_step(text.replace(old, new))


def test_read_step_fails_without_the_weakened_current():
    with pytest.raises(weak_stack.WeakStackError, match="raw_i_weak_ua"):
        weak_stack.read_step((CASES / "weak_stack_step_no_current.log").read_text())


# BISECTION

def fake_slice(flip_at, curve=lambda s: s ** 0.8, calls=None):
    """A slice whose measured ratio is curve(strength), read as a match below flip_at."""
    def simulate(strength):
        ratio = curve(strength)
        if calls is not None:
            calls.append(strength)
        return weak_stack.Step(strength, *weak_stack.geometry(strength), ratio, ratio < flip_at)
    return simulate


@pytest.mark.parametrize("flip_at", [0.3, 0.38, 0.61, 0.85])
def test_bisection_closes_on_the_flip(flip_at):
    low, high = weak_stack.bisect(fake_slice(flip_at))
    assert low.flipped and not high.flipped
    assert low.ratio < flip_at <= high.ratio
    assert high.ratio - low.ratio <= 0.02
    figures = weak_stack.transistor_figures(low, high)
    assert figures["boundary"] == pytest.approx((low.ratio + high.ratio) / 2)
    assert abs(figures["boundary"] - flip_at) <= 0.01
    assert figures["length_low_um"] >= figures["length_high_um"]


def test_bisection_starts_from_the_knobs_ends_and_stays_inside():
    calls = []
    weak_stack.bisect(fake_slice(0.38, calls=calls))
    assert calls[:2] == [0.2, 0.9]
    assert all(0.2 < strength < 0.9 for strength in calls[2:])
    assert len(calls) <= 2 + weak_stack.MAX_STEPS


@pytest.mark.parametrize("flip_at", [0.2, 0.97])  # every step a miss, every step a match
def test_bisection_fails_when_the_bracket_never_flips(flip_at):
    with pytest.raises(weak_stack.WeakStackError, match="never flips"):
        weak_stack.bisect(fake_slice(flip_at))


def test_bisection_fails_on_a_ratio_that_does_not_follow_the_knob():
    # a jump: every strength between the ends measures above the top end
    curve = lambda s: s if s in (0.2, 0.9) else 0.95  # noqa: E731
    with pytest.raises(weak_stack.WeakStackError, match="outside its bracket"):
        weak_stack.bisect(fake_slice(0.5, curve=curve))
    # both ends measure the same ratio, though one reads a match and the other a miss
    def flat(strength):
        return weak_stack.Step(strength, *weak_stack.geometry(strength), 0.5, strength < 0.5)
    with pytest.raises(weak_stack.WeakStackError, match="does not rise"):
        weak_stack.bisect(flat)


def test_bisection_fails_when_it_does_not_close():
    with pytest.raises(weak_stack.WeakStackError, match="wide after"):
        weak_stack.bisect(fake_slice(0.38), max_steps=2)


# THE MODEL'S SIDE, ON A FAKE bench/model.py

def fake_model(monkeypatch, boundary, calls=None, missing=None):
    module = types.ModuleType("model")

    class ModelError(Exception):
        pass

    def characterise(header, netlist, folder):
        if calls is not None:
            calls.append(("characterise", header, netlist, folder))
        return {"V_TRIP": 0.56}

    def model_boundary(params, folder, entry=15, bit=0, stored="1"):
        if calls is not None:
            calls.append(("model_boundary", params, entry, bit, stored))
        if isinstance(boundary, Exception):
            raise ModelError(str(boundary))
        return boundary

    module.ModelError = ModelError
    module.characterise = characterise
    module.model_boundary = model_boundary
    if missing:
        delattr(module, missing)
    monkeypatch.setitem(sys.modules, "model", module)


@pytest.mark.parametrize("model_value, error", [(0.30, 0.08), (0.42, 0.04)])
def test_model_error_in_both_orders(monkeypatch, model_value, error):
    calls = []
    fake_model(monkeypatch, model_value, calls)
    value = weak_stack.model_boundary("h.spice", "n.spice", pathlib.Path("/runs"))
    figures = weak_stack.model_figures({"boundary": 0.38}, value)
    assert figures["model_boundary"] == pytest.approx(model_value)
    assert figures["model_error"] == pytest.approx(error)
    assert calls == [("characterise", "h.spice", "n.spice", pathlib.Path("/runs")),
                     ("model_boundary", {"V_TRIP": 0.56}, 15, 0, "1")]


@pytest.mark.parametrize("missing", ["characterise", "model_boundary"])
def test_model_without_its_functions_fails(monkeypatch, missing):
    fake_model(monkeypatch, 0.3, missing=missing)
    with pytest.raises(weak_stack.WeakStackError, match=missing):
        weak_stack.model_boundary("h", "n", pathlib.Path("."))


@pytest.mark.parametrize("value", [math.nan, 1.4, 0.0, RuntimeError("no flip in the model")])
def test_model_boundary_that_is_no_share_fails(monkeypatch, value):
    fake_model(monkeypatch, value)
    with pytest.raises(weak_stack.WeakStackError):
        weak_stack.model_boundary("h", "n", pathlib.Path("."))


# THE COMMAND

def run_main(monkeypatch, tmp_path, capsys, model_value, argv=("weak_stack.py",)):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(weak_stack, "transistor_step", lambda header, netlist, folder: fake_slice(0.38))
    fake_model(monkeypatch, model_value)
    code = weak_stack.main(list(argv))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    return code, {name: float(value) for name, value in figures.items()}


def test_command_prints_both_boundaries(monkeypatch, tmp_path, capsys):
    code, figures = run_main(monkeypatch, tmp_path, capsys, 0.35)
    assert code == 0
    assert abs(figures["boundary"] - 0.38) <= 0.01
    assert figures["boundary_low"] < 0.38 <= figures["boundary_high"]
    assert figures["model_error"] == pytest.approx(abs(0.35 - figures["boundary"]), abs=1e-5)
    assert {"width_low_um", "length_low_um", "width_high_um", "length_high_um"} <= set(figures)


def test_command_transistors_alone_skips_the_model(monkeypatch, tmp_path, capsys):
    code, figures = run_main(monkeypatch, tmp_path, capsys, RuntimeError("not asked"),
                             argv=("weak_stack.py", "--transistors"))
    assert code == 0 and "boundary" in figures and "model_error" not in figures


def test_command_fails_and_prints_nothing_when_the_model_fails(monkeypatch, tmp_path, capsys):
    code, figures = run_main(monkeypatch, tmp_path, capsys, RuntimeError("no flip"))
    assert code == 1 and figures == {}


def test_command_fails_without_signoff_settings(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "bench" / "weak_stack.py"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=tmp_path)
    assert done.returncode != 0 and done.stdout == ""
