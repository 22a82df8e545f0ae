import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gen_benches  # noqa: E402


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
