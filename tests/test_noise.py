import numpy as np
import pytest

from mertia.noise import band_rms_density, chopped_input_noise, fold, folding_weights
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
    assert folded == pytest.approx(np.full(3, 3e-24), rel=1e-6)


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
    assert density == pytest.approx(300e-15, rel=1e-4)


def test_duty_raises_only_the_noise_ahead():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=400e-9)
    full = chopped_input_noise(frequency, dm, out, CHOP, 1.0, 100, 1000)
    shortened = chopped_input_noise(frequency, dm, out, CHOP, 0.8, 100, 1000)
    assert full == pytest.approx(500e-15, rel=1e-4)
    assert shortened == pytest.approx(np.sqrt(300e-15 ** 2 / 0.8 + 400e-15 ** 2), rel=1e-4)


def test_bad_duty_or_column_fails():
    frequency, dm, out = flat_channel(ahead=300e-9, behind=0.0)
    with pytest.raises(MeasurementError):
        chopped_input_noise(frequency, dm, out, CHOP, 0.0, 100, 1000)
    with pytest.raises(MeasurementError):
        chopped_input_noise(frequency, (dm[0][:-1], dm[1]), out, CHOP, 1.0, 100, 1000)
