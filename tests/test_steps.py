import numpy as np
import pytest

from mertia.steps import guard_residues, settling_time, step_errors, worst
from mertia.waveform import MeasurementError, interval_average

PERIOD = 50e-6
TAU = 64e-6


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


def settling_step(before, after, step=75e-6, hold=300e-6, ripple=2e-3):
    """A first-order step of the filtered output with chopping ripple, stopped after `hold`."""
    time = np.linspace(0, step + hold, int(round((step + hold) / 50e-9)) + 1)
    settling = np.where(time < step, before, after + (before - after) * np.exp(-(time - step) / TAU))
    return time, settling + ripple * np.sin(2 * np.pi * (time - step) / PERIOD)


def test_step_reads_the_extrapolated_level():
    # about 2.8% of full scale still lies in the last period's average
    time, output = settling_step(-0.5, 0.505)
    errors = step_errors(time, output, [(75e-6, 375e-6, 0.5e-6)], 1e6, PERIOD, 0.5)
    assert errors[0] == pytest.approx(1.0, abs=1e-4)
    last_period = interval_average(time, output, 325e-6, 375e-6)
    assert 100 * (last_period - 0.5) / 0.5 == pytest.approx(1.0 - 2.8, abs=0.1)


def test_falling_and_rising_steps_read_opposite_gain_errors():
    rising = settling_step(-0.5025, 0.5025)
    falling = settling_step(0.5025, -0.5025)
    up = step_errors(*rising, [(75e-6, 375e-6, 0.5e-6)], 1e6, PERIOD, 0.5)
    down = step_errors(*falling, [(75e-6, 375e-6, -0.5e-6)], 1e6, PERIOD, 0.5)
    assert up[0] == pytest.approx(0.5, abs=1e-4)
    assert down[0] == pytest.approx(-0.5, abs=1e-4)


def test_step_shorter_than_three_periods_fails():
    time, output = settling_step(-0.5, 0.5, hold=125e-6)
    with pytest.raises(MeasurementError, match="fewer than 3 periods"):
        step_errors(time, output, [(75e-6, 200e-6, 0.5e-6)], 1e6, PERIOD, 0.5)


def test_record_cut_before_three_periods_fails():
    time, output = settling_step(-0.5, 0.5, hold=125e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        step_errors(time, output, [(75e-6, 375e-6, 0.5e-6)], 1e6, PERIOD, 0.5)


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


def guarded_record(taus=(3e-6, 3e-6), guard=25e-6, level=0.2):
    """Amplifier output that flips sign and settles after each chopping edge, with the demodulator's gate."""
    time = np.linspace(0, 225e-6, 225001)
    amplifier = np.zeros_like(time)
    demodulator = np.where(((time - 25e-6) % 50e-6) < guard, 0.0, 1.2)
    demodulator[time < 25e-6] = 1.2
    for index, edge in enumerate((25e-6, 75e-6, 125e-6, 175e-6)):
        tau = taus[min(index, len(taus) - 1)] if index < 2 else taus[index - 2]
        sign = 1 if index % 2 == 0 else -1
        after = time >= edge
        amplifier[after] = sign * level * (1 - 2 * np.exp(-(time[after] - edge) / tau))
    return time, amplifier, demodulator


def test_guard_residue_of_a_known_settling():
    time, amplifier, demodulator = guarded_record()
    residues, guards = guard_residues(time, amplifier, demodulator)
    assert residues == pytest.approx([-2 * np.exp(-24.95 / 3)] * 2, rel=1e-2)
    assert guards == pytest.approx([25e-6, 25e-6], abs=5e-9)


def test_guard_residue_worst_in_either_window():
    for taus in ((3e-6, 5e-6), (5e-6, 3e-6)):
        residues, _ = guard_residues(*guarded_record(taus=taus))
        assert abs(worst(residues)) == pytest.approx(2 * np.exp(-24.95 / 5), rel=1e-2)


def test_short_guard_leaves_a_larger_residue():
    residues, guards = guard_residues(*guarded_record(guard=10e-6))
    assert guards[0] == pytest.approx(10e-6, abs=5e-9)
    assert abs(residues[0]) == pytest.approx(2 * np.exp(-9.95 / 3), rel=1e-2)


def test_guard_record_without_whole_intervals_fails():
    time, amplifier, demodulator = guarded_record()
    keep = time < 100e-6
    with pytest.raises(MeasurementError):
        guard_residues(time[keep], amplifier[keep], demodulator[keep])


def test_guard_residue_leaves_out_the_switching_kicks():
    time, amplifier, demodulator = guarded_record()
    opening = np.nonzero((demodulator[1:] > 0.6) & (demodulator[:-1] < 0.6))[0] + 1
    closing = np.nonzero((demodulator[1:] < 0.6) & (demodulator[:-1] > 0.6))[0] + 1
    for index in np.concatenate((opening, closing)):
        amplifier[index - 10:index + 50] += 5e-3
    residues, _ = guard_residues(time, amplifier, demodulator)
    assert residues == pytest.approx([-2 * np.exp(-24.95 / 3)] * 2, rel=1e-2)
