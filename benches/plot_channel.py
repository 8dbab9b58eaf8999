#!/usr/bin/env python3
"""Step-response plot of a channel run."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from channel import FIRST_STEP  # noqa: E402
from mertia.waveform import MeasurementError, read_wrdata  # noqa: E402


def main(run_folder, image):
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)

    # draw each step from the moment the input switches
    for name, label in (("step_up", "-0.5 to +0.5 uA"), ("step_down", "+0.5 to -0.5 uA")):
        record = read_wrdata(pathlib.Path(run_folder) / f"{name}.txt", ["output", "cmp"])
        axis.plot((record["time"] - FIRST_STEP) * 1e6, record["output"], linewidth=0.8, label=label)
    axis.set_xlabel("time from the input step (us)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("Filtered output, full-scale input steps")
    axis.legend(loc="center right", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    pathlib.Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    print(f"wrote {image}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py RUN_FOLDER IMAGE")
    try:
        main(*sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"plot_channel failed: {error}")
