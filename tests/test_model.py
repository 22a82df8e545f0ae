import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import model  # noqa: E402


def lines_case(name="model_lines.log"):
    return model.parse((CASES / name).read_text(), model.LINES_NAMES)


def control_case():
    return model.parse((CASES / "model_control.log").read_text(), model.CONTROL_NAMES)


def search_case(name="model_search.log"):
    return measure.parse((CASES / name).read_text())


def report_case():
    return model.model_figures((CASES / "model_report.log").read_text())


def thresholds_case():
    return {others: model.threshold_figures((CASES / f"model_threshold_{others}.log").read_text(), others)
            for others in model.OTHERS}


def params_case():
    lines = model.lines_figures(lines_case())
    return model.checked(model.parameters(lines, model.control_figures(control_case(), lines),
                                          thresholds_case()))


# FIGURES FROM THE BLOCK DECKS

def test_match_line_and_replica_capacitance():
    lines = model.lines_figures(lines_case())
    control = model.control_figures(control_case(), lines)
    # 200 uA for 0.2 ns over 0.9 V, and 100 uA for the slower 0.5 ns over 1.0 V
    assert lines["c_ml_ff"] == pytest.approx(44.444, rel=1e-4)
    assert control["c_rml_ff"] == pytest.approx(50.0, rel=1e-4)
    assert control["precharge_ns"] == pytest.approx(0.6)


def test_slower_search_and_precharge_in_both_orders():
    lines = model.lines_figures(lines_case())
    values = control_case()
    values["sl_to_trip_ns"], values["sl_to_trip_match_ns"] = 0.45, 0.5
    values["trip_to_sae_ns"], values["trip_to_sae_match_ns"] = 0.13, 0.12
    values["clk_to_sl_ns"], values["clk_to_sl_match_ns"] = 0.35, 0.36
    values["precharge_rml_ns"] = 0.5
    control = model.control_figures(values, lines)
    assert control["c_rml_ff"] == pytest.approx(50.0, rel=1e-4)
    assert control["trip_to_sae_slower_ns"] == pytest.approx(0.13)
    assert control["clk_to_sl_slower_ns"] == pytest.approx(0.36)
    assert control["precharge_ns"] == pytest.approx(0.58)
    values["precharge_ml0_ns"] = 0.62
    assert model.control_figures(values, lines)["precharge_ns"] == pytest.approx(0.62)


def test_parameters_in_model_units():
    params = params_case()
    assert set(params) == set(model.PARAMETER_NAMES)
    assert params["I_MISS"] == pytest.approx(200e-6)
    assert params["C_ML"] == pytest.approx(44.444e-15, rel=1e-4)
    assert params["C_RML"] == pytest.approx(50e-15, rel=1e-4)
    assert params["V_TRIP"] == pytest.approx(0.8)
    assert params["T_CLK_SL"] == pytest.approx(0.36)
    assert params["T_SAE"] == pytest.approx(0.13)
    assert params["T_OUT_MATCH"] == pytest.approx(0.37)
    assert params["T_OUT_MISS"] == pytest.approx(0.35)
    assert params["T_WRITE"] == pytest.approx(1.66)
    assert "T_WL_ON" not in params
    # the full match's start, not the miss's 0.03 ns
    assert params["T_START"] == pytest.approx(0.04)
    assert params["V_THRESHOLD_MISSING"] == pytest.approx(0.0578)
    assert params["V_THRESHOLD_MATCHING"] == pytest.approx(0.0271)


