"""Waveform records and whole-period measurements."""

import numpy as np


class MeasurementError(RuntimeError):
    """A record is missing, garbled or too short for the measurement asked of it."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0]
    if len(header) != len(names) + 1:
        raise MeasurementError(f"{path} has columns {header}, expected time and {names}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path} holds too few rows or ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path} has time running backwards")

    record = {"time": table[:, 0]}
    for index, name in enumerate(names):
        record[name] = table[:, index + 1]
    return record


def interval_average(time, value, start, stop):
    """Average of a piecewise-linear waveform over [start, stop].

    A window edge within a millionth of the record's length of its ends is taken
    as the end itself, since a simulator's last time point carries rounding.
    """
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def period_averages(time, value, period, start, count, stride=None):
    """Averages over `count` whole periods, the first beginning at `start`.

    With `stride` the windows, each a whole period long, begin `stride` apart, so a
    chopping period of two clock periods can be read every clock period.
    """
    stride = period if stride is None else stride
    if count < 1 or period <= 0 or stride <= 0:
        raise MeasurementError("need at least one period of positive length")
    return np.array([
        interval_average(time, value, start + index * stride, start + index * stride + period)
        for index in range(count)])


def last_periods_start(time, period, first_rise, count):
    """Start of the last `count` whole periods, counted from `first_rise`, that end within the record.

    A record that stops a rounding error short of a period edge still holds that period.
    """
    if count < 1 or period <= 0:
        raise MeasurementError("need at least one period of positive length")
    slack = 1e-6 * (time[-1] - time[0])
    whole = int(np.floor((time[-1] + slack - first_rise) / period))
    if whole < count:
        raise MeasurementError(
            f"the record to {time[-1]:.6g} s holds {max(whole, 0)} whole periods "
            f"from {first_rise:.6g} s, fewer than {count}")
    return first_rise + (whole - count) * period


def settled_value(averages):
    """Final value of a first-order settling sequence of period averages.

    Uses Aitken's delta-squared on the last three averages. Where the sequence
    has already settled (second difference below noise), the last average stands.
    """
    averages = np.asarray(averages, dtype=float)
    if averages.size < 3:
        raise MeasurementError("need three period averages to extrapolate")
    first, second, third = averages[-3:]
    step_one = second - first
    step_two = third - second
    curvature = step_two - step_one
    scale = max(abs(third), 1e-12)
    if abs(curvature) < 1e-9 * scale or step_one * step_two <= 0:
        return float(third)
    ratio = step_two / step_one
    if not 0 < ratio < 1:
        raise MeasurementError(f"period averages do not settle (ratio {ratio:.3g})")
    return float(third + step_two * ratio / (1 - ratio))


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak of a waveform within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few samples in the ripple window")
    window = value[inside]
    return float(window.max() - window.min())


def crossing_time(time, value, level, after, rising=True):
    """First time after `after` at which the waveform crosses `level` in the given sense."""
    mask = time >= after
    t = time[mask]
    v = value[mask] - level
    if t.size < 2:
        raise MeasurementError("no samples after the start time")
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = hits[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def last_windows(time, value, window, stride, first_rise, count):
    """Averages over the last `count` windows, each a whole period long and `stride` apart.

    The windows end within the record on clock edges counted from `first_rise`.
    """
    if window <= 0 or stride <= 0:
        raise MeasurementError("need windows of positive length")
    strides = round(window / stride)
    if abs(strides * stride - window) > 1e-9 * window:
        raise MeasurementError(f"window {window:g} s is not a whole number of strides {stride:g} s")
    start = last_periods_start(time, stride, first_rise, strides + count - 1)
    return period_averages(time, value, window, start, count, stride), start


def edge_deviation(time, value, period, start, count, stride=None):
    """Settled value at the end of each period less that period's average.

    This is what a strobe at the period's closing edge sees beyond the whole-period
    reading, such as the demodulated amplifier offset's ripple on the filter. The
    ripple grows while the filter settles, so the last three periods are extrapolated
    like the period averages. With `stride` the periods begin `stride` apart.
    """
    stride = period if stride is None else stride
    if count < 3:
        raise MeasurementError("need three periods to extrapolate the edge deviation")
    averages = period_averages(time, value, period, start, count, stride)
    edges = start + period + stride * np.arange(count)
    if edges[-1] > time[-1] + 1e-6 * (time[-1] - time[0]):
        raise MeasurementError("the last edge lies outside the record")
    at_edges = np.interp(edges, time, value)
    return settled_value(at_edges - averages)
