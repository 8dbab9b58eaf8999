#!/usr/bin/env python3
"""Wake-up time from power-down release to the filtered output within 1% of final."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import FIRST_RISE, PERIOD, chopping_period, range_selected  # noqa: E402
from mertia.steps import settling_time  # noqa: E402
from mertia.waveform import MeasurementError, last_windows, read_wrdata, settled_value  # noqa: E402

RELEASE = 50e-6
TOLERANCE = 0.01
FINAL_PERIODS = 3


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        period = chopping_period(range_selected(os.environ))
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    record = read_wrdata(folder / "wake.txt", ["output"])
    time, output = record["time"], record["output"]

    # extrapolate the final value
    averages, start = last_windows(time, output, period, PERIOD, FIRST_RISE, FINAL_PERIODS)
    final = settled_value(averages)
    if final <= 0:
        raise MeasurementError(f"final output {final:.4g} V has the wrong sign for the sensor current")

    # time the wake-up
    wake = settling_time(time, output, RELEASE, final, TOLERANCE * final, period)

    # Refuse a wake-up that ends within the final value's periods, because their
    # extrapolation then follows more than the filter's own settling.
    if RELEASE + wake > start:
        raise MeasurementError(
            f"the wake-up ends at {(RELEASE + wake) * 1e6:.1f} us, after the final value's "
            f"periods begin at {start * 1e6:.1f} us, so the record is too short")
    print(f"wake_final_v = {final:.5f}")
    print(f"wake_us = {wake * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"wake_post failed: {error}", file=sys.stderr)
        sys.exit(1)
