import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import signoff_run  # noqa: E402

MET = "row search_time, met on the schematic: 1.68 ns (at most 3) at tt\n"
MISSED = "row systematic_offset, missed: 6.4 mV (at least -5, at most 5) at tt\n"
UNMEASURED = "row model_agreement, not measured: 1 of 1 runs gave no value\n"


def test_a_run_counts_when_every_row_was_measured():
    assert signoff_run.completed(0, MET)
    assert signoff_run.completed(1, MET + MISSED)
    assert signoff_run.completed(1, MISSED + MET)


def test_an_unmeasured_row_in_either_order_a_crash_or_a_kill_does_not():
    assert not signoff_run.completed(1, MISSED + UNMEASURED)
    assert not signoff_run.completed(1, UNMEASURED + MISSED)
    assert not signoff_run.completed(1, "ngspice: exit code -9\n")
    assert not signoff_run.completed(-9, MET)
    assert not signoff_run.completed(2, MET)


def run_main(tmp_path, output, code):
    script = tmp_path / "fake_signoff.sh"
    script.write_text(f"printf '%s' '{output}'\nexit {code}\n")
    return signoff_run.main(["sh", str(script)])


def test_the_command_passes_a_completed_run_with_a_missed_row(tmp_path, capsys):
    assert run_main(tmp_path, MET + MISSED, 1) == 0
    assert "missed" in capsys.readouterr().out


def test_the_command_fails_an_unmeasured_row_a_crash_or_no_command(tmp_path):
    assert run_main(tmp_path, MISSED + UNMEASURED, 1) != 0
    assert run_main(tmp_path, MET, 2) == 2
    assert run_main(tmp_path, "", 1) != 0
    assert signoff_run.main([]) == 2

