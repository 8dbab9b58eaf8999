import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import pytest

from mertia.logic import bench_failures, reset_unknown
from mertia.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_bench_has_no_failure():
    assert bench_failures(read("logic_bench_pass.log")) == 0


def test_failed_checks_are_counted():
    assert bench_failures(read("logic_bench_fail.log")) == 2


def test_summary_that_hides_a_failure_fails():
    with pytest.raises(MeasurementError):
        bench_failures(read("logic_bench_mismatch.log"))


def test_bench_cut_short_fails():
    with pytest.raises(MeasurementError):
        bench_failures(read("logic_bench_cut.log"))


def test_empty_bench_log_fails():
    with pytest.raises(MeasurementError):
        bench_failures("")


def test_clean_reset_leaves_nothing_unknown():
    assert reset_unknown(read("logic_reset_clean.log")) == 0


def test_unknown_bits_are_counted_once_each():
    # DONE twice, TRIM[1] and SEARCH once
    assert reset_unknown(read("logic_reset_unknown.log")) == 3


def test_reset_summary_against_samples():
    text = read("logic_reset_unknown.log").replace("unknown = 3", "unknown = 0")
    with pytest.raises(MeasurementError):
        reset_unknown(text)


def test_reset_test_blind_to_unknowns_fails():
    text = read("logic_reset_clean.log").replace("TRIM xxxxxx SEARCH x STROBE x DONE x",
                                                 "TRIM 000000 SEARCH 0 STROBE 0 DONE 0")
    with pytest.raises(MeasurementError):
        reset_unknown(text)


def test_missing_reset_summary_fails():
    text = "\n".join(read("logic_reset_clean.log").splitlines()[:-1])
    with pytest.raises(MeasurementError):
        reset_unknown(text)


def test_high_range_samples_count():
    assert reset_unknown(read("logic_reset_ranges.log")) == 0


def test_unknown_high_range_code_is_counted():
    # a high-range code left out of the reset shows only once RANGE selects it
    lines = read("logic_reset_ranges.log").splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("idle after reset, high range"))
    lines[last] = "idle after reset, high range: TRIM 0000x0 SEARCH 0 STROBE 0 DONE x"
    text = "\n".join(lines).replace("unknown = 0", "unknown = 2")
    assert reset_unknown(text) == 2
