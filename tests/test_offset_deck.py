"""Runs the offset deck on the sense core with a known input skew. These
tests need ngspice, signoff and the PDK, as the benches do."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = "xcore vdd vddr 0 pre_n rsl sae_n ml ml rml rml outp outn trip tcam_sense"

CONFIG = """kind = "models"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27
[models]
no_liberty = "a test of the offset deck"
[library]
cells = ["tcam_sense", "tcam_outlat", "tcam_sa", "tcam_mlpre", "tcam_cell"]
schematic = "spice/{cell}.spice"
[[bench]]
name = "offset"
deck = "bench/offset.sp"
[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 1000
"""


def run_offset(tmp_path, skew_volts):
    """The figure of one run with skew_volts in series with the core's rml input,
    or None where the run gave no figure."""
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    project = tmp_path / f"skew{skew_volts}"
    (project / "bench").mkdir(parents=True)
    (project / "signoff").mkdir()
    shutil.copytree(ROOT / "spice", project / "spice")
    deck = (ROOT / "bench" / "offset.sp").read_text()
    assert CORE in deck
    # the schematic core's inner drains, where the deck names the extracted ones
    deck = deck.replace("xcore.xslice_d", "xcore.xslice.d")
    deck = deck.replace(CORE, CORE.replace(" rml rml ", " rml rml_gate ")
                        + f"\nvskew rml_gate rml dc {skew_volts}")
    (project / "bench" / "offset.sp").write_text(deck)
    (project / "signoff" / "t.toml").write_text(CONFIG)
    done = subprocess.run(["signoff", "sim", "signoff/t.toml", "offset", "--corner", "tt"],
                          cwd=project, capture_output=True, text=True, timeout=600)
    log = (project / "build/signoff/t.sim.offset/spec/offset/tt/run.log").read_text()
    found = re.findall(r"^offset_mv = (\S+)$", log, re.M)
    assert len(found) <= 1, done.stdout
    return float(found[0]) if found else None


def test_a_known_skew_moves_the_offset_by_itself(tmp_path):
    plain = run_offset(tmp_path, 0.0)
    raised = run_offset(tmp_path, 0.02)
    lowered = run_offset(tmp_path, -0.02)
    assert None not in (plain, raised, lowered)
    # The other 15 latches do not see the skew, so the core's common mode moves
    # with it, which adds about 13 % (22.6 mV for 20 mV at tt).
    assert raised - plain == pytest.approx(20.0, abs=4.0)
    assert lowered - plain == pytest.approx(-20.0, abs=4.0)


def test_a_skew_outside_the_bracket_gives_no_figure(tmp_path):
    assert run_offset(tmp_path, 0.2) is None