def test_release_level_and_start_from_the_control_deck():
    lines = model.lines_figures(lines_case())
    control = model.control_figures(control_case(), lines)
    assert control["rml_at_start_match_v"] == pytest.approx(0.7)
    values = control_case()
    values["rml_at_start_match_v"] = 1.85
    with pytest.raises(model.ModelError):
        model.control_figures(values, lines)
    values = control_case()
    values["sae_to_start_match_ns"] = 0.36  # after the miss's output
    with pytest.raises(model.ModelError):
        model.control_figures(values, lines)
    values = control_case()
    values["sae_to_start_match_ns"] = -0.01  # a slow sae_n edge: the tails conduct before its half swing
    assert model.control_figures(values, lines)["sae_to_start_match_ns"] == pytest.approx(-0.01)
    values["sae_to_start_match_ns"] = -values["trip_to_sae_match_ns"] - 0.01  # before the trip
    with pytest.raises(model.ModelError):
        model.control_figures(values, lines)


def test_control_deck_reads_the_latch_start_on_the_core():
    control = model.control_deck("header.spice", "cells.spice")
    assert "save v(xcore.xslice_dp) v(xcore.xslice_dn)" in control
    assert "let drains = v(xcore.xslice_dp) + v(xcore.xslice_dn)" in control
    assert "meas tran t_start3 when drains=0.05 rise=1 td=t_trip3" in control
    assert "meas tran v_rml_start3 find v(rml) at=t_start3" in control
    assert control.index("let drains") > control.index("\nrun\n")


# THRESHOLDS FROM THE OFFSET DECK

def test_threshold_figures_known_answer():
    thresholds = thresholds_case()
    assert thresholds["missing"] == {"offset_mv": pytest.approx(71.6), "threshold_mv": pytest.approx(57.8)}
    assert thresholds["matching"]["threshold_mv"] == pytest.approx(27.1)


def test_thresholds_are_not_swapped():
    lines = model.lines_figures(lines_case())
    control = model.control_figures(control_case(), lines)
    thresholds = thresholds_case()
    swapped = {"missing": thresholds["matching"], "matching": thresholds["missing"]}
    params = model.parameters(lines, control, swapped)
    assert params["V_THRESHOLD_MISSING"] == pytest.approx(0.0271)
    assert params["V_THRESHOLD_MATCHING"] == pytest.approx(0.0578)


@pytest.mark.parametrize("old, new", [
    ("threshold_mv = 57.8\n", ""),                                       # missing
    ("threshold_mv = 57.8", "threshold_mv = 57.8.1"),                    # garbled
    ("threshold_mv = 57.8\n", "threshold_mv = 57.8\nthreshold_mv = 57.9\n"),  # twice
    ("threshold_mv = 57.8", "threshold_mv = 5780"),                      # out of range
    ("offset_mv = 71.6\n", ""),                                          # no offset
    ("offset_mv = 71.6\nbracket_mv = 0.502\nthreshold_mv = 57.8\n",
     "no valid decision flip in the bracket\n"),                        # no flip
    ("unresolved = 0\n", "unresolved = 0\nError: measure started failed\n"),  # failed measure
])
def test_missing_or_garbled_threshold_fails(old, new):
    text = (CASES / "model_threshold_missing.log").read_text()
    assert old in text
    with pytest.raises(model.ModelError):
        model.threshold_figures(text.replace(old, new), "missing")


def test_offset_deck_runs_at_the_release_level_with_the_other_entries_set():
    deck = model.offset_deck("/corner/header.spice", "/run/cells.spice", 0.6812, 1)
    lines = deck.splitlines()
    assert lines[0] == "offset of the sense amplifier as the macro sees it"
    assert lines[1:3] == [".include /corner/header.spice", ".include /run/cells.spice"]
    assert ".param vrml=0.6812" in lines and ".param others_match=1" in lines
    assert ".param vrml=0.687" not in lines and ".param others_match=0" not in lines
    assert f".include {ROOT / 'spice' / 'tcam_word.spice'}" in lines
    assert "save v(ml) v(rml) v(outp) v(outn) v(xcore.xslice_dp) v(xcore.xslice_dn)" in lines
    assert ".param others_match=0" in model.offset_deck("h", "n", 0.5, 0).splitlines()


