#!/usr/bin/env python3
"""Amplifier settling residue where the guard time ends."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from mertia.steps import guard_residues, worst  # noqa: E402
from mertia.waveform import MeasurementError, read_wrdata  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_wrdata(folder / "guard.txt", ["amplifier", "demodulator"])
    residues, guards = guard_residues(record["time"], record["amplifier"], record["demodulator"])
    print(f"guard_us = {1e6 * guards.min():.3f}")
    print(f"residue_pct = {abs(100 * worst(residues)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"guard_post failed: {error}", file=sys.stderr)
        sys.exit(1)
