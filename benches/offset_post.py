#!/usr/bin/env python3
"""Input offset current from the last three whole periods of OUTP - OUTN."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import FIRST_RISE, PERIOD, chopping_period, range_selected  # noqa: E402
from mertia.waveform import (MeasurementError, edge_deviation, last_windows,  # noqa: E402
                             read_wrdata, settled_value)

PERIODS = 3
TRANSIMPEDANCE = {False: 1.00e6, True: 10.0e6}
REFERENCE_VOLTAGE = 0.400


def input_current(path, high_range=False):
    """Settled output of one record, referred to the input in pA.

    The windows are whole chopping periods and begin a CLK period apart, so the high
    range, which chops at CLK/2, is read in two chopping periods.
    """
    record = read_wrdata(path, ["output"])
    averages, _ = last_windows(record["time"], record["output"], chopping_period(high_range),
                               PERIOD, FIRST_RISE, PERIODS)
    return settled_value(averages) / TRANSIMPEDANCE[high_range] * 1e12


def strobe_ripple(path, high_range=False):
    """Output at the rising CLK edges beyond the chopping-period average, in % of the search reference.

    The trim strobe falls at a rising edge, so this is the part of the demodulated
    amplifier offset that the search sees and a whole-period reading does not.
    """
    record = read_wrdata(path, ["output"])
    period = chopping_period(high_range)
    _, start = last_windows(record["time"], record["output"], period, PERIOD, FIRST_RISE, PERIODS)
    deviation = edge_deviation(record["time"], record["output"], period, start, PERIODS, PERIOD)
    return 100 * deviation / REFERENCE_VOLTAGE


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        high_range = range_selected(os.environ)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    records = {name: folder / f"offset_{name}.txt" for name in ("base", "known", "output")}
    if (folder / "offset.txt").exists():
        print(f"ios_pa = {input_current(folder / 'offset.txt', high_range):.3f}")
        print(f"strobe_ripple_pct = {strobe_ripple(folder / 'offset.txt', high_range):.4f}")
    elif all(path.exists() for path in records.values()):
        base = input_current(records["base"], high_range)
        known = input_current(records["known"], high_range) - base
        output = input_current(records["output"], high_range) - base
        print(f"ios_base_pa = {base:.3f}")
        print(f"ios_known_pa = {known:.3f}")
        print(f"known_error_pa = {abs(known - 5.0):.3f}")
        print(f"ios_output_pa = {output:.3f}")
    else:
        raise MeasurementError(f"no offset record in {folder}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"offset_post failed: {error}", file=sys.stderr)
        sys.exit(1)
