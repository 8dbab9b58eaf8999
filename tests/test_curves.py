import pathlib

import numpy as np
import pytest

from mertia.curves import (chopped_noise_spectrum, printed_figure, read_paired_wrdata, sample_figures,
                           spread, unity_gain_crossing)
from mertia.noise import chopped_input_noise
from mertia.waveform import MeasurementError
from script_loader import load_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHOP = 20e3


def load_curves_script():
    return load_script("doc/curves.py", "curves_script")


# paired wrdata

def test_paired_record_reads_each_vector():
    record = read_paired_wrdata(CASES / "curves_loop.txt", ["mdm0", "pdm0"])
    assert record["scale"] == pytest.approx([10, 1e3, 1e5])
    assert record["mdm0"] == pytest.approx([867.61433845, 860, 10])
    assert record["pdm0"] == pytest.approx([179.88318643, 170, 120])


@pytest.mark.parametrize("name, names", [
    ("curves_loop_scales.txt", ["mdm0", "pdm0"]),
    ("curves_loop.txt", ["mdm0", "pdm0", "mcm0"]),
    ("curves_loop.txt", ["mdm0"]),
    ("no_such_loop.txt", ["mdm0", "pdm0"]),
])
def test_bad_paired_record_fails(name, names):
    with pytest.raises(MeasurementError):
        read_paired_wrdata(CASES / name, names)


# unity-gain crossing

def two_pole_loop(gain, first, second):
    frequency = np.geomspace(10, 1e9, 4001)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, np.abs(loop), 180 + np.degrees(np.unwrap(np.angle(loop)))


def test_two_pole_loop_gives_known_margin():
    frequency, magnitude, phase = two_pole_loop(1000, 1e3, 1e6)
    crossing, margin = unity_gain_crossing(frequency, magnitude, phase)

    # solve |T| = 1 for the exact crossing
    exact = frequency[np.argmin(np.abs(magnitude - 1))]
    for _ in range(50):
        exact *= (1000 / np.sqrt((1 + (exact / 1e3) ** 2) * (1 + (exact / 1e6) ** 2))) ** 0.5
    expected = 180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 1e6))
    assert crossing == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 50 < margin < 55


def test_first_fall_through_unity_is_taken():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    magnitude = np.array([4.0, 0.5, 3.0, 0.5, 0.1])
    phase = np.array([170.0, 90.0, 60.0, 20.0, 10.0])
    crossing, margin = unity_gain_crossing(frequency, magnitude, phase)
    assert crossing == pytest.approx(1 + 3 / 3.5)
    assert margin == pytest.approx(170 - 80 * 3 / 3.5)


def test_loop_never_reaching_unity_fails():
    frequency, magnitude, phase = two_pole_loop(0.5, 1e3, 1e6)
    with pytest.raises(MeasurementError):
        unity_gain_crossing(frequency, magnitude, phase)


# chopped noise spectrum

def noise_records(frequency, dm_density, gain, behind_share):
    """Demodulator and output records with a flat filter and a filter noise share."""
    dm = (dm_density, dm_density / gain)
    out_density = dm_density * np.sqrt(1 + behind_share)
    return dm, (out_density, out_density / gain)


def test_white_noise_spectrum_has_known_level():
    frequency = np.geomspace(10, 2.5e6, 4000)
    dm, out = noise_records(frequency, np.full_like(frequency, 2e-7), 1e6, 0.5)
    baseband = np.array([10.0, 100.0, 1e3, 9e3])
    density = chopped_noise_spectrum(frequency, dm, out, CHOP, 0.8, baseband)
    assert density * 1e15 == pytest.approx(200 * np.sqrt(1 / 0.8 + 0.5), rel=1e-4)


def test_spectrum_matches_the_band_figure():
    frequency = np.geomspace(10, 2.5e6, 4000)
    dm_density = 2e-7 * np.sqrt(1 + 1e4 / frequency)
    dm, out = noise_records(frequency, dm_density, 1e6, 0.2)
    grid = np.geomspace(100, 1e3, 64)
    density = chopped_noise_spectrum(frequency, dm, out, CHOP, 0.8, grid)
    band = np.sqrt(np.trapezoid(density ** 2, grid) / 900)
    assert band * 1e15 == pytest.approx(1e15 * chopped_input_noise(frequency, dm, out, CHOP, 0.8, 100, 1e3),
                                        rel=1e-9)


@pytest.mark.parametrize("duty", [0.0, 1.2])
def test_duty_out_of_range_fails(duty):
    frequency = np.geomspace(10, 2.5e6, 400)
    dm, out = noise_records(frequency, np.full_like(frequency, 2e-7), 1e6, 0.5)
    with pytest.raises(MeasurementError):
        chopped_noise_spectrum(frequency, dm, out, CHOP, duty, [100.0])


def test_zero_noise_column_fails():
    frequency = np.geomspace(10, 2.5e6, 400)
    dm, out = noise_records(frequency, np.full_like(frequency, 2e-7), 1e6, 0.5)
    out[0][3] = 0.0
    with pytest.raises(MeasurementError):
        chopped_noise_spectrum(frequency, dm, out, CHOP, 0.8, [100.0])


# mismatch samples

def write_samples(folder, values, corner="tt"):
    for index, value in values.items():
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"some line\nvos_mv = {value}\nvos_cm_plus_mv = 9.0\n")


def test_samples_are_read_in_order(tmp_path):
    write_samples(tmp_path, {10: 0.3, 2: -0.1, 1: 0.2})
    write_samples(tmp_path, {1: 5.0}, corner="ss_cold")
    assert sample_figures(tmp_path, "vos_mv") == {1: 0.2, 2: -0.1, 10: 0.3}


def test_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, {1: 0.2, 2: -0.1})
    (tmp_path / "tt_sample_2" / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(MeasurementError):
        sample_figures(tmp_path, "vos_mv")


def test_one_sample_is_no_spread(tmp_path):
    write_samples(tmp_path, {1: 0.2})
    with pytest.raises(MeasurementError):
        sample_figures(tmp_path, "vos_mv")


def test_spread_has_known_answer():
    mean, sigma = spread([0.1, 0.3, -0.2, 0.6])
    assert mean == pytest.approx(0.2)
    assert sigma == pytest.approx(np.sqrt((0.01 + 0.01 + 0.16 + 0.16) / 3))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        printed_figure(tmp_path / "run.log", "wake_us")


# the script

def test_steps_curve_is_drawn_small(tmp_path):
    curves = load_curves_script()
    assert curves.main([str(CASES / "curves_run"), str(tmp_path), "--only", "steps"]) == 0
    image = tmp_path / "steps.png"
    assert 1000 < image.stat().st_size < 80_000


def test_absent_bench_draws_nothing(tmp_path):
    curves = load_curves_script()
    assert curves.main([str(CASES / "curves_run"), str(tmp_path), "--only", "wake,comparator_offset"]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_garbled_step_record_fails(tmp_path):
    curves = load_curves_script()
    assert curves.main([str(CASES / "curves_garbled"), str(tmp_path), "--only", "steps"]) == 1
    assert not (tmp_path / "steps.png").exists()
