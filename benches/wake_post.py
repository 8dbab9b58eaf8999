#!/usr/bin/env python3
"""Wake-up time from power-down release to the filtered output within 1% of final."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import PERIOD  # noqa: E402
from mertia.steps import settling_time  # noqa: E402
from mertia.waveform import MeasurementError, period_averages, read_wrdata, settled_value  # noqa: E402

RELEASE = 50e-6
TOLERANCE = 0.01


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_wrdata(folder / "wake.txt", ["output"])
    time, output = record["time"], record["output"]
    averages = period_averages(time, output, PERIOD, time[-1] - 4 * PERIOD, 4)
    final = settled_value(averages)
    if final <= 0:
        raise MeasurementError(f"final output {final:.4g} V has the wrong sign for 0.25 uA")
    wake = settling_time(time, output, RELEASE, final, TOLERANCE * final, PERIOD)
    print(f"wake_final_v = {final:.5f}")
    print(f"wake_us = {wake * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"wake_post failed: {error}", file=sys.stderr)
        sys.exit(1)
