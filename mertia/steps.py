"""Step response errors of the filtered output."""

import numpy as np

from .waveform import MeasurementError, last_windows, period_averages, settled_value

SETTLING_PERIODS = 3


def step_errors(time, output, steps, transimpedance, period, full_scale, stride=None):
    """Error of the settled level after each input step, in % of full scale.

    `steps` holds (start, stop, current) for each step, with `stop` on a rising clock edge.
    The settled level is extrapolated from the averages of the last three whole chopping
    periods before `stop`, which begin `stride` apart, and compared with current times the
    ideal transimpedance.
    """
    stride = period if stride is None else stride
    if not steps:
        raise MeasurementError("no steps given")
    if full_scale <= 0 or period <= 0 or stride <= 0:
        raise MeasurementError("full scale, period and stride must be positive")
    span = period + (SETTLING_PERIODS - 1) * stride
    errors = []
    for start, stop, current in steps:
        if stop - start < span * (1 - 1e-9):
            raise MeasurementError(f"step from {start:g} s holds fewer than {SETTLING_PERIODS} periods")
        averages = period_averages(time, output, period, stop - span, SETTLING_PERIODS, stride)
        reading = settled_value(averages)
        errors.append(100.0 * (reading - current * transimpedance) / full_scale)
    return np.array(errors)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no finite errors to judge")
    return float(errors[np.argmax(np.abs(errors))])


def settling_time(time, output, start, final, tolerance, period):
    """Time after `start` from which the output stays within `tolerance` of `final`."""
    mask = time >= start
    t = time[mask]
    outside = np.abs(output[mask] - final) > abs(tolerance)
    if t.size == 0:
        raise MeasurementError("no samples after the release")
    if t[-1] - start < period:
        raise MeasurementError("record ends too soon after the release")
    if outside[-1]:
        raise MeasurementError("the output is still outside the band at the end of the record")
    last_outside = np.nonzero(outside)[0]
    if last_outside.size == 0:
        return 0.0

    # interpolate the entry into the band, so the reading does not follow the time step
    index = last_outside[-1]
    before, after = output[mask][index], output[mask][index + 1]
    edge = final + np.sign(before - final) * abs(tolerance)
    fraction = (before - edge) / (before - after)
    return float(t[index] + fraction * (t[index + 1] - t[index]) - start)


def final_and_settling(time, output, start, period, stride, first_rise, tolerance, periods=3):
    """Final value and the time after `start` from which the output stays within `tolerance` of it.

    The final value is extrapolated from the last `periods` whole chopping periods of the
    record, which are `period` long and begin `stride` apart, and `tolerance` is a fraction
    of it. A settling that ends within those periods is refused, because their
    extrapolation then follows more than the filter's own settling.
    """
    averages, window_start = last_windows(time, output, period, stride, first_rise, periods)
    final = settled_value(averages)
    settling = settling_time(time, output, start, final, tolerance * final, period)
    if start + settling > window_start:
        raise MeasurementError(
            f"the output settles at {(start + settling) * 1e6:.1f} us, after the final value's "
            f"periods begin at {window_start * 1e6:.1f} us, so the record is too short")
    return final, settling


def guard_residues(time, amplifier, demodulator, windows=2, lead=50e-9, settled_lead=0.5e-6):
    """Residue of the amplifier's settling where each guard time ends, as fractions.

    `demodulator` is high while a demodulator phase passes and low while the guard holds
    the filter. For each of the last `windows` whole passing intervals, the amplifier
    output `lead` before it begins is compared with the output `settled_lead` before the
    next guard time, which the amplifier has settled to long before. Both readings stay
    clear of the kicks of the demodulator's and chopper's own switching at those edges.
    Returns the residues and the guard times in seconds.
    """
    level = (np.max(demodulator) + np.min(demodulator)) / 2
    high = demodulator > level
    opens = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    passes = np.nonzero(~high[:-1] & high[1:])[0] + 1
    intervals = []
    for start in passes:
        after_open = opens[opens < start]
        following = opens[opens > start]
        if after_open.size and following.size:
            intervals.append((after_open[-1], start, following[0]))
    if len(intervals) < windows:
        raise MeasurementError(f"the record holds {len(intervals)} whole guard and pass intervals, "
                               f"fewer than {windows}")
    residues, guards = [], []
    for opened, start, stop in intervals[-windows:]:
        final = np.interp(time[stop] - settled_lead, time, amplifier)
        if final == 0:
            raise MeasurementError("the amplifier output is zero at the end of a pass interval")
        residues.append((np.interp(time[start] - lead, time, amplifier) - final) / final)
        guards.append(time[start] - time[opened])
    return np.array(residues), np.array(guards)
