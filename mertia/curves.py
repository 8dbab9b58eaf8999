"""Readings behind the datasheet's curves."""

import math
import pathlib
import re

import numpy as np

from .noise import input_density
from .spice import printed_values
from .waveform import MeasurementError

SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


def read_paired_wrdata(path, names):
    """Read a wrdata file written without wr_singlescale and wr_vecnames.

    Each vector comes after its own copy of the scale, so a row holds scale and value
    pairs. Returns the scale as "scale" and each vector under its name.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a ragged row or one that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape[-1]} columns, expected scale and value "
                               f"pairs for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    scale = table[:, 0]
    if np.any(table[:, 0::2] != scale[:, None]):
        raise MeasurementError(f"{path} has vectors on different scales")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path} has a scale that does not rise")
    record = {"scale": scale}
    for index, name in enumerate(names):
        record[name] = table[:, 2 * index + 1]
    return record


def unity_gain_crossing(frequency, magnitude, phase):
    """Frequency and phase where the loop gain first falls through 1.

    Interpolates linearly between the two points around the crossing, as ngspice's
    `meas ... when mag=1 fall=1` does, so the phase matches the deck's printed margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if frequency.size < 2 or magnitude.shape != frequency.shape or phase.shape != frequency.shape:
        raise MeasurementError("loop record is empty or its columns differ in length")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through 1 in the record")
    index = falls[0]
    fraction = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
    crossing = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    margin = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(crossing), float(margin)


def chopped_noise_spectrum(frequency, demodulator, output, chop_frequency, duty, baseband):
    """Input-referred current noise density of the chopped channel at each baseband frequency.

    The spectrum behind the band figure of `mertia.noise.chopped_input_noise`, in A/rtHz,
    from the same (onoise, inoise) pairs at the demodulator and at the filter output.
    """
    return np.sqrt(input_density(frequency, demodulator, output, chop_frequency, duty, baseband))


def printed_figure(log, name):
    """One `name = value` figure from a run's log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {log}: {error}") from error
    values = printed_values(text)
    if name not in values:
        raise MeasurementError(f"{log} prints no {name}")
    if not math.isfinite(values[name]):
        raise MeasurementError(f"{log} prints {name} = {values[name]}")
    return values[name]


def sample_figures(bench_folder, name, corner="tt"):
    """A figure from every mismatch sample's run.log, by sample number.

    Every `CORNER_sample_N` folder must print the figure, so a sample that stopped
    fails here instead of leaving the statistic short.
    """
    bench_folder = pathlib.Path(bench_folder)
    figures = {}
    folders = sorted(bench_folder.glob(f"{corner}_sample_*")) if bench_folder.is_dir() else []
    for folder in folders:
        match = SAMPLE_FOLDER.match(folder.name)
        if not match or match.group(1) != corner:
            continue
        figures[int(match.group(2))] = printed_figure(folder / "run.log", name)
    if len(figures) < 2:
        raise MeasurementError(f"{bench_folder} holds {len(figures)} {corner} mismatch samples, "
                               "fewer than two")
    return dict(sorted(figures.items()))


def spread(values):
    """Mean and sample standard deviation."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("need two or more finite values for a spread")
    return float(values.mean()), float(values.std(ddof=1))
