#!/usr/bin/env python3
"""Trim span from the settled transimpedance at codes 0 and 63."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import FIRST_RISE, PERIOD  # noqa: E402
from mertia.waveform import (MeasurementError, last_periods_start, period_averages,  # noqa: E402
                             read_wrdata, settled_value)

PERIODS = 3
CURRENT = 0.4e-6
CODES = (0, 63)


def transimpedance(path):
    """Settled transimpedance of one record in MOhm."""
    record = read_wrdata(path, ["output"])
    start = last_periods_start(record["time"], PERIOD, FIRST_RISE, PERIODS)
    averages = period_averages(record["time"], record["output"], PERIOD, start, PERIODS)
    value = settled_value(averages) / CURRENT / 1e6
    if value <= 0:
        raise MeasurementError(f"{path.name} reads {value:.4g} MOhm, the wrong sign for 0.4 uA")
    return value


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    for code in CODES:
        print(f"tz_code{code}_mohm = {transimpedance(folder / f'span_code{code}.txt'):.7f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"span_post failed: {error}", file=sys.stderr)
        sys.exit(1)
