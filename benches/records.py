#!/usr/bin/env python3
"""MERTIA model, long records."""

import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mertia.clock import FIRST_RISE, PERIOD  # noqa: E402
from mertia.model import endpoint_inl, settled_levels  # noqa: E402
from mertia.records import (band_density, endpoint_transimpedance, gated_filter_gain,  # noqa: E402
                            read_parameter_file, spectral_density, strobe_deviations, trimmed_code)
from mertia.tools import run_tool  # noqa: E402
from mertia.waveform import MeasurementError, period_averages, read_wrdata  # noqa: E402

MODEL = ROOT / "model" / "mertia_model.sv"
RECORDS_BENCH = ROOT / "benches" / "model_tb.sv"
BENCH_INCLUDES = ROOT / "benches"
REQUIRED = ("r0", "rlsb", "segment", "guard_time", "filter_corner", "noise_density", "comparator_offset")

REFERENCE_CURRENT = 0.40e-6
REFERENCE_VOLTAGE = 0.400
FULL_SCALE_CURRENT = 0.5e-6

SWEEP_POINTS = 41
SWEEP_HOLD_PERIODS = 24
SWEEP_AVERAGE_PERIODS = 8

# 400 ms in 40 ms segments gives 25 Hz bins and 19 averages. Sampling at 1 us keeps the
# record small, and the filtered output holds nothing near 500 kHz to fold down.
NOISE_SETTLE_PERIODS = 24
NOISE_PERIODS = 8000
NOISE_SAMPLE = 1e-6
NOISE_SEGMENT = 40e-3
NOISE_POINT = (75.0, 125.0)
NOISE_BAND = (100.0, 1000.0)
NOISE_PLOT_LIMIT = 10e3

RIPPLE_SETTLE_PERIODS = 24
RIPPLE_PERIODS = 400

# Icarus runs about 5 ms of model time a second, so a record holds a whole minute at most.
RUN_LIMIT = 900


class Records:
    """Runs the model's testbench in one folder."""

    def __init__(self, folder, parameter_file):
        self.folder = folder
        self.parameter_file = parameter_file
        self.lines = []

    def say(self, text):
        print(text, flush=True)
        self.lines.append(text)

    def compile(self):
        run_tool(["iverilog", "-g2012", "-I", str(BENCH_INCLUDES), "-o", "records.vvp", "-s", "model_tb", str(MODEL),
                  str(RECORDS_BENCH)], self.folder, "records_compile")

    def run(self, name, code, search, levels, hold_periods, sample_time):
        """Hold each level for whole periods and return the differential output."""
        (self.folder / f"{name}_levels.txt").write_text("".join(f"{level:.9e}\n" for level in levels))
        run_tool(["vvp", "-n", "records.vvp", f"+mertia_parameters={self.parameter_file}",
                  f"+trim={code}", f"+search={int(search)}", f"+hold_periods={hold_periods}",
                  f"+levels={name}_levels.txt", f"+record={name}_record.txt", f"+sample_time={sample_time:.9e}"],
                 self.folder, name, limit=RUN_LIMIT)
        return read_wrdata(self.folder / f"{name}_record.txt", ["output"])


def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")


def linearity(records, code):
    began = time.monotonic()
    records.say(f"records: linearity sweep, {SWEEP_POINTS} points over +-0.5 uA at code {code}")
    currents = np.linspace(-FULL_SCALE_CURRENT, FULL_SCALE_CURRENT, SWEEP_POINTS)
    record = records.run("sweep", code, False, currents, SWEEP_HOLD_PERIODS, 100e-9)
    readings = settled_levels(record["time"], record["output"], SWEEP_POINTS, SWEEP_HOLD_PERIODS,
                              SWEEP_AVERAGE_PERIODS, FIRST_RISE, PERIOD)

    # residual from the line through the end points
    transimpedance = endpoint_transimpedance(currents, readings)
    inl = endpoint_inl(currents, readings, FULL_SCALE_CURRENT)
    line = readings[0] + transimpedance * (currents - currents[0])
    residual = 100 * (readings - line) / (transimpedance * FULL_SCALE_CURRENT)
    write_table(records.folder / "linearity.txt", "current reading residual_pct", (currents, readings, residual))
    seconds = time.monotonic() - began
    records.say(f"  {transimpedance / 1e6:.6f} MOhm between the end points, endpoint INL {inl:.5f} %FS, "
                f"{seconds:.0f} s")
    return transimpedance, inl, seconds