def test_offset_deck_without_its_parameter_or_with_the_header_setting_it_fails(tmp_path, monkeypatch):
    with pytest.raises(model.ModelError):
        model.offset_deck("h", "n", 0.6, 0, ".param vrml=0.5\n")
    deck = tmp_path / "offset.sp"
    deck.write_text(model.OFFSET_DECK.read_text().replace(".param others_match=0\n", ""))
    monkeypatch.setattr(model, "OFFSET_DECK", deck)
    with pytest.raises(model.ModelError):
        model.offset_deck("h", "n", 0.6, 0)


def test_characterise_with_a_missing_or_garbled_input_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(OSError):
        model.characterise(str(tmp_path / "none.spice"), str(tmp_path / "cells.spice"), tmp_path)
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tcam_sldrv vdd\n")  # unterminated
    with pytest.raises(model.ModelError):
        model.characterise(str(header), str(netlist), tmp_path)


@pytest.mark.parametrize("change", [
    lambda params: params.pop("T_START"),
    lambda params: params.update(V_THRESHOLD_MISSING="0.05"),
    lambda params: params.update(C_RML=float("nan")),
    lambda params: params.update(T_START=-params["T_SAE"] - 0.01),  # the latch starts before the trip
    lambda params: params.update(V_OFFSET=0.0),
])
def test_missing_or_garbled_parameters_fail(change):
    params = params_case()
    change(params)
    with pytest.raises(model.ModelError):
        model.checked(params)


def test_thresholds_may_be_negative():
    params = params_case()
    params["V_THRESHOLD_MATCHING"] = -0.004
    assert model.checked(params)["V_THRESHOLD_MATCHING"] == pytest.approx(-0.004)


@pytest.mark.parametrize("name", ["model_lines_missing.log", "model_lines_garbled.log"])
def test_missing_or_garbled_value_fails(name):
    with pytest.raises(model.ModelError):
        lines_case(name)


def test_value_printed_twice_fails():
    text = (CASES / "model_control.log").read_text() + "raw_v_trip_v = 0.9\n"
    with pytest.raises(model.ModelError):
        model.parse(text, model.CONTROL_NAMES)


def test_trip_level_outside_the_supply_fails():
    values = control_case()
    values["v_trip_v"] = 1.9
    with pytest.raises(model.ModelError):
        model.control_figures(values, model.lines_figures(lines_case()))


def test_failed_measure_fails():
    values = lines_case()
    values["sl_to_ml_half_ns"] = -0.2
    with pytest.raises(model.ModelError):
        model.lines_figures(values)
    values = control_case()
    values["sae_to_match_ns"] = -1.0
    with pytest.raises(model.ModelError):
        model.control_figures(values, model.lines_figures(lines_case()))


def test_model_report():
    report = "model_search_ns = 1.401\nmodel_errors = 0\nmodel_unknown = 0\n"
    figures = model.model_figures(report)
    assert figures["search_ns"] == pytest.approx(1.401)
    assert figures["wrong_outputs"] == 0
    wrong = model.model_figures(report.replace("model_errors = 0", "model_errors = 2")
                                .replace("model_unknown = 0", "model_unknown = 3"))
    assert wrong["wrong_outputs"] == 5
    for broken in (report.replace("model_unknown = 0\n", ""),
                   report.replace("1.401", "1.4o1"),
                   report.replace("model_errors = 0", "model_errors = 0.5"),
                   report.replace("1.401", "0"),
                   report + "model_search_ns = 1.5\n"):
        with pytest.raises(model.ModelError):
            model.model_figures(broken)


# AGREEMENT, CASE BY CASE

