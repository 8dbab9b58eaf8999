import pathlib

import numpy as np
import pytest

from mertia.waveform import (MeasurementError, crossing_time, edge_deviation, interval_average,
                             last_windows, peak_to_peak, period_averages, read_wrdata, settled_value)

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_named_columns():
    record = read_wrdata(CASES / "wrdata_sine.txt", ["out"])
    assert record["time"][-1] == pytest.approx(1e-6)
    assert record["out"][1] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["out"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["out"])


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_sine.txt", ["out", "extra"])


def test_whole_period_average_removes_square_ripple():
    time = np.linspace(0, 10e-6, 10001)
    square = 0.3 + 0.2 * np.sign(np.sin(2 * np.pi * time / 1e-6))
    averages = period_averages(time, square, 1e-6, 2e-6, 5)
    assert averages == pytest.approx(np.full(5, 0.3), abs=1e-3)


def test_partial_window_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        interval_average(time, time, 0.5e-6, 2e-6)


def test_settled_value_extrapolates_exponential():
    averages = 1.0 - 0.5 * 0.6 ** np.arange(4)
    assert settled_value(averages) == pytest.approx(1.0, rel=1e-9)


def test_settled_value_falling_and_rising_agree():
    rising = 0.2 - 0.1 * 0.5 ** np.arange(3)
    falling = 0.2 + 0.1 * 0.5 ** np.arange(3)
    assert settled_value(rising) == pytest.approx(0.2)
    assert settled_value(falling) == pytest.approx(0.2)


def test_settled_value_needs_three():
    with pytest.raises(MeasurementError):
        settled_value([1.0, 2.0])


def test_diverging_sequence_fails():
    with pytest.raises(MeasurementError):
        settled_value([1.0, 2.0, 4.0])


def test_peak_to_peak_and_crossings():
    time = np.linspace(0, 1, 1001)
    value = np.sin(2 * np.pi * time)
    assert peak_to_peak(time, value, 0, 1) == pytest.approx(2.0, abs=1e-3)
    assert crossing_time(time, value, 0.5, 0.0, rising=True) == pytest.approx(1 / 12, abs=1e-3)
    assert crossing_time(time, value, 0.5, 0.0, rising=False) == pytest.approx(5 / 12, abs=1e-3)
    with pytest.raises(MeasurementError):
        crossing_time(time, value, 2.0, 0.0)


def test_window_edge_rounding_at_record_end_is_accepted():
    time = np.linspace(0, 325e-6, 3251)
    time[-1] = 324.9999999e-6
    assert interval_average(time, np.ones_like(time), 275e-6, 325e-6) == pytest.approx(1.0)


def ramp_ripple(peak, period=50e-6, periods=6):
    """Triangle about 0.1 V that peaks at every period edge and has zero mean."""
    time = np.linspace(0, periods * period, 60001)
    phase = (time / period) % 1.0
    return time, 0.1 + peak * (2 * np.abs(2 * phase - 1) - 1)


def test_edge_deviation_reads_the_peak_of_a_triangle():
    from mertia.waveform import edge_deviation
    time, value = ramp_ripple(1e-3)
    deviation = edge_deviation(time, value, 50e-6, 100e-6, 3)
    assert deviation == pytest.approx(1e-3, rel=0.02)


def test_edge_deviation_keeps_the_sign():
    from mertia.waveform import edge_deviation
    time, value = ramp_ripple(-0.5e-3)
    assert edge_deviation(time, value, 50e-6, 100e-6, 3) == pytest.approx(-0.5e-3, rel=0.02)


def test_edge_deviation_of_a_flat_record_is_zero():
    from mertia.waveform import edge_deviation
    time = np.linspace(0, 300e-6, 3001)
    assert edge_deviation(time, np.full(time.size, 0.2), 50e-6, 50e-6, 4) == pytest.approx(0, abs=1e-12)


def test_edge_deviation_past_the_record_fails():
    from mertia.waveform import edge_deviation
    time, value = ramp_ripple(1e-3)
    with pytest.raises(MeasurementError):
        edge_deviation(time, value, 50e-6, 200e-6, 3)


def growing_ripple(final, periods=6, period=50e-6):
    """Triangle whose edge peak grows by half the remaining way each period."""
    time = np.linspace(0, periods * period, 60001)
    phase = (time / period) % 1.0
    grown = final * (1 - 0.5 ** (np.floor(time / period) + 1))
    return time, 0.1 + grown * (2 * np.abs(2 * phase - 1) - 1)


def test_edge_deviation_extrapolates_a_growing_ripple():
    from mertia.waveform import edge_deviation
    time, value = growing_ripple(1e-3)
    assert edge_deviation(time, value, 50e-6, 50e-6, 3) == pytest.approx(1e-3, rel=0.03)


def test_edge_deviation_needs_three_periods():
    from mertia.waveform import edge_deviation
    time, value = ramp_ripple(1e-3)
    with pytest.raises(MeasurementError):
        edge_deviation(time, value, 50e-6, 100e-6, 2)


def chopped_high_range(final=0.2, start_error=0.05, tau=60e-6, ripple=1e-3, stop=225e-6):
    """Filtered output of the high range: a settling level with a ripple of the 100 us chopping period."""
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    level = final + start_error * np.exp(-time / tau)
    chopping = np.where(((time - 25e-6) // 50e-6) % 2 == 0, ripple, -ripple)
    return time, level + chopping


def test_sliding_windows_cancel_the_chopping_ripple_and_extrapolate():
    time, output = chopped_high_range()
    averages, start = last_windows(time, output, 100e-6, 50e-6, 25e-6, 3)
    assert start == pytest.approx(25e-6)
    assert settled_value(averages) == pytest.approx(0.2, abs=2e-5)


def test_clock_period_windows_leave_the_ripple_in():
    time, output = chopped_high_range(start_error=0.0)
    averages, _ = last_windows(time, output, 50e-6, 50e-6, 25e-6, 3)
    assert abs(averages[-1] - 0.2) == pytest.approx(1e-3, rel=0.05)


def test_sliding_windows_need_a_long_enough_record():
    time, output = chopped_high_range(stop=175e-6)
    with pytest.raises(MeasurementError):
        last_windows(time, output, 100e-6, 50e-6, 25e-6, 3)


def test_window_must_be_whole_strides():
    time, output = chopped_high_range()
    with pytest.raises(MeasurementError):
        last_windows(time, output, 75e-6, 50e-6, 25e-6, 3)


def test_strided_edge_deviation_reads_each_window_end():
    time = np.linspace(0, 225e-6, 22501)
    output = 2 + np.cos(2 * np.pi * (time - 25e-6) / 100e-6)
    deviation = edge_deviation(time, output, 100e-6, 25e-6, 3, 50e-6)
    assert abs(deviation) == pytest.approx(1.0, rel=1e-3)
