import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import integration  # noqa: E402
import measure  # noqa: E402


def cycle_values(write=100.0, idle=10.0, leak=0.01, cell_leak=0.031):
    values = {"raw_decision_errors": 0}
    for supply in measure.SUPPLIES:
        values[f"raw_e_{supply}_write_fj"] = write
        values[f"raw_e_{supply}_idle_fj"] = idle
        values[f"raw_leak_{supply}_ua"] = cell_leak if supply == "cell" else leak
    return values


def pin_values(rise=5.0, fall=4.0):
    values = {}
    for pin in measure.PINS:
        values[f"raw_cap_{pin}_rise_ff"] = rise
        values[f"raw_cap_{pin}_fall_ff"] = fall
    return values


# CYCLES AND STATIC CURRENT

def test_cycle_energy_and_leakage_known_answer():
    figures = measure.integration_figures(cycle_values())
    assert figures["write_pj"] == pytest.approx(0.7)  # seven supplies, cells not scaled in a write
    assert figures["idle_pj"] == pytest.approx((6 * 10 + 10 * 256 / 31) / 1000)
    assert figures["leakage_ua"] == pytest.approx(6 * 0.01 + 0.031 * 256 / 31)
    assert figures["leakage_cell_ua"] == pytest.approx(0.256)


def test_a_wrong_output_voids_the_cycles():
    values = cycle_values()
    values["raw_decision_errors"] = 1
    with pytest.raises(measure.MeasureError):
        measure.integration_figures(values)


def test_a_missing_or_negative_figure_fails():
    values = cycle_values()
    del values["raw_leak_wr_ua"]
    with pytest.raises(measure.MeasureError):
        measure.integration_figures(values)
    with pytest.raises(measure.MeasureError):
        measure.integration_figures(cycle_values(leak=-0.2, cell_leak=-0.2))


# PINS

@pytest.mark.parametrize("rise, fall", [(5.0, 3.0), (3.0, 5.0)])
def test_pin_capacitance_takes_the_larger_edge_in_both_orders(rise, fall):
    figures = measure.pins_figures(pin_values(rise, fall))
    assert figures["cap_key0_ff"] == pytest.approx(5.0)
    assert len(figures) == len(measure.PINS)


@pytest.mark.parametrize("value", [0.0, -4.0, 2000.0, None])
def test_pin_capacitance_out_of_range_or_missing_fails(value):
    values = pin_values()
    if value is None:
        del values["raw_cap_clk_fall_ff"]
    else:
        values["raw_cap_clk_fall_ff"] = value
    with pytest.raises(measure.MeasureError):
        measure.pins_figures(values)


# THE TOOL'S READING AND WRITING

def test_post_log_figures_known_answer_and_garbled():
    assert integration.read_figures("time_ns = 2.5\nearliest_ns = 1.1\n") == {"time_ns": 2.5, "earliest_ns": 1.1}
    for text in ("time_ns = fast\n", "time_ns = 1\ntime_ns = 2\n", "", "measure: no log\n"):
        with pytest.raises(integration.IntegrationError):
            integration.read_figures(text)


def results(earliest=1.0, times=(2.6, 2.7, 2.9)):
    found = {"earliest": {"earliest_ns": earliest}, "pins": {f"cap_{p}_ff": 7.0 for p in measure.PINS}}
    for load, value in zip((10, 30, 100), times):
        found[f"load{load}"] = {"time_ns": value}
    for name in ("cycles_tt", "cycles_ff"):
        found[name] = {"write_pj": 3.5, "idle_pj": 0.4, "leakage_ua": 0.5}
    return found


def test_tables_carry_each_figure_and_its_run():
    section, earliest, search_time = integration.tables(results(), "abc1234")
    assert earliest == 1.0 and search_time == 2.6
    assert "| search time into 100 fF on every `match` | 2.900 ns | ss |" in section
    assert "--at match_load=100f" in section and "--at temp=-40" in section
    assert "abc1234" in section and section.startswith(integration.BEGIN) and section.endswith(integration.END)
    # the static current is the slice's estimate, at both corners and in the text under the tables
    assert section.count("clock low, estimated from the slice (the array netlist draws more) | 0.50 uA |") == 2
    assert "The static current is an estimate from the slice, and it understates the array netlist's." in section


def test_tables_fail_on_a_missing_figure():
    found = results()
    del found["cycles_ff"]["leakage_ua"]
    with pytest.raises(integration.IntegrationError):
        integration.tables(found, "abc1234")


def test_section_replaced_between_one_pair_of_markers():
    text = f"head\n{integration.BEGIN}\nold\n{integration.END}\ntail\n"
    assert integration.replace_section(text, "NEW") == "head\nNEW\ntail\n"
    for broken in ("no markers\n", text + integration.BEGIN, f"{integration.END}\n{integration.BEGIN}\n"):
        with pytest.raises(integration.IntegrationError):
            integration.replace_section(broken, "NEW")


def test_load_sentence_known_answer():
    text = integration.load_sentence([(10, 2.7), (30, 2.8), (100, 3.1)])
    assert "into 30 fF" in text and "not into 100 fF (3.100 ns)" in text
    assert "near 77 fF" in text  # 30 + 0.2 / 0.3 * 70


def test_load_sentence_all_within_or_all_over():
    assert "up to 100 fF" in integration.load_sentence([(10, 2.1), (30, 2.2), (100, 2.6)])
    assert "over the specification's 3 ns into every load" in integration.load_sentence(
        [(10, 3.2), (30, 3.3), (100, 3.6)])