def test_error_in_both_orders():
    assert model.error_pct(1.40, 1.45) == pytest.approx(3.4483, rel=1e-4)
    assert model.error_pct(1.45, 1.40) == pytest.approx(3.5714, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.error_pct(1.4, 0.0)


def test_slice_stages_start_at_the_clock_pin():
    cases = model.slice_cases(search_case())
    assert cases["miss_a"]["trip"] == pytest.approx(1.10)
    assert cases["match"]["sae"] == pytest.approx(1.25)
    assert cases["match"]["sl"] == pytest.approx(0.37)
    assert cases["miss_b"]["time"] == pytest.approx(1.60)


def test_agreement_case_by_case():
    figures = model.agreement(model.model_cases(report_case()), model.slice_cases(search_case()))
    assert figures["search_error_match_pct"] == pytest.approx(0.8235, rel=1e-3)
    # the miss after the match is the worse miss: 1.63 against 1.60
    assert figures["search_error_miss_pct"] == pytest.approx(1.875, rel=1e-3)
    assert figures["search_error_pct"] == pytest.approx(1.875, rel=1e-3)


def test_agreement_pairs_match_with_match_and_miss_with_miss():
    # Slower case against slower case would read 2.35 %; case by case the match is 4.71 % off.
    model_times = {"miss_a": 1.66, "match": 1.62, "miss_b": 1.66}
    slice_times = {"miss_a": 1.62, "match": 1.70, "miss_b": 1.62}
    modelled = {case: {"time": time} for case, time in model_times.items()}
    transistor = {case: {"time": time} for case, time in slice_times.items()}
    figures = model.agreement(modelled, transistor)
    assert figures["search_error_match_pct"] == pytest.approx(4.706, rel=1e-3)
    assert figures["search_error_miss_pct"] == pytest.approx(2.469, rel=1e-3)
    assert figures["search_error_pct"] == pytest.approx(4.706, rel=1e-3)
    swapped = model.agreement({"miss_a": {"time": 1.62}, "match": {"time": 1.66}, "miss_b": {"time": 1.62}},
                              {"miss_a": {"time": 1.70}, "match": {"time": 1.62}, "miss_b": {"time": 1.70}})
    assert swapped["search_error_miss_pct"] == pytest.approx(4.706, rel=1e-3)
    assert swapped["search_error_pct"] == pytest.approx(4.706, rel=1e-3)


def test_worse_miss_in_both_orders():
    modelled = {"miss_a": {"time": 1.60}, "match": {"time": 1.70}, "miss_b": {"time": 1.60}}
    first = model.agreement(modelled, {"miss_a": {"time": 1.50}, "match": {"time": 1.70},
                                       "miss_b": {"time": 1.60}})
    second = model.agreement(modelled, {"miss_a": {"time": 1.60}, "match": {"time": 1.70},
                                        "miss_b": {"time": 1.50}})
    assert first["search_error_miss_pct"] == pytest.approx(6.667, rel=1e-3)
    assert second["search_error_miss_pct"] == pytest.approx(6.667, rel=1e-3)


def test_stage_table():
    table = model.stage_table(model.model_cases(report_case()), model.slice_cases(search_case()))
    assert table["transistor_clk_to_sl_ns"] == pytest.approx(0.37)
    assert table["transistor_clk_to_trip_ns"] == pytest.approx(1.12)
    assert table["transistor_clk_to_sae_ns"] == pytest.approx(1.25)
    assert table["transistor_sae_to_match_ns"] == pytest.approx(0.45)
    assert table["transistor_sae_to_miss_ns"] == pytest.approx(0.39)
    assert table["model_clk_to_trip_ns"] == pytest.approx(1.102)
    assert table["model_sae_to_match_ns"] == pytest.approx(0.458)
    assert table["model_sae_to_miss_ns"] == pytest.approx(0.402)
    assert table["model_time_miss_ns"] == pytest.approx(1.63)
    assert table["model_margin_match_mv"] == pytest.approx(1181.612)
    assert table["model_margin_miss_mv"] == pytest.approx(610.0)
    assert table["transistor_margin_miss_mv"] == pytest.approx(676)


def test_smaller_miss_margin_in_both_orders():
    for first, second in ((610.0, 650.0), (650.0, 610.0)):
        cases = model.model_cases(report_case())
        cases["miss_a"]["margin"], cases["miss_b"]["margin"] = first, second
        table = model.stage_table(cases, model.slice_cases(search_case()))
        assert table["model_margin_miss_mv"] == pytest.approx(610.0)


@pytest.mark.parametrize("name", ["model_search_missing.log", "model_search_garbled.log"])
def test_missing_or_garbled_slice_value_fails(name):
    with pytest.raises((model.ModelError, measure.MeasureError)):
        model.slice_cases(search_case(name))


def test_slice_wrong_decision_or_stages_out_of_order_fail():
    values = search_case()
    values["raw_decision_errors"] = 1
    with pytest.raises(measure.MeasureError):
        model.slice_cases(values)
    values = search_case()
    values["raw_sae_match_ns"] = 1.0  # before the trip
    with pytest.raises(model.ModelError):
        model.slice_cases(values)


def test_model_case_missing_fails():
    report = (CASES / "model_report.log").read_text().replace("model_sae_match_ns = 1.228000\n", "")
    with pytest.raises(model.ModelError):
        model.model_cases(model.model_figures(report))


def test_search_deck_prints_the_clock_crossings():
    deck = model.search_deck("header.spice", "cells.spice")
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    for case, edge in model.SLICE_EDGES.items():
        assert f"meas tran clk_{case} when v(clk)=half rise={edge}" in deck
    assert deck.index("raw_clk_miss_b_ns") < deck.index("rusage time")


def test_replica_decks_carry_the_sense_amplifiers_on_rml():
    """The 15 other latches bring their input routes with them (tcam_sa), and the
    core's own routes join their lines outside it."""
    control = model.control_deck("header.spice", "cells.spice")
    latches = [line for line in control.splitlines() if line.endswith("tcam_sa")]
    assert len(latches) == 15
    assert all(line.split()[5] == "rml" for line in latches)
    assert "xcore vdd vdd 0 pre_n rsl sae_n mlc mlc rml rml outpc outnc trip tcam_sense" in control
    assert ".param rml_wire=1" in control
    lines = model.lines_deck("header.spice", "cells.spice")
    assert "croute" not in lines and "rml" not in lines


def test_load_bodies_are_on_ground():
    for deck in (model.lines_deck("h", "n"), model.control_deck("h", "n")):
        assert " vss sky130_fd_pr__nfet_01v8 " in deck
        assert "vvss vss 0 0" in deck.splitlines()


# THE MODEL IN ICARUS

def icarus(tmp_path, sources, overrides=(), plusargs=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], check=True, capture_output=True,
                            text=True)
    return result.stdout