def noise(records, code, parameters, transimpedance):
    began = time.monotonic()
    records.say(f"records: noise, {NOISE_PERIODS * PERIOD * 1e3:.0f} ms at zero input, code {code}")
    record = records.run("noise", code, False, [0.0], NOISE_SETTLE_PERIODS + NOISE_PERIODS, NOISE_SAMPLE)

    # spectrum of the settled output, referred to the input through the filter
    start = FIRST_RISE + NOISE_SETTLE_PERIODS * PERIOD
    stop = start + NOISE_PERIODS * PERIOD
    keep = (record["time"] >= start) & (record["time"] < stop)
    frequency, density, count = spectral_density(record["time"][keep], record["output"][keep], NOISE_SEGMENT)
    duty = 1 - 2 * parameters["guard_time"] / PERIOD
    gain = transimpedance * gated_filter_gain(frequency, parameters["filter_corner"], duty)
    input_density = np.sqrt(density) / gain
    point = band_density(frequency, input_density ** 2, *NOISE_POINT)
    band = band_density(frequency, input_density ** 2, *NOISE_BAND)
    shown = (frequency > 0) & (frequency <= NOISE_PLOT_LIMIT)
    write_table(records.folder / "noise_spectrum.txt", "frequency density", (frequency[shown], input_density[shown]))
    seconds = time.monotonic() - began
    bins = np.count_nonzero((frequency >= NOISE_POINT[0]) & (frequency <= NOISE_POINT[1]))
    records.say(f"  {count} averages of {NOISE_SEGMENT * 1e3:.0f} ms, {point * 1e15:.1f} fA/rtHz at 100 Hz "
                f"({bins} bins from {NOISE_POINT[0]:.0f} to {NOISE_POINT[1]:.0f} Hz), "
                f"{band * 1e15:.1f} fA/rtHz over 100 Hz to 1 kHz, parameter "
                f"{parameters['noise_density'] * 1e15:.1f} fA/rtHz, {seconds:.0f} s")
    return point, band, seconds


def ripple(records, code):
    began = time.monotonic()
    records.say(f"records: strobe ripple, {RIPPLE_PERIODS} periods at 0.40 uA in search mode, code {code}")
    record = records.run("ripple", code, True, [REFERENCE_CURRENT], RIPPLE_SETTLE_PERIODS + RIPPLE_PERIODS, 100e-9)
    start = FIRST_RISE + RIPPLE_SETTLE_PERIODS * PERIOD
    deviations = 100 * strobe_deviations(record["time"], record["output"], PERIOD, start,
                                         RIPPLE_PERIODS) / REFERENCE_VOLTAGE
    write_table(records.folder / "ripple.txt", "period deviation_pct",
                (np.arange(RIPPLE_PERIODS), deviations))
    mean, sigma = float(np.mean(deviations)), float(np.std(deviations, ddof=1))
    level = float(np.mean(period_averages(record["time"], record["output"], PERIOD, start, RIPPLE_PERIODS)))
    seconds = time.monotonic() - began
    records.say(f"  output {level:.5f} V, strobe less period average {mean:.5f} % mean and {sigma:.5f} % "
                f"sigma of 0.400 V over {RIPPLE_PERIODS} periods, {seconds:.0f} s")
    return mean, sigma, seconds


def main():
    parser = argparse.ArgumentParser(description="Run the MERTIA model's long records.")
    parser.add_argument("parameters", type=pathlib.Path,
                        help="model_parameters.txt from a model bench run, or its run folder")
    parser.add_argument("--out", type=pathlib.Path,
                        help="folder for the records (default: records/CORNER beside the model bench's folder)")
    arguments = parser.parse_args()

    # find the parameter file and the folder
    parameter_file = arguments.parameters
    if parameter_file.is_dir():
        parameter_file = parameter_file / "model_parameters.txt"
    parameter_file = parameter_file.resolve()
    parameters = read_parameter_file(parameter_file, REQUIRED)
    corner = parameter_file.parent.name
    folder = arguments.out or parameter_file.parent.parent.parent / "records" / corner
    folder.mkdir(parents=True, exist_ok=True)
    records = Records(folder.resolve(), parameter_file)
    records.say(f"records: model parameters from {parameter_file}")

    # take the code that the search keeps
    code = trimmed_code(parameters["r0"], parameters["rlsb"], REFERENCE_CURRENT,
                        REFERENCE_VOLTAGE + parameters["comparator_offset"])
    records.compile()

    transimpedance, inl, sweep_seconds = linearity(records, code)
    point, band, noise_seconds = noise(records, code, parameters, transimpedance)
    mean, sigma, ripple_seconds = ripple(records, code)

    # print the figures
    records.say(f"code = {code}")
    records.say(f"tz_mohm = {transimpedance / 1e6:.6f}")
    records.say("records: the model carries no nonlinearity of the transistors, so inl_pct reads "
                "only its own noise and settling")
    records.say(f"inl_pct = {inl:.5f}")
    records.say(f"sweep_s = {sweep_seconds:.1f}")
    records.say(f"noise_100hz_fa = {point * 1e15:.2f}")
    records.say(f"noise_band_fa = {band * 1e15:.2f}")
    records.say(f"noise_parameter_fa = {parameters['noise_density'] * 1e15:.2f}")
    records.say(f"noise_s = {noise_seconds:.1f}")
    records.say(f"ripple_mean_pct = {mean:.5f}")
    records.say(f"ripple_sigma_pct = {sigma:.5f}")
    records.say(f"ripple_s = {ripple_seconds:.1f}")
    (folder / "run.log").write_text("\n".join(records.lines) + "\n")
    print(f"records: wrote {folder}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
