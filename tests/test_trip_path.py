import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import trip_path  # noqa: E402

PATH_NAMES = ("slope_v_per_ns", "rml_trip_v", "rml_start_v", "trip_to_start_ns", "trip_to_sae_ns",
              "sae_to_start_ns", "energy_fj")
LOG = """ngspice output
slope_v_per_ns = 2.1
rml_trip_v = 0.47
rml_start_v = 0.23
trip_to_start_ns = 0.119
trip_to_sae_ns = 0.065
sae_to_start_ns = 0.054
energy_fj = 220.7
"""


def test_figures_known_answer():
    figures = trip_path.figures(LOG, PATH_NAMES)
    assert figures["rml_start_v"] == pytest.approx(0.23)
    assert figures["trip_to_start_ns"] == pytest.approx(0.119)


@pytest.mark.parametrize("text", [LOG.replace("energy_fj = 220.7\n", ""), LOG.replace("0.119", "fast"),
                                  LOG + "rml_start_v = 0.3\n", LOG.replace("0.065", "nan")])
def test_figures_fail_when_missing_garbled_or_twice(text):
    with pytest.raises(trip_path.TripPathError):
        trip_path.figures(text, PATH_NAMES)


def path(**changes):
    figures = trip_path.figures(LOG, PATH_NAMES)
    figures.update(changes)
    return figures


def test_check_passes_a_path_in_order():
    trip_path.check(path(), {"window_high_v": 0.39}, 2.0)


@pytest.mark.parametrize("changes, slope", [({}, 4.2), ({}, 1.05), ({"rml_start_v": 0.5}, 2.0),
                                            ({"trip_to_start_ns": -0.1}, 2.0)])
def test_check_fails_on_a_wrong_ramp_or_swapped_levels(changes, slope):
    with pytest.raises(trip_path.TripPathError):
        trip_path.check(path(**changes), {"window_high_v": 0.39}, slope)


def test_deck_ramps_at_the_slope_and_fires_early_only_in_the_window_run():
    plain = trip_path.deck_text("header.spice", "cells.spice", 2.0, False)
    early = trip_path.deck_text("header.spice", "cells.spice", 2.0, True)
    assert "vdd*0.5000e-9" in plain
    assert "xfire" not in plain and "xfire" in early
    assert "window_high_v" in early and "energy_fj" in plain
    assert " vss " not in plain.split("* CORE")[0].split("* CONTROL")[1]


def test_command_fails_without_its_environment(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "trip_path.py")], cwd=tmp_path,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "must be set" in result.stderr
