import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
OFFSET_LOGS = ("crossings_offset_a.log", "crossings_offset_b.log", "crossings_offset_c.log")
OFFSET_SIGMA = 16.62327685305558  # sample sigma of -12.5, 7.5 and 20.5 mV


def offset_run(tmp_path, logs, sigma=OFFSET_SIGMA, samples=None):
    for sample, log in enumerate(logs, start=1):
        folder = tmp_path / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "run.log")
    samples = len(logs) if samples is None else samples
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         f'offset_sigma,"tt, sigma of {samples} samples",{sigma},mV,schematic\n')
    return tmp_path


# WAVE FILES

def test_search_times_known_answer():
    times, waves = plots.read_waves(CASES / "plots_search_waves.txt", ("clk", "match15"))
    assert len(times) == 161
    assert plots.search_times(times, waves, 1.8) == pytest.approx([2.0, 2.4, 1.7], abs=1e-9)


def test_crossing_takes_the_direction_asked():
    times, waves = plots.read_waves(CASES / "plots_search_waves.txt", ("match15",))
    assert plots.crossing(times, waves["match15"], 0.9, False) == pytest.approx(3.05e-9)
    assert plots.crossing(times, waves["match15"], 0.9, True) == pytest.approx(8.45e-9)


def test_crossing_that_never_happens_raises():
    times, waves = plots.read_waves(CASES / "plots_search_waves.txt", ("match15",))
    with pytest.raises(plots.FigureError):
        plots.crossing(times, waves["match15"], 0.9, True, after=9e-9)


@pytest.mark.parametrize("path, vectors", [
    ("plots_search_waves_garbled.txt", ("clk", "match15")),
    ("plots_search_waves.txt", ("clk", "xs.sae_n")),
    ("plots_missing_waves.txt", ("clk",)),
    ("plots_energy_post.log", ("clk",)),
])
def test_garbled_or_missing_waves_raise(path, vectors):
    with pytest.raises(plots.FigureError):
        plots.read_waves(CASES / path, vectors)


def test_too_few_time_points_raise():
    with pytest.raises(plots.FigureError):
        plots.read_waves(CASES / "plots_search_waves.txt", ("clk",), least_rows=1000)


def test_write_timing_known_answer():
    times, waves = plots.read_waves(CASES / "plots_write_waves.txt", plots.WRITE_WAVES)
    figures = plots.write_timing(times, waves, 1.8, 31.0)
    assert figures["latch_closed_ns"] == pytest.approx(0.15, abs=1e-9)
    assert figures["wl_rise_ns"] == pytest.approx(0.5, abs=1e-9)
    assert figures["wl_pulse_ns"] == pytest.approx(1.0, abs=1e-9)
    assert figures["cell_flip_ns"] == pytest.approx(0.3, abs=1e-9)


# DECK COPY

def test_wave_output_runs_in_ngspice(tmp_path):
    deck = (CASES / "plots_deck.sp").read_text()
    assert plots.deck_vdd(deck) == pytest.approx(1.8)
    (tmp_path / "run.sp").write_text(plots.with_wave_output(deck, ("a", "b"), "waves.txt", ['echo "late = $&t_b"']))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    assert plots.log_value(done.stdout, "late") > 1.04e-9
    times, waves = plots.read_waves(tmp_path / "waves.txt", ("a", "b"))
    # 80 ps edge from 1 ns, so the source is at half supply at 1.04 ns
    assert plots.crossing(times, waves["a"], 0.9, True) == pytest.approx(1.04e-9, abs=2e-12)
    assert plots.crossing(times, waves["b"], 0.9, True) > 1.04e-9


@pytest.mark.parametrize("text", ["* no run\n.control\nset num_threads=1\n.endc\n",
                                  "* two runs\n.control\nrun\nrun\n.endc\n",
                                  "* no end\n.control\nrun\n.end\n"])
def test_deck_without_exactly_one_run_raises(text):
    with pytest.raises(plots.FigureError):
        plots.with_wave_output(text, ("a",), "waves.txt")


def test_deck_with_two_supplies_or_none_raises():
    with pytest.raises(plots.FigureError):
        plots.deck_vdd((CASES / "plots_deck_two_supplies.sp").read_text())
    with pytest.raises(plots.FigureError):
        plots.deck_vdd("* no supply\n.end\n")


def input_deck(sources=None):
    pins = ["se", "we"] + [f"addr{bit}" for bit in range(4)]
    pins += [f"{bus}{bit}" for bus in ("key", "wdata", "wcare") for bit in range(16)]
    lines = ["input sources", "vclk clk_drive 0 pulse(0 {vdd} 1.0n 80p 80p 2.420n 5.0n 9)"]
    for pin in pins[:sources]:
        lines.append(f"v{pin} {pin}_drive 0 pwl(0.000n 0 1.500n 0 1.580n {{vdd}})")
        lines.append(f"r{pin} {pin}_drive {pin} 500")
    return "\n".join(lines + [".end"]) + "\n"


