#!/usr/bin/env python3
"""Chopped input current noise estimate from .noise of the unchopped path."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.clock import chopping_period, range_selected  # noqa: E402
from mertia.noise import chopped_input_noise  # noqa: E402
from mertia.waveform import MeasurementError, read_wrdata  # noqa: E402

BAND = (100.0, 1000.0)


def guard_time(folder, period):
    """Guard time printed by the deck, in seconds, within half the chopping `period`."""
    log = folder / "run.log"
    try:
        match = re.search(r"^guard_us\s*=\s*([-+0-9.eE]+)", log.read_text(), re.MULTILINE)
    except OSError as error:
        raise MeasurementError(f"cannot read {log}: {error}") from error
    if not match:
        raise MeasurementError("the deck printed no guard_us")
    guard = float(match.group(1)) * 1e-6
    if not 0 < guard < period / 2:
        raise MeasurementError(f"guard time {guard * 1e6:.3g} us lies outside half a period")
    return guard


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        period = chopping_period(range_selected(os.environ))
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    demodulator = read_wrdata(folder / "noise_dm.txt", ["onoise", "inoise"])
    output = read_wrdata(folder / "noise_out.txt", ["onoise", "inoise"])
    if len(demodulator["time"]) != len(output["time"]):
        raise MeasurementError("the two noise records have different frequency grids")
    duty = 1 - 2 * guard_time(folder, period) / period
    density = chopped_input_noise(
        demodulator["time"], (demodulator["onoise"], demodulator["inoise"]),
        (output["onoise"], output["inoise"]), 1 / period, duty, *BAND)
    print(f"duty = {duty:.4f}")
    print(f"in_fa = {density * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"noise_post failed: {error}", file=sys.stderr)
        sys.exit(1)
