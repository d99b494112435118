import numpy as np
import pytest

from benches.measure import MeasureError
from benches.pdet_measure import (fit_law, flatness_db, held_out_fit, law_residuals_db,
                                  loading_error_db, match_db, noise_error_db, ratio_error_db,
                                  reading_variance, reading_weight, settled_mean, settled_value,
                                  settling_time, window_mean)
from trim.detector import DetectorLaw

TIME = np.linspace(0, 100e-9, 10001)


def test_window_mean_of_a_ramp_is_its_middle():
    assert window_mean(TIME, TIME * 1e7, 20e-9, 60e-9) == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 50e-9), (50e-9, 120e-9), (60e-9, 20e-9)])
def test_window_mean_outside_the_run_fails(start, stop):
    with pytest.raises(MeasureError):
        window_mean(TIME, TIME, start, stop)


def test_window_mean_garbled_input_fails():
    values = np.ones_like(TIME)
    values[5] = np.nan
    with pytest.raises(MeasureError):
        window_mean(TIME, values, 10e-9, 20e-9)
    with pytest.raises(MeasureError):
        window_mean(TIME[:-1], values, 10e-9, 20e-9)


def test_settled_mean_takes_the_last_window():
    reading = 1e-3 * (1 - np.exp(-TIME / 5e-9))
    assert settled_mean(TIME, reading, 10e-9, 1e-8) == pytest.approx(1e-3, rel=1e-6)


def test_settled_mean_fails_while_still_moving():
    reading = 1e-3 * (1 - np.exp(-TIME / 30e-9))
    with pytest.raises(MeasureError):
        settled_mean(TIME, reading, 10e-9, 1e-8)


def settling(tau):
    # window mean of 1 - exp(-t / tau) over the 20 ns window that ends at `stop`
    def value_at(stop):
        start = stop - 20e-9
        return 1 - tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / 20e-9
    return value_at


def test_settled_value_takes_the_last_window():
    assert settled_value(settling(10e-9), 200e-9, 20e-9, 1e-6) == pytest.approx(1.0, abs=1e-7)


def test_settled_value_fails_while_still_moving():
    # 25 ns: the last two windows differ by about 6e-4 at 200 ns
    with pytest.raises(MeasureError, match="still moving"):
        settled_value(settling(25e-9), 200e-9, 20e-9, 1e-4)
    assert settled_value(settling(25e-9), 200e-9, 20e-9, 3e-3) == pytest.approx(1.0, abs=1e-3)


def test_settled_value_refuses_a_non_finite_figure():
    with pytest.raises(MeasureError):
        settled_value(lambda stop: float("nan"), 200e-9, 20e-9, 1e-4)


POWERS = np.array([1e-5, 3e-5, 1e-4, 3e-4, 1e-3, 3e-3])
TRUE = DetectorLaw((4.0, -90.0, 4000.0), full_scale=3e-3)


def test_fit_law_recovers_a_known_law():
    law = fit_law(POWERS, TRUE.reading(POWERS), terms=3)
    assert law.coefficients == pytest.approx(TRUE.coefficients, rel=1e-6)
    assert law.full_scale == pytest.approx(3e-3)
    assert law_residuals_db(law, POWERS, TRUE.reading(POWERS)) == pytest.approx(0, abs=1e-9)


def test_law_inverts_the_reading():
    for power in POWERS:
        assert TRUE.amplitude_squared(TRUE.reading(power)) == pytest.approx(power, rel=1e-9)


def test_residual_of_a_non_positive_reading_fails():
    for reading in (0.0, -1e-4, float("nan")):
        with pytest.raises(MeasureError):
            law_residuals_db(TRUE, [1e-4], [reading])


def test_a_high_reading_gives_a_positive_residual():
    readings = TRUE.reading(POWERS)
    readings[2] *= 1.01
    residuals = law_residuals_db(TRUE, POWERS, readings)
    assert residuals[2] == pytest.approx(10 * np.log10(1.01), rel=0.05)
    assert residuals[2] > 0


@pytest.mark.parametrize("powers, readings", [
    (POWERS[:4], TRUE.reading(POWERS[:4])),                # one point short of terms + 2
    (POWERS, TRUE.reading(POWERS)[::-1]),                  # falling readings
    (-POWERS, TRUE.reading(POWERS)),                       # negative powers
    (POWERS, np.append(TRUE.reading(POWERS)[:-1], np.nan)),
    (POWERS[:-1], TRUE.reading(POWERS)),
])
def test_fit_law_refuses_bad_input(powers, readings):
    with pytest.raises(MeasureError):
        fit_law(powers, readings, terms=3)


def test_fit_law_takes_two_points_more_than_terms():
    law = fit_law(POWERS[:5], TRUE.reading(POWERS[:5]), terms=3)
    assert law.coefficients == pytest.approx(TRUE.coefficients, rel=1e-6)


def test_held_out_fit_checks_the_point_it_left_out():
    readings = TRUE.reading(POWERS)
    readings[3] *= 1.02
    law, residuals = held_out_fit(POWERS, readings, 3, terms=3)
    # the fit never saw the slip, so the other points stay exact and the left-out one reads it
    assert law.coefficients == pytest.approx(TRUE.coefficients, rel=1e-6)
    assert residuals[3] == pytest.approx(10 * np.log10(1.02), rel=0.05)
    assert np.delete(residuals, 3) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("left_out", [-1, 6])
def test_held_out_fit_refuses_a_missing_point(left_out):
    with pytest.raises(MeasureError):
        held_out_fit(POWERS, TRUE.reading(POWERS), left_out, terms=3)


