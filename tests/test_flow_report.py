import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import pytest

from mertia.flow import corner_slacks, route_violations, worst_slacks
from mertia.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


def report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"corner slow setup_slack_ns {slow_setup}\ncorner slow hold_slack_ns {slow_hold}\n"
            f"corner fast setup_slack_ns {fast_setup}\ncorner fast hold_slack_ns {fast_hold}\n")


def test_report_gives_each_corner():
    slacks = corner_slacks((CASES / "flow_timing.log").read_text())
    assert slacks[("slow", "setup_slack_ns")] == pytest.approx(998.9223)
    assert slacks[("fast", "hold_slack_ns")] == pytest.approx(0.1290)


def test_worst_of_a_known_report():
    worst = worst_slacks((CASES / "flow_timing.log").read_text())
    assert worst == {"setup_slack_ns": pytest.approx(998.9223), "hold_slack_ns": pytest.approx(0.1290)}


@pytest.mark.parametrize("slow, fast", [(0.2, -0.1), (-0.1, 0.2)])
def test_worst_hold_in_either_corner(slow, fast):
    assert worst_slacks(report(5.0, slow, 6.0, fast))["hold_slack_ns"] == pytest.approx(-0.1)


@pytest.mark.parametrize("slow, fast", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_setup_in_either_corner(slow, fast):
    assert worst_slacks(report(slow, 1.0, fast, 1.0))["setup_slack_ns"] == pytest.approx(3.0)


def test_missing_corner_fails():
    text = "corner slow setup_slack_ns 1.0\ncorner slow hold_slack_ns 1.0\n"
    with pytest.raises(MeasurementError):
        worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(MeasurementError):
        worst_slacks("")


def test_infinite_slack_fails():
    with pytest.raises(MeasurementError):
        worst_slacks((CASES / "flow_timing_garbled.log").read_text())


def test_repeated_figure_fails():
    with pytest.raises(MeasurementError):
        worst_slacks(report(1, 1, 1, 1) + "corner fast hold_slack_ns 2.0\n")


def test_route_counts_rules_and_antennas():
    assert route_violations((CASES / "flow_route.json").read_text()) == 4


def test_route_without_count_fails():
    with pytest.raises(MeasurementError):
        route_violations('{"detailedroute__route__drc_errors": 0}')


def test_garbled_route_metrics_fail():
    with pytest.raises(MeasurementError):
        route_violations('{"detailedroute__route__drc_errors": ')
