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

def test_difference_is_extracted_less_schematic():
    values = offset_pair.figures(case("offset_pair_extracted.log"), case("offset_pair_schematic.log"))
    assert values["offset_extracted_mv"] == pytest.approx(78.4125)
    assert values["offset_schematic_mv"] == pytest.approx(76.1125)
    assert values["difference_mv"] == pytest.approx(2.3, abs=1e-9)


def test_swapped_logs_swap_the_sign():
    values = offset_pair.figures(case("offset_pair_schematic.log"), case("offset_pair_extracted.log"))
    assert values["difference_mv"] == pytest.approx(-2.3, abs=1e-9)


@pytest.mark.parametrize("name", ["offset_pair_noflip.log", "offset_pair_garbled.log",
                                  "offset_pair_failed_measure.log"])
def test_a_run_without_one_clean_figure_fails(name):
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.figures(case("offset_pair_extracted.log"), case(name))
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.figures(case(name), case("offset_pair_schematic.log"))


def test_an_empty_or_doubled_log_fails():
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.offset_of("", "empty")
    doubled = case("offset_pair_extracted.log") + "offset_mv = 1.0\n"
    with pytest.raises(offset_pair.OffsetError):
        offset_pair.offset_of(doubled, "doubled")


def test_figures_from_saved_logs_on_the_command_line():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "offset_pair.py"), "--figures",
                           str(CASES / "offset_pair_extracted.log"), str(CASES / "offset_pair_schematic.log")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "difference_mv = 2.3000" in done.stdout.splitlines()


def test_a_missing_log_on_the_command_line_fails_and_prints_no_figure():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "offset_pair.py"), "--figures",
                           str(CASES / "offset_pair_extracted.log"), str(CASES / "offset_pair_absent.log")],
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
