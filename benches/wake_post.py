#!/usr/bin/env python3
"""Wake-up time from power-down release to the filtered output within 1% of final."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import FIRST_RISE, READ_STRIDE, chopping_period, range_selected  # noqa: E402
from mertia.steps import final_and_settling  # noqa: E402
from mertia.waveform import MeasurementError, read_wrdata  # noqa: E402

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

    # time the wake-up against the extrapolated final value
    final, wake = final_and_settling(time, output, RELEASE, period, READ_STRIDE, FIRST_RISE, TOLERANCE,
                                     FINAL_PERIODS)
    if final <= 0:
        raise MeasurementError(f"final output {final:.4g} V has the wrong sign for the sensor current")
    print(f"wake_final_v = {final:.5f}")
    print(f"wake_us = {wake * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"wake_post failed: {error}", file=sys.stderr)
        sys.exit(1)
