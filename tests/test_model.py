import math
import pathlib
import re

import numpy as np
import pytest

from mertia.model import (agreement_pct, endpoint_inl, read_fbnet_table, settled_levels,
                          trim_parameters, write_parameter_file)
from mertia.waveform import MeasurementError, read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 50e-6
FIRST_RISE = 25e-6


def fbnet_case(name):
    return (CASES / name).read_text()


# feedback network table

def test_fbnet_table_gives_known_line_and_segment():
    parameters = trim_parameters(*read_fbnet_table(fbnet_case("model_fbnet.log")))
    assert parameters["r0"] == pytest.approx(866010, abs=1e-3)
    assert parameters["rlsb"] == pytest.approx(4400, abs=1e-6)
    assert parameters["segment"] == pytest.approx(2200, abs=1e-6)
    assert parameters["residual"] == pytest.approx(0, abs=1e-6)


def test_search_adding_resistance_turns_segment_negative():
    swapped = re.sub(r"^fbnet (\d+) ([01]) ",
                     lambda match: f"fbnet {match.group(1)} {1 - int(match.group(2))} ",
                     fbnet_case("model_fbnet.log"), flags=re.MULTILINE)
    parameters = trim_parameters(*read_fbnet_table(swapped))
    assert parameters["segment"] == pytest.approx(-2200, abs=1e-6)
    assert parameters["r0"] == pytest.approx(866010 + 2200, abs=1e-3)


def test_fit_residual_shows_one_bent_code():
    normal, search = read_fbnet_table(fbnet_case("model_fbnet.log"))
    search[31] += 640.0
    parameters = trim_parameters(normal, search)
    assert 500 < parameters["residual"] < 640


@pytest.mark.parametrize("name", ["model_fbnet_missing.log", "model_fbnet_garbled.log"])
def test_incomplete_fbnet_table_fails(name):
    with pytest.raises(MeasurementError):
        read_fbnet_table(fbnet_case(name))


def test_repeated_fbnet_reading_fails():
    with pytest.raises(MeasurementError):
        read_fbnet_table(fbnet_case("model_fbnet.log") + "\nfbnet 3 0 439600 439610\n")


def test_falling_trim_line_fails():
    normal, search = read_fbnet_table(fbnet_case("model_fbnet.log"))
    with pytest.raises(MeasurementError):
        trim_parameters(normal[::-1], search[::-1])


# parameter file

def test_parameter_file_holds_every_value(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameter_file(path, {"r0": 867468.7, "segment": -2200.2, "noise_density": 2.4e-13}, "test")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert {name: float(value) for name, value in lines} == pytest.approx(
        {"r0": 867468.7, "segment": -2200.2, "noise_density": 2.4e-13}, rel=1e-9)


@pytest.mark.parametrize("parameters", [{"r0": math.nan}, {"R0": 1.0}, {"filter corner": 1.0}])
def test_bad_parameter_fails(tmp_path, parameters):
    with pytest.raises(MeasurementError):
        write_parameter_file(tmp_path / "parameters.txt", parameters, "test")


# held levels

def test_held_levels_read_known_values():
    record = read_wrdata(CASES / "model_record.txt", ["output"])
    readings = settled_levels(record["time"], record["output"], 3, 6, 2, FIRST_RISE, PERIOD)
    assert readings == pytest.approx([0.1, -0.2, 0.3], abs=2e-5)


def test_too_many_levels_fail():
    record = read_wrdata(CASES / "model_record.txt", ["output"])
    with pytest.raises(MeasurementError):
        settled_levels(record["time"], record["output"], 4, 6, 2, FIRST_RISE, PERIOD)


def test_cut_record_fails():
    record = read_wrdata(CASES / "model_record_cut.txt", ["output"])
    with pytest.raises(MeasurementError):
        settled_levels(record["time"], record["output"], 3, 6, 2, FIRST_RISE, PERIOD)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "model_record_garbled.txt", ["output"])


# linearity

def sweep():
    return np.linspace(-0.5e-6, 0.5e-6, 21)


def test_bow_gives_known_inl():
    currents = sweep()
    readings = 1e6 * currents + 50e-6 * (1 - (currents / 0.5e-6) ** 2)
    assert endpoint_inl(currents, readings, 0.5e-6) == pytest.approx(0.01, rel=1e-6)


def test_gain_and_offset_leave_no_inl():
    currents = sweep()
    assert endpoint_inl(currents, 1.013e6 * currents - 3e-3, 0.5e-6) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(30e-6, -50e-6), (-50e-6, 30e-6)])
def test_inl_takes_larger_deviation_of_either_sign(first, second):
    currents = sweep()
    readings = 1e6 * currents
    readings[5] += first
    readings[14] += second
    assert endpoint_inl(currents, readings, 0.5e-6) == pytest.approx(0.01, rel=1e-6)
    assert endpoint_inl(currents[::-1], readings[::-1], 0.5e-6) == pytest.approx(0.01, rel=1e-6)


def test_falling_or_short_sweep_fails():
    currents = sweep()
    with pytest.raises(MeasurementError):
        endpoint_inl(currents, -1e6 * currents, 0.5e-6)
    with pytest.raises(MeasurementError):
        endpoint_inl(currents[:2], 1e6 * currents[:2], 0.5e-6)


def test_missing_reading_fails():
    currents = sweep()
    readings = 1e6 * currents
    readings[7] = np.nan
    with pytest.raises(MeasurementError):
        endpoint_inl(currents, readings, 0.5e-6)
    with pytest.raises(MeasurementError):
        endpoint_inl(currents, readings[:-1], 0.5e-6)


# agreement

def test_agreement_has_transistors_as_reference():
    assert agreement_pct(1.01e6, 1.00e6) == pytest.approx(1.0, rel=1e-9)
    assert agreement_pct(1.00e6, 1.01e6) == pytest.approx(-0.990099, rel=1e-5)


@pytest.mark.parametrize("model, transistor", [(1e6, 0.0), (1e6, -1e6), (math.nan, 1e6)])
def test_agreement_without_a_positive_pair_fails(model, transistor):
    with pytest.raises(MeasurementError):
        agreement_pct(model, transistor)