@pytest.mark.parametrize("swap", [False, True])
def test_ratio_error_takes_the_worst_pairing_in_either_order(swap):
    inputs, outputs = [0.0, 0.01, 0.004], [-0.02, 0.0, -0.005]
    if swap:
        inputs, outputs = outputs, inputs
    assert ratio_error_db(inputs, outputs) == pytest.approx(0.03)


def test_ratio_error_refuses_missing_residuals():
    with pytest.raises(MeasureError):
        ratio_error_db([], [0.0])
    with pytest.raises(MeasureError):
        ratio_error_db([0.0, np.nan], [0.0])


def test_match_has_the_sign_of_the_output_detector():
    assert match_db(1e-3, 1e-3, 2e-3, 1e-3) == pytest.approx(10 * np.log10(2), rel=1e-9)
    assert match_db(2e-3, 1e-3, 1e-3, 1e-3) == pytest.approx(-10 * np.log10(2), rel=1e-9)
    assert match_db(1e-3, 1e-3, 2e-3, 2e-3) == pytest.approx(0, abs=1e-12)


def test_match_refuses_a_missing_reading():
    with pytest.raises(MeasureError):
        match_db(0.0, 1e-3, 1e-3, 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_flatness_is_the_spread_in_either_order(order):
    readings = np.array([1.0, 1.1, 1.05])[::order]
    assert flatness_db(readings, np.ones(3)) == pytest.approx(10 * np.log10(1.1), rel=1e-9)


def test_flatness_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        flatness_db([1.0, 1.1], [1.0])


STEP_TIME = np.linspace(0, 600e-9, 240001)
PERIOD = 1 / 2.44e9


def _step(tau, height, start=50e-9):
    rise = np.where(STEP_TIME > start, 1 - np.exp(-(STEP_TIME - start) / tau), 0.0)
    ripple = 2e-6 * np.sin(4 * np.pi * STEP_TIME / PERIOD)
    return 0.38 + height * rise + ripple


@pytest.mark.parametrize("height", [2e-3, -2e-3])
def test_settling_time_of_an_exponential(height):
    tau = 20e-9
    tolerance = 10 ** (0.01 / 10) - 1
    found = settling_time(STEP_TIME, _step(tau, height), 50e-9, PERIOD, tolerance, 50e-9)
    assert found == pytest.approx(tau * np.log(1 / tolerance), rel=0.03)


def test_settling_time_of_a_slow_step_fails():
    with pytest.raises(MeasureError):
        settling_time(STEP_TIME, _step(150e-9, 2e-3), 50e-9, PERIOD, 0.0023, 50e-9)


def test_settling_time_without_a_step_fails():
    with pytest.raises(MeasureError):
        settling_time(STEP_TIME, np.full_like(STEP_TIME, 0.38), 50e-9, PERIOD, 0.0023, 50e-9)


def test_loading_error_of_a_known_conductance():
    # 1 mS added at one port of a matched filter: |S21| falls by 20 log10(1 + 0.025)
    bound = loading_error_db([1e-3 + 0j, 0j], [0j, 0j], 0.0)
    assert bound == pytest.approx(-20 * np.log10(1 - 0.025), rel=1e-9)
    assert bound > 20 * np.log10(1.025)


def test_loading_error_grows_with_the_reflection_and_adds_both_ports():
    one = loading_error_db([1e-4j, 0j], [0j, 0j], 0.0)
    both = loading_error_db([1e-4j, 1e-4j], [0j, 0j], 0.0)
    assert both == pytest.approx(2 * one, rel=1e-6)
    assert loading_error_db([1e-4j, 0j], [0j, 0j], 0.35) == pytest.approx(1.35 * one, rel=1e-3)


def test_loading_error_refuses_bad_input():
    with pytest.raises(MeasureError):
        loading_error_db([np.nan], [0j], 0.3)
    with pytest.raises(MeasureError):
        loading_error_db([1e-4j], [0j], 1.0)


APERTURE = 1e-3
NOISE_FREQUENCY = np.geomspace(0.1, 1e7, 161)


def test_reading_weight_is_zero_at_dc_and_four_at_its_peak():
    assert reading_weight(0.0, APERTURE) == 0
    assert reading_weight(0.5 / APERTURE, APERTURE) == pytest.approx(4 / (np.pi / 2) ** 2)


def test_reading_variance_of_white_noise():
    density = np.full_like(NOISE_FREQUENCY, 1e-14)
    assert reading_variance(NOISE_FREQUENCY, density, APERTURE) == pytest.approx(1e-14 / APERTURE, rel=0.01)


def test_reading_variance_of_flicker_noise():
    density = 1e-11 / NOISE_FREQUENCY
    assert reading_variance(NOISE_FREQUENCY, density, APERTURE) == pytest.approx(4 * np.log(2) * 1e-11, rel=0.02)


def test_reading_variance_refuses_a_short_sweep():
    short = np.geomspace(1e3, 1e7, 81)
    with pytest.raises(MeasureError):
        reading_variance(short, np.ones_like(short), APERTURE)


def test_noise_error_of_independent_readings():
    expected = 10 / np.log(10) * np.sqrt(1e-12 / 1e-6 + 1e-12 / 4e-6)
    assert noise_error_db(1e-12, 1e-12, 2e-12, 1e-3, 2e-3) == pytest.approx(expected, rel=1e-9)


def test_noise_common_to_both_readings_cancels_at_equal_readings():
    assert noise_error_db(1e-12, 1e-12, 0.0, 1e-3, 1e-3) == pytest.approx(0, abs=1e-9)


def test_noise_error_refuses_inconsistent_variances():
    with pytest.raises(MeasureError):
        noise_error_db(1e-12, 1e-12, 9e-12, 1e-3, 1e-3)
    with pytest.raises(MeasureError):
        noise_error_db(-1e-12, 1e-12, 1e-12, 1e-3, 1e-3)
