#!/usr/bin/env python3
"""Trim span from the settled transimpedance at codes 0 and 63."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import FIRST_RISE, READ_STRIDE, chopping_period, range_selected  # noqa: E402
from mertia.waveform import MeasurementError, last_windows, read_wrdata, settled_value  # noqa: E402

PERIODS = 3
CODES = (0, 63)
CURRENTS = (0.4e-6, 0.04e-6)


def sensor_current(path, record):
    """The sensor current of the record, 0.40 uA or 0.040 uA."""
    current = record["current"]
    if np.ptp(current) > 1e-3 * np.max(np.abs(current)):
        raise MeasurementError(f"{path.name} has a sensor current that is not constant")
    value = float(np.mean(current))
    if not any(abs(value - known) <= 1e-6 * known for known in CURRENTS):
        raise MeasurementError(f"{path.name} has a sensor current of {value:.4g} A, neither 0.4 nor 0.04 uA")
    return value


def transimpedance(path, high_range=False):
    """Settled transimpedance of one record in MOhm, over whole chopping periods half a CLK period apart."""
    record = read_wrdata(path, ["output", "current"])
    current = sensor_current(path, record)
    averages, _ = last_windows(record["time"], record["output"], chopping_period(high_range), READ_STRIDE,
                               FIRST_RISE, PERIODS)
    value = settled_value(averages) / current / 1e6
    if value <= 0:
        raise MeasurementError(f"{path.name} reads {value:.4g} MOhm, the wrong sign for {current:.3g} A")
    return value


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        high_range = range_selected(os.environ)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    for code in CODES:
        print(f"tz_code{code}_mohm = {transimpedance(folder / f'span_code{code}.txt', high_range):.7f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"span_post failed: {error}", file=sys.stderr)
        sys.exit(1)
