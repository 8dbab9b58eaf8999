#!/usr/bin/env python3
"""Settling after a change of RANGE to within 1% of the new range's final value."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import FIRST_RISE, READ_STRIDE, chopping_period  # noqa: E402
from mertia.steps import final_and_settling  # noqa: E402
from mertia.waveform import MeasurementError, read_wrdata  # noqa: E402

CHANGE = 85e-6
TOLERANCE = 0.01
FINAL_PERIODS = 3

# record, the new range and its expected output, at half scale of the new range
CHANGES = (("range_up", True, 0.25), ("range_down_overload", False, 0.25))


def change_time(path, high_range, expected):
    """Time from the change of RANGE until the output stays within 1% of its final value."""
    record = read_wrdata(path, ["output"])
    time, output = record["time"], record["output"]
    try:
        final, settling = final_and_settling(time, output, CHANGE, chopping_period(high_range), READ_STRIDE,
                                             FIRST_RISE, TOLERANCE, FINAL_PERIODS)
    except MeasurementError as error:
        raise MeasurementError(f"{path.name}: {error}") from None
    if not 0.5 * expected < final < 1.5 * expected:
        raise MeasurementError(f"{path.name}: final output {final:.4g} V lies far from {expected} V")
    return final, settling


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times = []
    for name, high_range, expected in CHANGES:
        final, settling = change_time(folder / f"{name}.txt", high_range, expected)
        print(f"{name}_final_v = {final:.5f}")
        print(f"{name}_us = {settling * 1e6:.2f}")
        times.append(settling)
    print(f"change_us = {max(times) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"range_post failed: {error}", file=sys.stderr)
        sys.exit(1)
