import numpy as np
import pytest

from mertia.steps import settling_time, step_errors, worst
from mertia.waveform import MeasurementError

PERIOD = 50e-6


def ideal_record(gain_error=0.0, offset=0.0):
    time = np.linspace(0, 2e-3, 20001)
    current = np.where(time < 1e-3, -0.5e-6, 0.5e-6)
    output = current * 1e6 * (1 + gain_error) + offset
    return time, output


def test_exact_channel_has_no_error():
    time, output = ideal_record()
    errors = step_errors(time, output, [(0, 0.99e-3, -0.5e-6), (1e-3, 2e-3, 0.5e-6)], 1e6, PERIOD, 0.5)
    assert errors == pytest.approx([0.0, 0.0], abs=1e-9)


def test_one_percent_gain_error_reads_one_percent_of_full_scale():
    time, output = ideal_record(gain_error=0.01)
    errors = step_errors(time, output, [(0, 0.99e-3, -0.5e-6), (1e-3, 2e-3, 0.5e-6)], 1e6, PERIOD, 0.5)
    assert errors == pytest.approx([-1.0, 1.0], rel=1e-3)


def test_offset_keeps_its_sign():
    time, output = ideal_record(offset=-2.5e-3)
    errors = step_errors(time, output, [(1e-3, 2e-3, 0.5e-6)], 1e6, PERIOD, 0.5)
    assert errors[0] == pytest.approx(-0.5, rel=1e-6)


def test_worst_picks_largest_magnitude_in_either_order():
    assert worst([0.2, -0.7]) == -0.7
    assert worst([-0.7, 0.2]) == -0.7
    assert worst([0.9, -0.3]) == 0.9
    assert worst([-0.3, 0.9]) == 0.9


def test_no_steps_fails():
    time, output = ideal_record()
    with pytest.raises(MeasurementError):
        step_errors(time, output, [], 1e6, PERIOD, 0.5)
    with pytest.raises(MeasurementError):
        worst([])


def test_settling_time_of_exponential():
    time = np.linspace(0, 1e-3, 100001)
    output = 0.25 * (1 - np.exp(-time / 100e-6))
    assert settling_time(time, output, 0.0, 0.25, 0.0025, PERIOD) == pytest.approx(
        100e-6 * np.log(100), rel=1e-3)


def test_settling_time_is_interpolated_between_coarse_steps():
    # 10 us steps, as a long transient step can leave them
    time = np.arange(0, 1e-3 + 1e-9, 10e-6)
    output = 0.25 * (1 - np.exp(-time / 100e-6))
    assert settling_time(time, output, 0.0, 0.25, 0.0025, PERIOD) == pytest.approx(
        100e-6 * np.log(100), abs=0.5e-6)


def test_settling_time_from_above_and_below():
    time = np.arange(0, 1e-3 + 1e-9, 10e-6)
    rising = 0.25 * (1 - np.exp(-time / 100e-6))
    falling = 0.25 * (1 + 3 * np.exp(-time / 100e-6))
    assert settling_time(time, rising, 0.0, 0.25, 0.0025, PERIOD) == pytest.approx(460.5e-6, abs=0.5e-6)
    assert settling_time(time, falling, 0.0, 0.25, 0.0025, PERIOD) == pytest.approx(
        100e-6 * np.log(300), abs=0.5e-6)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-4, 1001)
    output = 0.25 * (1 - np.exp(-time / 100e-6))
    with pytest.raises(MeasurementError):
        settling_time(time, output, 0.0, 0.25, 0.0025, PERIOD)