def test_inputs_moved_known_answer():
    moved = plots.inputs_moved(input_deck(), 4.2)
    assert "vkey7 key7_drive 0 pwl(0.000n 0 5.700n 0 5.780n {vdd})" in moved.splitlines()
    assert "vclk clk_drive 0 pulse(0 {vdd} 1.0n 80p 80p 2.420n 5.0n 9)" in moved.splitlines()
    assert moved.count("5.700n") == plots.INPUT_SOURCES


@pytest.mark.parametrize("deck", [input_deck(53), input_deck().replace("1.500n 0 1.580n", "1.500ns 0 1.580n", 1),
                                  input_deck().replace("1.580n {vdd})", "1.580n)", 1)])
def test_inputs_moved_missing_or_garbled_source_raises(deck):
    with pytest.raises(plots.FigureError):
        plots.inputs_moved(deck, 4.2)


def test_setup_check_known_answer():
    times, waves = plots.read_waves(CASES / "plots_setup_waves.txt", plots.SETUP_WAVES)
    errors, setup = plots.setup_check("setup_errors = 2\n", times, waves, 1.62)
    assert errors == 2
    assert setup == pytest.approx(0.35, abs=1e-9)


def test_setup_check_without_its_count_raises():
    times, waves = plots.read_waves(CASES / "plots_setup_waves.txt", plots.SETUP_WAVES)
    with pytest.raises(plots.FigureError):
        plots.setup_check("false_misses = 0\n", times, waves, 1.62)


# OFFSET SAMPLES

def test_offset_known_answer(tmp_path):
    spec = offset_run(tmp_path, OFFSET_LOGS)
    values = plots.offset_samples(spec, "tt", 3)
    assert values == [-12.5, 7.5, 20.5]
    mean, sigma = plots.offset_figures(values, plots.signoff_sigma(spec, "tt", 3))
    assert mean == pytest.approx(5.1666667)
    assert sigma == pytest.approx(16.6232769)


def test_offset_sample_without_a_flip_raises(tmp_path):
    spec = offset_run(tmp_path, OFFSET_LOGS[:2] + ("crossings_offset_noflip.log",))
    with pytest.raises(plots.FigureError):
        plots.offset_samples(spec, "tt", 3)


def test_offset_missing_sample_raises(tmp_path):
    spec = offset_run(tmp_path, OFFSET_LOGS[:2], samples=3)
    with pytest.raises(plots.FigureError):
        plots.offset_samples(spec, "tt", 3)
    with pytest.raises(plots.FigureError):
        plots.signoff_sigma(spec, "tt", 3 - 1)


def test_offset_sigma_that_disagrees_with_signoff_raises(tmp_path):
    spec = offset_run(tmp_path, OFFSET_LOGS, sigma=OFFSET_SIGMA * 2)
    values = plots.offset_samples(spec, "tt", 3)
    with pytest.raises(plots.FigureError):
        plots.offset_figures(values, plots.signoff_sigma(spec, "tt", 3))


@pytest.mark.parametrize("table", ["crossings_values_empty.csv", "crossings_values_garbled.csv", "crossings_missing.csv"])
def test_offset_sigma_missing_or_garbled_raises(tmp_path, table):
    if (CASES / table).exists():
        shutil.copy(CASES / table, tmp_path / "values.csv")
    with pytest.raises(plots.FigureError):
        plots.signoff_sigma(tmp_path, "tt", 3)


# ENERGY

def test_energy_split_known_answer():
    parts, whole = plots.energy_split((CASES / "plots_energy_post.log").read_text())
    split = dict(parts)
    assert whole == pytest.approx(9978.81)
    assert split["15 missing rows"] == pytest.approx(15 * 351.206)
    assert split["matching row"] == pytest.approx(114.151)
    assert split["cells (256)"] == pytest.approx(24.9024)
    assert split["control"] == pytest.approx(1725.37)
    assert sum(split.values()) == pytest.approx(whole, rel=1e-4)


@pytest.mark.parametrize("log", ["plots_energy_post_old.log", "plots_energy_post_unbalanced.log",
                                 "plots_energy_post_garbled.log", "energy_zero.log", "crossings_post.log"])
def test_energy_split_missing_garbled_or_unbalanced_raises(log):
    with pytest.raises(plots.FigureError):
        plots.energy_split((CASES / log).read_text())


def test_energy_split_zero_search_raises():
    text = (CASES / "plots_energy_post.log").read_text().replace("pj_per_search = 9.97881", "pj_per_search = 0")
    with pytest.raises(plots.FigureError):
        plots.energy_split(text)
