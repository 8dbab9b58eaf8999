import numpy as np
import pytest

from mertia.noise import input_density, band_rms_density, chopped_input_noise, fold, folding_weights
from mertia.waveform import MeasurementError

CHOP = 20e3


def test_weights_sum_to_one():
    _, weights = folding_weights(100000)
    assert weights.sum() == pytest.approx(1.0, abs=1e-5)
    assert weights[0] == pytest.approx(8 / np.pi ** 2)


def test_white_spectrum_folds_to_itself():
    frequency = np.geomspace(10, 2e6, 4000)
    density = np.full_like(frequency, 3e-24)
    folded = fold(frequency, density, CHOP, np.array([100.0, 500.0, 1000.0]))
    assert folded * 1e24 == pytest.approx(np.full(3, 3.0), rel=1e-6)


def test_tone_at_first_harmonic_takes_its_weight():
    frequency = np.geomspace(10, 2e6, 20000)
    density = np.where(np.abs(frequency - CHOP) < 2e3, 1.0, 0.0)
    folded = fold(frequency, density, CHOP, np.array([500.0]))
    assert folded[0] == pytest.approx(8 / np.pi ** 2, rel=1e-3)


def test_density_at_third_harmonic_weighs_one_ninth():
    frequency = np.geomspace(10, 2e6, 20000)
    first = np.where(np.abs(frequency - CHOP) < 2e3, 1.0, 0.0)
    third = np.where(np.abs(frequency - 3 * CHOP) < 2e3, 1.0, 0.0)
    ratio = fold(frequency, third, CHOP, [500.0])[0] / fold(frequency, first, CHOP, [500.0])[0]
    assert ratio == pytest.approx(1 / 9, rel=1e-3)


def test_flicker_below_chopping_is_removed():
    frequency = np.geomspace(10, 2e6, 4000)
    density = 1e-20 / frequency + 1e-24
    folded = fold(frequency, density, CHOP, [300.0])[0]
    assert folded < 1.5e-24
    assert density[np.searchsorted(frequency, 300.0)] > 30e-24


def test_short_record_fails():
    frequency = np.geomspace(10, 15e3, 100)
    with pytest.raises(MeasurementError):
        fold(frequency, np.ones_like(frequency), CHOP, [500.0])


def test_garbled_record_fails():
    frequency = np.geomspace(10, 2e6, 100)
    density = np.ones_like(frequency)
    density[5] = np.nan
    with pytest.raises(MeasurementError):
        fold(frequency, density, CHOP, [500.0])


def test_band_rms_of_constant():
    frequency = np.geomspace(10, 1e4, 100)
    assert band_rms_density(frequency, np.full(100, 4.0), 100, 1000) == pytest.approx(2.0)


def flat_channel(ahead, behind, transimpedance=1e6, filter_gain=1.0):
    frequency = np.geomspace(10, 2.5e6, 3000)
    dm_out = np.full_like(frequency, ahead)
    out_out = np.sqrt((filter_gain * ahead) ** 2 + behind ** 2) * np.ones_like(frequency)
    dm_in = dm_out / transimpedance
    out_in = out_out / (transimpedance * filter_gain)
    return frequency, (dm_out, dm_in), (out_out, out_in)


def test_white_channel_refers_to_input():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=0.0)
    density = chopped_input_noise(frequency, dm, out, CHOP, 1.0, 100, 1000)
    assert density * 1e15 == pytest.approx(300, rel=1e-4)


def test_duty_raises_only_the_noise_ahead():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=400e-9)
    full = chopped_input_noise(frequency, dm, out, CHOP, 1.0, 100, 1000)
    shortened = chopped_input_noise(frequency, dm, out, CHOP, 0.8, 100, 1000)
    assert full * 1e15 == pytest.approx(500, rel=1e-4)
    assert shortened * 1e15 == pytest.approx(np.sqrt(300 ** 2 / 0.8 + 400 ** 2), rel=1e-4)


def test_bad_duty_or_column_fails():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=0.0)
    with pytest.raises(MeasurementError):
        chopped_input_noise(frequency, dm, out, CHOP, 0.0, 100, 1000)
    with pytest.raises(MeasurementError):
        chopped_input_noise(frequency, (dm[0][:-1], dm[1]), out, CHOP, 1.0, 100, 1000)


def test_shared_density_refers_each_share_through_its_own_gain():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=400e-9, filter_gain=2.0)
    density = input_density(frequency, dm, out, CHOP, 0.8, [100.0, 1e3, 9e3])
    assert density * 1e30 == pytest.approx(np.full(3, 300 ** 2 / 0.8 + 200 ** 2), rel=1e-4)


def test_band_figure_is_the_mean_of_the_shared_density():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=400e-9, filter_gain=2.0)
    grid = np.geomspace(100, 1000, 64)
    band = np.sqrt(np.trapezoid(input_density(frequency, dm, out, CHOP, 0.8, grid), grid) / 900)
    assert chopped_input_noise(frequency, dm, out, CHOP, 0.8, 100, 1000) == band


def garble(pairs, which, index, value):
    columns = [np.array(column) for pair in pairs for column in pair]
    columns[which][index] = value
    return (columns[0], columns[1]), (columns[2], columns[3])


@pytest.mark.parametrize("which", range(4))
@pytest.mark.parametrize("value", [np.nan, np.inf, 0.0, -1e-9])
def test_garbled_noise_column_fails(which, value):
    frequency, dm, out = flat_channel(ahead=300e-9, behind=400e-9)
    dm, out = garble((dm, out), which, 7, value)
    with pytest.raises(MeasurementError):
        input_density(frequency, dm, out, CHOP, 1.0, [100.0])


@pytest.mark.parametrize("baseband", [[], [5.0, 100.0], [100.0, 5.0]])
def test_baseband_outside_the_record_fails(baseband):
    frequency, dm, out = flat_channel(ahead=300e-9, behind=0.0)
    with pytest.raises(MeasurementError):
        input_density(frequency, dm, out, CHOP, 1.0, baseband)


def test_empty_record_fails():
    empty = np.array([])
    with pytest.raises(MeasurementError):
        input_density(empty, (empty, empty), (empty, empty), CHOP, 1.0, [100.0])
