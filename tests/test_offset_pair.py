"""The systematic-offset bench's decks and figures, from saved logs."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import offset_pair  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# FIGURES

LOGS = ("offset_pair_extracted.log", "offset_pair_schematic.log", "offset_pair_swapped.log",
        "offset_pair_matching.log")


def four(**replaced):
    """The four run logs in figures' order, any of them replaced by name."""
    names = dict(zip(("extracted", "schematic", "swapped", "matching"), LOGS))
    names.update(replaced)
    return [case(name) for name in names.values()]


def test_difference_is_extracted_less_schematic():
    values = offset_pair.figures(*four())
    assert values["offset_extracted_mv"] == pytest.approx(78.4125)
    assert values["offset_schematic_mv"] == pytest.approx(76.1125)
    assert values["difference_mv"] == pytest.approx(2.3, abs=1e-9)


def test_logs_in_the_other_order_swap_the_sign():
    values = offset_pair.figures(*four(extracted=LOGS[1], schematic=LOGS[0]))
    assert values["difference_mv"] == pytest.approx(-2.3, abs=1e-9)


def test_asymmetry_is_half_the_difference_of_the_swapped_routes():
    values = offset_pair.figures(*four())
    assert values["offset_swapped_mv"] == pytest.approx(75.2125)
    assert values["asymmetry_mv"] == pytest.approx(1.6, abs=1e-9)
    reversed_routes = offset_pair.figures(*four(extracted=LOGS[2], swapped=LOGS[0]))
    assert reversed_routes["asymmetry_mv"] == pytest.approx(-1.6, abs=1e-9)


def test_thresholds_come_from_their_own_runs():
    values = offset_pair.figures(*four())
    assert values["threshold_missing_mv"] == pytest.approx(61.25)
    assert values["threshold_matching_mv"] == pytest.approx(31.75)
    exchanged = offset_pair.figures(*four(matching=LOGS[0], extracted=LOGS[3]))
    assert exchanged["threshold_missing_mv"] == pytest.approx(31.75)
    assert exchanged["threshold_matching_mv"] == pytest.approx(61.25)


@pytest.mark.parametrize("name", ["offset_pair_noflip.log", "offset_pair_garbled.log",
                                  "offset_pair_failed_measure.log"])
@pytest.mark.parametrize("run", ["extracted", "schematic", "swapped", "matching"])
def test_a_run_without_one_clean_figure_fails(name, run):
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.figures(*four(**{run: name}))


def test_a_run_without_a_threshold_fails():
    without = case("offset_pair_matching.log").replace("threshold_mv", "threshold_gone")
    logs = four()
    logs[3] = without
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.figures(*logs)


def test_an_empty_or_doubled_log_fails():
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.offset_of("", "empty")
    doubled = case("offset_pair_extracted.log") + "offset_mv = 1.0\n"
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.offset_of(doubled, "doubled")


def test_figures_from_saved_logs_on_the_command_line():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "offset_pair.py"), "--figures"]
                          + [str(CASES / name) for name in LOGS], capture_output=True, text=True)
    assert done.returncode == 0
    assert "difference_mv = 2.3000" in done.stdout.splitlines()
    assert "asymmetry_mv = 1.6000" in done.stdout.splitlines()


def test_a_missing_log_on_the_command_line_fails_and_prints_no_figure():
    paths = [str(CASES / name) for name in LOGS]
    paths[3] = str(CASES / "offset_pair_absent.log")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "offset_pair.py"), "--figures"] + paths,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "difference_mv" not in done.stdout


def test_without_signoff_it_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert offset_pair.main([]) != 0


# DECKS

def test_deck_takes_the_corner_level_and_resolves_its_includes():
    header = CASES / "offset_pair_header.spice"
    deck = offset_pair.core_deck((ROOT / "bench" / "offset.sp").read_text(), header, "core.spice",
                                 header.read_text())
    lines = deck.splitlines()
    assert lines[1] == f".include {header}"
    assert lines[2] == ".include core.spice"
    assert not any(line.startswith(".param vrml") for line in lines)
    assert any(line.startswith(".param center") for line in lines)
    assert f".include {ROOT / 'spice' / 'tcam_word.spice'}" in lines


def test_deck_without_a_title_fails():
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.core_deck(".param vrml=0.5\n", "header.spice", "core.spice", "")


def test_swapped_deck_exchanges_only_the_routes():
    header = CASES / "offset_pair_header.spice"
    text = (ROOT / "bench" / "offset.sp").read_text()
    plain = offset_pair.core_deck(text, header, "core.spice", header.read_text())
    swapped = offset_pair.core_deck(text, header, "core.spice", header.read_text(), {"swap": 1})
    assert offset_pair.CORE in plain.splitlines() and offset_pair.SWAPPED not in plain.splitlines()
    assert offset_pair.SWAPPED in swapped.splitlines() and offset_pair.CORE not in swapped.splitlines()
    changed = set(plain.splitlines()) ^ set(swapped.splitlines())
    assert changed == {offset_pair.CORE, offset_pair.SWAPPED, ".param swap=0", ".param swap=1"}


def test_a_parameter_run_replaces_the_deck_value():
    header = CASES / "offset_pair_header.spice"
    deck = offset_pair.core_deck((ROOT / "bench" / "offset.sp").read_text(), header, "core.spice",
                                 header.read_text(), {"others_match": 1}).splitlines()
    assert [line for line in deck if line.startswith(".param others_match")] == [".param others_match=1"]


def test_a_deck_without_its_core_line_cannot_be_swapped():
    text = (ROOT / "bench" / "offset.sp").read_text().replace(offset_pair.CORE, "* no core")
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.core_deck(text, "header.spice", "core.spice", "", {"swap": 1})


def test_schematic_run_probes_the_schematic_names():
    header = CASES / "offset_pair_header.spice"
    text = (ROOT / "bench" / "offset.sp").read_text()
    assert "xcore.xslice_dp" in text
    deck = offset_pair.core_deck(text, header, offset_pair.SCHEMATIC, header.read_text())
    assert "xcore.xslice_dp" not in deck and "xcore.xslice.dp" in deck
