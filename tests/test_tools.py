import pytest

from mertia.tools import run_tool
from mertia.waveform import MeasurementError


def test_a_clean_run_returns_its_output_and_keeps_a_log(tmp_path):
    text = run_tool(["echo", "failures = 0"], tmp_path, "clean")
    assert "failures = 0" in text
    assert (tmp_path / "clean.log").read_text() == text


def test_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_tool(["false"], tmp_path, "exit")


def test_a_fatal_line_fails_despite_a_zero_exit(tmp_path):
    with pytest.raises(MeasurementError):
        run_tool(["echo", "FATAL: bad parameter"], tmp_path, "fatal")


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_tool(["no_such_tool_here"], tmp_path, "missing")


def test_a_run_past_its_limit_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_tool(["sleep", "5"], tmp_path, "slow", limit=0.5)
