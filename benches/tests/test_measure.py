import numpy as np
import pytest

from benches.measure import (MeasureError, least_real, noise_figure_db, ringing,
                             tone_amplitude, value_at, worst_in_band)

FREQ = np.linspace(2.0e9, 3.0e9, 101)


def test_value_at_interpolates():
    values = (FREQ - 2.0e9) / 1e9
    assert value_at(FREQ, values, 2.44e9) == pytest.approx(0.44)


def test_value_at_outside_sweep_fails():
    with pytest.raises(MeasureError):
        value_at(FREQ, FREQ * 0, 3.2e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_band_takes_largest_in_either_order(order):
    values = np.full_like(FREQ, -20.0)
    values[FREQ == 2.45e9] = -12.0
    values[FREQ == 2.42e9] = -15.0
    values[FREQ == 2.60e9] = -3.0
    if order < 0:
        values[FREQ == 2.45e9], values[FREQ == 2.42e9] = -15.0, -12.0
    assert worst_in_band(FREQ, values, 2.40e9, 2.48e9) == pytest.approx(-12.0)


def test_worst_in_band_sees_a_band_edge():
    values = np.where(FREQ < 2.40e9, 0.0, -20.0)
    assert worst_in_band(FREQ, values, 2.395e9, 2.48e9) > -20.0


@pytest.mark.parametrize("order", [1, -1])
def test_least_real_finds_the_negative_dip(order):
    real = np.ones_like(FREQ)
    real[20], real[70] = (-0.5, -0.2)[::order]
    value, where = least_real(FREQ, real + 1j)
    assert value == pytest.approx(-0.5)
    assert where == FREQ[20] if order > 0 else FREQ[70]


def test_tone_amplitude_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.3 + 0.05 * np.sin(2 * np.pi * 2.44e9 * time + 0.7) + 0.01 * np.sin(2 * np.pi * 4.88e9 * time)
    assert tone_amplitude(time, wave, 2.44e9, 8e-9, 20e-9) == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitude_short_window_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.sin(time), 2.44e9, 0.5e-9, 2e-9)


def test_tone_amplitude_garbled_input_fails():
    time = np.linspace(0, 20e-9, 2001)
    wave = np.sin(2 * np.pi * 2.44e9 * time)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, wave, 2.44e9, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(time, wave[:-1], 2.44e9, 5e-9, 20e-9)


def test_ringing_ignores_slow_settling_and_sees_a_tone():
    time = np.linspace(0, 300e-9, 300001)
    settling = 0.5 * (1 - np.exp(-time / 300e-9))
    assert ringing(time, settling, 100e-9, 2e-9) < 1e-5
    tone = settling + 2e-3 * np.sin(2 * np.pi * 3.3e9 * time)
    assert ringing(time, tone, 100e-9, 2e-9) == pytest.approx(2e-3, rel=0.05)


@pytest.mark.parametrize("stop", [136e-9, 161e-9, 262e-9, 312e-9])
def test_ringing_of_a_flat_level_is_zero_up_to_the_end_of_the_run(stop):
    # the moving average must never reach past the last sample, whatever the rounding of the grid
    time = np.arange(0, stop + 2.5e-12, 5e-12)
    assert ringing(time, np.full_like(time, 0.5), stop - 25e-9, 2e-9) < 1e-12


def test_ringing_too_short_run_fails():
    time = np.linspace(0, 101e-9, 1001)
    with pytest.raises(MeasureError):
        ringing(time, time * 0, 100e-9, 2e-9)


def source_density(kelvin):
    return 4 * 1.380649e-23 * kelvin * 50


@pytest.mark.parametrize("temperature_c", [16.85, 85.0, -20.0])
def test_noiseless_two_port_is_zero_db_at_any_temperature(temperature_c):
    assert noise_figure_db(source_density(temperature_c + 273.15), temperature_c) == \
        pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("temperature_c", [16.85, 27.0, 85.0, -20.0])
def test_added_noise_is_referred_to_290_kelvin(temperature_c):
    # added noise equal to a 50 ohm source at 290 K gives F = 2 whatever the circuit's temperature
    density = source_density(temperature_c + 273.15) + source_density(290.0)
    assert noise_figure_db(density, temperature_c) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_known_answers_catch_a_factor_of_two():
    # twice the source's density at 27 C is F = 1 + 300.15 / 290, not 2
    assert noise_figure_db(2 * source_density(300.15), 27) == pytest.approx(3.0856, abs=1e-3)
    # at -20 C, 4 dB of added noise at 290 K
    added = (10 ** 0.4 - 1) * source_density(290.0)
    assert noise_figure_db(source_density(253.15) + added, -20) == pytest.approx(4.0, abs=1e-9)
    assert noise_figure_db(source_density(253.15) + 2 * added, -20) == pytest.approx(6.0463, abs=1e-3)


@pytest.mark.parametrize("bad", [0.0, -1e-18, float("nan"), float("inf")])
def test_noise_figure_rejects_bad_density(bad):
    with pytest.raises(MeasureError):
        noise_figure_db(bad, 27)


def test_noise_figure_rejects_less_than_the_source_noise():
    with pytest.raises(MeasureError):
        noise_figure_db(0.9 * source_density(300.15), 27)


@pytest.mark.parametrize("temperature_c", [-273.15, -300.0, float("nan")])
def test_noise_figure_rejects_a_bad_temperature(temperature_c):
    with pytest.raises(MeasureError):
        noise_figure_db(source_density(290.0), temperature_c)
