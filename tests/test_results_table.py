import pathlib
import shutil
import subprocess
import sys

import pytest

from script_loader import load_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIGURATION = "tests/cases/results_config.toml"

EXPECTED = [
    "| gain | ≥ 50 dB | 70.4 | 61.2 | 65 | met on the schematic | schematic |",
    "| offset (3sigma of 30 samples) | -50 to 50 pA | -31.5 to 27.9 | – | – | met on the schematic | schematic |",
    "| current | ≤ 100 nA | 112.5 | – | – | missed on the schematic, pending | schematic |",
    "| inl | ≤ 0.05 %FS | no value | no value | no value | not measured (stretch) | none |",
    "| bandwidth | ≥ 1 kHz | 2.5 to 3.1 | 1.9 | 0.8 to 0.9 | missed on the schematic, fail | schematic |",
    "| settling | ≤ 10 us | no value | no value | no value | not measured, pending | none |",
]


def table(folder, *options):
    return subprocess.run([sys.executable, "doc/results_table.py", CONFIGURATION, str(folder), "the case run", *options],
                          cwd=ROOT, capture_output=True, text=True)


def run_with(tmp_path, place, case=None):
    """A copy of the case run with one file replaced by another case, or taken away."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "results_run", folder)
    if case is None:
        (folder / place).unlink()
    else:
        shutil.copy(CASES / case, folder / place)
    return folder


def test_known_run():
    result = table(CASES / "results_run")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "Figures from the case run, as signoff 1.6c judged them (verdict FAIL)."
    assert lines[4:10] == EXPECTED


def test_sim_run_shows_signoff_words_alone():
    result = table(CASES / "results_run", "--sim")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "not a sign-off" in lines[0]
    assert lines[6].endswith("| 112.5 | – | – | missed on the schematic | schematic |")
    assert lines[9].endswith("| not measured | none |")


def test_missing_report_fails(tmp_path):
    result = table(run_with(tmp_path, "report.json"))
    assert result.returncode != 0
    assert "report.json" in result.stderr


def test_missing_table_fails(tmp_path):
    result = table(run_with(tmp_path, "spec/table.md"), "--sim")
    assert result.returncode != 0
    assert "table.md" in result.stderr


def test_garbled_report_fails(tmp_path):
    result = table(run_with(tmp_path, "report.json", "results_report_garbled.json"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_values_fail(tmp_path):
    result = table(run_with(tmp_path, "spec/values.csv", "results_values_garbled.csv"))
    assert result.returncode != 0
    assert "'sixty' is not a number" in result.stderr


def test_unknown_status_fails(tmp_path):
    result = table(run_with(tmp_path, "spec/table.md", "results_table_unknown.md"))
    assert result.returncode != 0
    assert "unknown status 'nearly met'" in result.stderr
    assert "| gain |" not in result.stdout


def test_row_not_in_configuration_fails(tmp_path):
    result = table(run_with(tmp_path, "spec/table.md", "results_table_stranger.md"))
    assert result.returncode != 0
    assert "Settling to 0.1% after a step" in result.stderr


def test_row_missing_from_report_fails(tmp_path):
    folder = run_with(tmp_path, "report.json", "results_run/report.json")
    text = (folder / "report.json").read_text().replace('"name": "bandwidth"', '"name": "bandwidth_old"')
    (folder / "report.json").write_text(text)
    result = table(folder)
    assert result.returncode != 0
    assert "no spec item for the row bandwidth" in result.stderr


def test_report_of_another_run_fails(tmp_path):
    folder = run_with(tmp_path, "report.json", "results_run/report.json")
    text = (folder / "report.json").read_text().replace('"spec.gain": 61.2,', '"spec.gain": 60.9,')
    (folder / "report.json").write_text(text)
    result = table(folder)
    assert result.returncode != 0
    assert "not of one run" in result.stderr


def load_table_script():
    return load_script("doc/results_table.py", "results_table")


def test_layout_figure_fills_every_corner():
    script = load_table_script()
    values = script.read_values(CASES / "results_values_area.csv")
    assert script.corner_cells(values["core_area"]) == ["32431"] * 3
    assert script.corner_cells(values["core_pm"]) == ["115.02", "–", "113.2"]


def test_unknown_place_fails(tmp_path):
    script = load_table_script()
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncore_area,the middle of the core,32431.38,um2,layout\n")
    with pytest.raises(script.Unreadable, match="'the' has no column"):
        script.read_values(path)