def counts(report, prefix, names):
    values = {}
    for name in names:
        found = re.search(rf"^{prefix}{name} = (\d+)$", report, re.MULTILINE)
        assert found, f"no {prefix}{name} in the report:\n{report}"
        values[name] = int(found.group(1))
    return values


MODEL = ROOT / "model" / "tcam16x16.sv"
UNKNOWN_TB = ROOT / "tests" / "sv" / "tcam16x16_unknown_tb.sv"
ZERO_DELAY_TB = ROOT / "tests" / "sv" / "tcam16x16_zero_delay_tb.sv"


def test_model_search_time_is_its_equation(tmp_path):
    params = {"T_CLK_SL": 0.4, "I_MISS": 200e-6, "C_ML": 40e-15, "C_RML": 60e-15, "V_TRIP": 0.8,
              "T_SAE": 0.15, "T_OUT_MATCH": 0.35, "T_OUT_MISS": 0.30}
    overrides = [f"-Ptcam16x16_search_tb.{name}={value}" for name, value in params.items()]
    report = icarus(tmp_path, [MODEL, ROOT / "model" / "tcam16x16_search_tb.sv"], overrides)
    figures = model.model_figures(report)
    # replica from 1.8 V to 0.8 V at 100 uA into 60 fF takes 0.6 ns; the full match is the slower output
    assert figures["search_ns"] == pytest.approx(0.4 + 0.6 + 0.15 + 0.35, abs=0.002)
    cases = model.model_cases(figures)
    assert cases["match"]["time"] == pytest.approx(1.50, abs=0.002)
    for case in ("miss_a", "miss_b"):
        assert cases[case]["time"] == pytest.approx(1.45, abs=0.002)
        assert cases[case]["sl"] == pytest.approx(0.4, abs=0.002)
        assert cases[case]["trip"] == pytest.approx(1.0, abs=0.002)
        assert cases[case]["sae"] == pytest.approx(1.15, abs=0.002)


