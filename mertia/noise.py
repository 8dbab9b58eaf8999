"""Chopper noise folding for the .noise estimate."""

import numpy as np

from .waveform import MeasurementError


def folding_weights(harmonics):
    """Weight 8/(n pi)^2 of each positive odd harmonic, both sidebands together."""
    orders = np.arange(1, 2 * harmonics, 2)
    return orders, 8.0 / (orders * np.pi) ** 2


def fold(frequency, density, chop_frequency, baseband, harmonics=None):
    """Baseband power density of a square-wave demodulated noise density.

    `density` is one-sided power density (V^2/Hz) on `frequency`. Each odd harmonic n
    brings 4/(n pi)^2 of the density at n*fc - f and at n*fc + f. The harmonics above
    the record are taken at the record's last density, so a white record folds to itself.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    baseband = np.atleast_1d(np.asarray(baseband, dtype=float))
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasurementError("noise record is empty or its columns differ in length")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise record is not a rising frequency grid of finite densities")
    if chop_frequency <= 0 or np.any(baseband < 0) or np.any(baseband >= chop_frequency / 2):
        raise MeasurementError("baseband must lie below half the chopping frequency")

    if harmonics is None:
        highest = int((frequency[-1] * (1 + 1e-9) - baseband.max()) // chop_frequency)
        harmonics = (highest + 1) // 2
    if harmonics < 1:
        raise MeasurementError("the record does not reach the first chopping harmonic")
    orders, weights = folding_weights(harmonics)
    if (orders[-1] * chop_frequency + baseband.max()) > frequency[-1] * (1 + 1e-9):
        raise MeasurementError("the record ends below the last harmonic's upper sideband")
    if (orders[0] * chop_frequency - baseband.max()) < frequency[0] * (1 - 1e-9):
        raise MeasurementError("the record starts above the first harmonic's lower sideband")

    folded = np.zeros_like(baseband)
    for order, weight in zip(orders, weights):
        lower = np.interp(order * chop_frequency - baseband, frequency, density)
        upper = np.interp(order * chop_frequency + baseband, frequency, density)
        folded += weight / 2 * (lower + upper)
    folded += (1.0 - weights.sum()) * density[-1]
    return folded


def band_rms_density(frequency, density, low, high):
    """Root of the mean power density over [low, high] on a log grid."""
    grid = np.geomspace(low, high, 64)
    frequency = np.asarray(frequency, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError("the band lies outside the record")
    values = np.interp(grid, frequency, np.asarray(density, dtype=float))
    return float(np.sqrt(np.trapezoid(values, grid) / (high - low)))


def input_density(frequency, demodulator, output, chop_frequency, duty, baseband):
    """Input-referred current power density (A^2/Hz) of the chopped channel at each baseband point.

    `demodulator` and `output` are (onoise, inoise) pairs from .noise of the unchopped
    path, taken at the demodulator's output and at the filter's output. Noise from ahead
    of the demodulator is folded from the chopping harmonics and raised by 1/duty. The
    filter's own noise, behind the demodulator, is taken at baseband.
    """
    frequency = np.asarray(frequency, dtype=float)
    baseband = np.atleast_1d(np.asarray(baseband, dtype=float))
    dm_out, dm_in = (np.asarray(column, dtype=float) for column in demodulator)
    out_out, out_in = (np.asarray(column, dtype=float) for column in output)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("the noise record holds fewer than two frequencies")
    if not 0 < duty <= 1:
        raise MeasurementError(f"demodulator duty {duty:g} lies outside (0, 1]")
    for column in (dm_out, dm_in, out_out, out_in):
        if column.shape != frequency.shape or np.any(column <= 0) or not np.all(np.isfinite(column)):
            raise MeasurementError("a noise column is missing, empty or not positive")
    if baseband.size == 0 or baseband.min() < frequency[0]:
        raise MeasurementError("the baseband is empty or starts below the record")

    dm_gain = dm_out / dm_in
    out_gain = out_out / out_in
    filter_gain = out_gain / dm_gain
    behind = np.clip(out_out ** 2 - (filter_gain * dm_out) ** 2, 0, None)

    folded = fold(frequency, dm_out ** 2, chop_frequency, baseband)
    ahead_in = folded / duty / np.interp(baseband, frequency, dm_gain) ** 2
    behind_in = np.interp(baseband, frequency, behind) / np.interp(baseband, frequency, out_gain) ** 2
    return ahead_in + behind_in


def chopped_input_noise(frequency, demodulator, output, chop_frequency, duty, low, high):
    """Input-referred current noise density of the chopped channel over [low, high], in A/rtHz."""
    grid = np.geomspace(low, high, 64)
    density = input_density(frequency, demodulator, output, chop_frequency, duty, grid)
    return float(np.sqrt(np.trapezoid(density, grid) / (high - low)))
