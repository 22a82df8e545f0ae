import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402


def lines_case(name="model_lines.log"):
    return model.parse((CASES / name).read_text(), model.LINES_NAMES)


def control_case():
    return model.parse((CASES / "model_control.log").read_text(), model.CONTROL_NAMES)


# FIGURES FROM THE BLOCK DECKS

def test_match_line_and_replica_capacitance():
    lines = model.lines_figures(lines_case())
    # 200 uA for 0.2 ns over 0.9 V, and 100 uA for 0.5 ns over 1.0 V
    assert lines["c_ml_ff"] == pytest.approx(44.444, rel=1e-4)
    assert lines["c_rml_ff"] == pytest.approx(50.0, rel=1e-4)
    assert lines["precharge_ns"] == pytest.approx(0.6)


def test_precharge_is_the_slower_line_in_both_orders():
    values = lines_case()
    values["precharge_ml_ns"], values["precharge_rml_ns"] = 0.6, 0.55
    assert model.lines_figures(values)["precharge_ns"] == pytest.approx(0.6)


def test_parameters_in_model_units():
    params = model.parameters(model.lines_figures(lines_case()), model.control_figures(control_case()))
    assert params["I_MISS"] == pytest.approx(200e-6)
    assert params["C_ML"] == pytest.approx(44.444e-15, rel=1e-4)
    assert params["T_CLK_SL"] == pytest.approx(0.36)
    assert params["T_OUT_MATCH"] == pytest.approx(0.37)
    assert params["T_OUT_MISS"] == pytest.approx(0.35)
    assert params["T_WRITE"] == pytest.approx(1.66)


@pytest.mark.parametrize("name", ["model_lines_missing.log", "model_lines_garbled.log"])
def test_missing_or_garbled_value_fails(name):
    with pytest.raises(model.ModelError):
        lines_case(name)


def test_value_printed_twice_fails():
    text = (CASES / "model_lines.log").read_text() + "raw_v_trip_v = 0.9\n"
    with pytest.raises(model.ModelError):
        model.parse(text, model.LINES_NAMES)


def test_trip_level_outside_the_supply_fails():
    values = lines_case()
    values["v_trip_v"] = 1.9
    with pytest.raises(model.ModelError):
        model.lines_figures(values)


def test_failed_measure_fails():
    values = lines_case()
    values["sl_to_ml_half_ns"] = -0.2
    with pytest.raises(model.ModelError):
        model.lines_figures(values)


def test_word_line_falling_before_rising_fails():
    values = control_case()
    values["clk_to_wl_off_ns"] = 0.5
    with pytest.raises(model.ModelError):
        model.control_figures(values)


def test_error_in_both_orders():
    assert model.error_pct(1.40, 1.45) == pytest.approx(3.4483, rel=1e-4)
    assert model.error_pct(1.45, 1.40) == pytest.approx(3.5714, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.error_pct(1.4, 0.0)


def test_model_report():
    report = "model_search_ns = 1.401\nmodel_errors = 0\nmodel_unknown = 0\n"
    assert model.model_figures(report)["search_ns"] == pytest.approx(1.401)
    for broken in (report.replace("model_errors = 0", "model_errors = 2"),
                   report.replace("model_unknown = 0\n", ""),
                   report.replace("1.401", "1.4o1")):
        with pytest.raises(model.ModelError):
            model.model_figures(broken)


# THE MODEL IN ICARUS

def icarus(tmp_path, sources, overrides=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return result.stdout


def test_model_search_time_is_its_equation(tmp_path):
    params = {"T_CLK_SL": 0.4, "I_MISS": 200e-6, "C_ML": 40e-15, "C_RML": 60e-15, "V_TRIP": 0.8,
              "T_SAE": 0.15, "T_OUT_MATCH": 0.35, "T_OUT_MISS": 0.30}
    overrides = [f"-Ptcam16x16_search_tb.{name}={value}" for name, value in params.items()]
    report = icarus(tmp_path, [ROOT / "model" / "tcam16x16.sv", ROOT / "model" / "tcam16x16_search_tb.sv"],
                    overrides)
    figures = model.model_figures(report)
    # replica from 1.8 V to 0.8 V at 100 uA into 60 fF takes 0.6 ns; the full match is the slower output
    assert figures["search_ns"] == pytest.approx(0.4 + 0.6 + 0.15 + 0.35, abs=0.002)


def test_model_gives_unknown_where_it_must(tmp_path):
    report = icarus(tmp_path, [ROOT / "model" / "tcam16x16.sv", ROOT / "tests" / "sv" / "tcam16x16_unknown_tb.sv"])
    assert "unknown_failures = 0" in report, report