@pytest.mark.parametrize("start", [0.05, -0.05])
def test_outputs_follow_sae_whether_the_latch_starts_before_or_after_it(tmp_path, start):
    """A slow sae_n edge lets the tails conduct before its half swing; the
    outputs and the search time still count from sae_n, and every read is right."""
    params = {"T_CLK_SL": 0.4, "I_MISS": 200e-6, "C_ML": 40e-15, "C_RML": 60e-15, "V_TRIP": 0.8,
              "T_SAE": 0.15, "T_START": start, "T_OUT_MATCH": 0.35, "T_OUT_MISS": 0.30}
    overrides = [f"-Ptcam16x16_search_tb.{name}={value}" for name, value in params.items()]
    figures = model.model_figures(icarus(tmp_path, [MODEL, ROOT / "model" / "tcam16x16_search_tb.sv"], overrides))
    assert figures["wrong_outputs"] == 0
    assert figures["search_ns"] == pytest.approx(0.4 + 0.6 + 0.15 + 0.35, abs=0.002)


def test_a_latch_start_before_the_trip_stops_the_model(tmp_path):
    overrides = ["-Ptcam16x16_search_tb.T_SAE=0.15", "-Ptcam16x16_search_tb.T_START=-0.2"]
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, str(MODEL),
                    str(ROOT / "model" / "tcam16x16_search_tb.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert "would start before the trip" in result.stdout + result.stderr
    assert "model_search_ns" not in result.stdout


@pytest.mark.parametrize("overrides, plusargs, checking", [
    ((), (), 1),
    (("-Ptcam16x16_unknown_tb.TIMING_CHECKS=0",), (), 0),
    ((), ("+tcam_no_timing_check",), 0),
], ids=["check on", "parameter off", "plusarg off"])
def test_model_gives_unknown_where_it_must(tmp_path, overrides, plusargs, checking):
    # With the check off, the inputs changed inside the setup and hold windows are taken as
    # they stood at the edge; every other unknown stays.
    report = icarus(tmp_path, [MODEL, UNKNOWN_TB], overrides, plusargs)
    values = counts(report, "", ["timing_checks", "unknown_failures"])
    assert values == {"timing_checks": checking, "unknown_failures": 0}, report


@pytest.mark.parametrize("overrides, plusargs", [
    (("-Ptcam16x16_zero_delay_tb.TIMING_CHECKS=0",), ()),
    ((), ("+tcam_no_timing_check",)),
], ids=["parameter off", "plusarg off"])
def test_zero_delay_writes_and_searches_with_the_check_off(tmp_path, overrides, plusargs):
    report = icarus(tmp_path, [MODEL, ZERO_DELAY_TB], overrides, plusargs)
    values = counts(report, "zero_delay_", ["searches", "errors", "unknown"])
    assert values == {"searches": 224, "errors": 0, "unknown": 0}, report


def test_zero_delay_breaks_the_hold_check_when_it_is_on(tmp_path):
    report = icarus(tmp_path, [MODEL, ZERO_DELAY_TB])
    values = counts(report, "zero_delay_", ["searches", "errors", "unknown"])
    assert values == {"searches": 224, "errors": 0, "unknown": 224}, report


def test_zero_delay_bench_sees_a_wrong_write(tmp_path):
    # a copy of the model that stores the complement of every written bit
    source = MODEL.read_text()
    broken = source.replace("qa[k] = care & ~data;", "qa[k] = care & data;").replace(
        "qb[k] = care & data;", "qb[k] = care & ~data;", 1)
    assert broken != source
    copy = tmp_path / "tcam16x16.sv"
    copy.write_text(broken)
    report = icarus(tmp_path, [copy, ZERO_DELAY_TB], ("-Ptcam16x16_zero_delay_tb.TIMING_CHECKS=0",))
    values = counts(report, "zero_delay_", ["searches", "errors", "unknown"])
    assert values["errors"] > 100 and values["unknown"] == 0, report


def test_specify_checks_compile_under_their_define(tmp_path):
    report = icarus(tmp_path, [MODEL, ROOT / "model" / "tcam16x16_search_tb.sv"],
                    ("-DTCAM_SPECIFY_CHECKS", "-gspecify"))
    assert model.model_figures(report)["wrong_outputs"] == 0


# WEAK-STACK BOUNDARY

TT = {"VDD": 1.8, "T_CLK_SL": 0.36, "I_MISS": 229e-6, "C_ML": 44.3e-15, "C_RML": 90.1e-15, "V_TRIP": 0.862,
      "T_SAE": 0.126, "T_START": 0.03, "T_OUT_MATCH": 0.469, "T_OUT_MISS": 0.409, "T_SAE_PRE": 0.676,
      "T_PRE": 0.696, "T_WRITE": 1.656, "V_THRESHOLD_MISSING": 0.058, "V_THRESHOLD_MATCHING": 0.027}


def expected_boundary(params, others_matching=5):
    """The share at which a weak line is threshold over rml as the latch starts."""
    rml_slope = params["I_MISS"] / 2 / params["C_RML"]
    read_s = ((params["VDD"] - params["V_TRIP"]) / rml_slope
              + (params["T_SAE"] + params["T_START"]) * 1e-9)
    threshold = (params["V_THRESHOLD_MISSING"] + (params["V_THRESHOLD_MATCHING"]
                 - params["V_THRESHOLD_MISSING"]) * others_matching / 15)
    return (rml_slope - threshold / read_s) / (params["I_MISS"] / params["C_ML"])


def test_boundary_known_answer(tmp_path):
    # 1.2708 V/ns on rml, 0.894 ns from sl to the start, 47.7 mV of threshold with 5 others matching
    boundary = model.model_boundary(TT, tmp_path)
    assert expected_boundary(TT) == pytest.approx(0.2355, abs=0.0005)
    assert boundary == pytest.approx(expected_boundary(TT), abs=0.005)
    assert boundary == pytest.approx(model.model_boundary(TT, tmp_path, entry=0, bit=15, stored="0"), abs=0.006)


def test_boundary_moves_with_the_threshold(tmp_path):
    none = dict(TT, V_THRESHOLD_MISSING=0.0, V_THRESHOLD_MATCHING=0.0)
    high = dict(TT, V_THRESHOLD_MISSING=0.12, V_THRESHOLD_MATCHING=0.12)
    boundaries = [model.model_boundary(params, tmp_path) for params in (none, TT, high)]
    assert boundaries[0] == pytest.approx(0.2458, abs=0.005)  # C_ML / (2 C_RML)
    assert boundaries[0] > boundaries[1] > boundaries[2]
    assert boundaries[2] == pytest.approx(expected_boundary(high), abs=0.005)


def test_boundary_takes_the_threshold_of_its_five_matching_neighbours(tmp_path):
    # 300 mV with all missing and 0 with all matching is 200 mV at 5 of 15; so is 0 and 600 mV
    toward = model.model_boundary(dict(TT, V_THRESHOLD_MISSING=0.3, V_THRESHOLD_MATCHING=0.0), tmp_path)
    away = model.model_boundary(dict(TT, V_THRESHOLD_MISSING=0.0, V_THRESHOLD_MATCHING=0.6), tmp_path)
    swapped = model.model_boundary(dict(TT, V_THRESHOLD_MISSING=0.0, V_THRESHOLD_MATCHING=0.3), tmp_path)
    assert toward == pytest.approx(away, abs=0.001)
    expected = expected_boundary(dict(TT, V_THRESHOLD_MISSING=0.2, V_THRESHOLD_MATCHING=0.2))
    assert expected == pytest.approx(0.2026, abs=0.0005)
    assert toward == pytest.approx(expected, abs=0.005)
    assert swapped == pytest.approx(expected_boundary(dict(TT, V_THRESHOLD_MISSING=0.1, V_THRESHOLD_MATCHING=0.1)),
                                    abs=0.005)
    assert swapped > toward + 0.015


def test_boundary_moves_with_the_latch_start(tmp_path):
    # a later read leaves the weak line further under rml: 0.181 at 0.03 ns, 0.198 at 0.35 ns
    early = dict(TT, V_THRESHOLD_MISSING=0.3, V_THRESHOLD_MATCHING=0.3)
    late = dict(early, T_START=0.35)
    assert expected_boundary(late) - expected_boundary(early) == pytest.approx(0.017, abs=0.001)
    assert model.model_boundary(early, tmp_path) == pytest.approx(expected_boundary(early), abs=0.005)
    assert model.model_boundary(late, tmp_path) == pytest.approx(expected_boundary(late), abs=0.005)


@pytest.mark.parametrize("params, where", [
    (dict(TT, V_THRESHOLD_MISSING=None), {}),
    ({name: value for name, value in TT.items() if name != "C_ML"}, {}),
    (TT, {"entry": 16}),
    (TT, {"bit": -1}),
    (TT, {"stored": "X"}),
    (TT, {"stored": 1}),
])
def test_boundary_with_a_missing_or_garbled_input_fails(tmp_path, params, where):
    with pytest.raises(model.ModelError):
        model.model_boundary(params, tmp_path, **where)


def test_boundary_without_a_flip_fails(tmp_path):
    # a threshold over the whole supply reads even no current as a miss
    with pytest.raises(model.ModelError):
        model.model_boundary(dict(TT, V_THRESHOLD_MISSING=2.0, V_THRESHOLD_MATCHING=2.0), tmp_path)


def test_lines_both_at_vss_leave_the_read_unknown(tmp_path):
    # sae 2 ns after the trip: rml and a whole stack's line are both at vss
    with pytest.raises(model.ModelError, match="unknown"):
        model.model_boundary(dict(TT, T_SAE=2.0), tmp_path)


@pytest.mark.parametrize("text", [
    "boundary_errors = 0\n",
    "boundary_errors = 0\nboundary_read = 1\nboundary_read = 1\n",
    "boundary_errors = 1\nboundary_read = 1\n",
    "boundary_errors = 0\nboundary_read = x\n",
    "boundary_errors = O\nboundary_read = 1\n",
])
def test_boundary_report_missing_garbled_or_wrong_fails(text):
    with pytest.raises(model.ModelError):
        model.boundary_read(text)


def test_boundary_report_known_answer():
    assert model.boundary_read("boundary_errors = 0\nboundary_read = 1\n") is True
    assert model.boundary_read("boundary_read = 0\nboundary_errors = 0\n") is False


def test_boundary_of_a_run_from_the_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "boundary").mkdir()
    assert model.main(["model.py", "--boundary", "none.txt", "boundary"]) == 1
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("".join(f"{name} = {value:.6g}\n" for name, value in TT.items()))
    assert model.main(["model.py", "--boundary", "parameters.txt", "boundary"]) == 0
    found = re.search(r"^boundary = (\S+)$", capsys.readouterr().out, re.M)
    assert found and float(found.group(1)) == pytest.approx(expected_boundary(TT), abs=0.005)
    parameters.write_text(parameters.read_text().replace("T_START = 0.03", "T_START = 0.O3"))
    assert model.main(["model.py", "--boundary", str(parameters), str(tmp_path)]) == 1
    assert model.main(["model.py", "--boundary", str(tmp_path / "none.txt"), str(tmp_path)]) == 1
