import numpy as np
import pytest

from trim.measure import MeasurementError, loss_at_tone, passband, pick_nearest
from trim.procedure import SWEEP_TONES_HZ
from trim.tests.fakes import flat_2pole_db, trapezoid_db

MHZ = 1e6
TOLERANCE_HZ = 2 * MHZ


# passband on known responses

@pytest.mark.parametrize("centre, width", [(2.44e9, 760e6), (2.3172e9, 413e6), (2.8861e9, 905e6)])
def test_flat_2pole_midpoint_and_width(centre, width):
    band = passband(SWEEP_TONES_HZ, flat_2pole_db(SWEEP_TONES_HZ, centre, width, 3.1))
    assert band.lower_hz == pytest.approx(centre - width / 2, abs=TOLERANCE_HZ)
    assert band.upper_hz == pytest.approx(centre + width / 2, abs=TOLERANCE_HZ)
    assert band.midpoint_hz == pytest.approx(centre, abs=TOLERANCE_HZ)
    assert band.width_hz == pytest.approx(width, abs=TOLERANCE_HZ)


def test_asymmetric_trapezoid_edges_in_order():
    # top 2.30 to 2.50 GHz, skirts of 0.05 and 0.1 dB/MHz: edges at 2.24 and 2.53 GHz
    response = trapezoid_db(SWEEP_TONES_HZ, 2.30e9, 2.50e9, 0.05 / MHZ, 0.1 / MHZ, loss_db=2.0)
    band = passband(SWEEP_TONES_HZ, response)
    assert band.lower_hz == pytest.approx(2.24e9, abs=TOLERANCE_HZ)
    assert band.upper_hz == pytest.approx(2.53e9, abs=TOLERANCE_HZ)
    assert band.midpoint_hz == pytest.approx(2.385e9, abs=TOLERANCE_HZ)
    assert band.width_hz == pytest.approx(290e6, abs=TOLERANCE_HZ)
    assert band.peak_db == pytest.approx(-2.0)


def test_edges_between_tones_are_interpolated():
    # edges at 2.1053 and 2.8147 GHz fall between tones of the 10 MHz grid
    response = trapezoid_db(SWEEP_TONES_HZ, 2.1353e9, 2.7847e9, 0.1 / MHZ, 0.1 / MHZ)
    band = passband(SWEEP_TONES_HZ, response)
    assert band.lower_hz == pytest.approx(2.1053e9, abs=0.01 * MHZ)
    assert band.upper_hz == pytest.approx(2.8147e9, abs=0.01 * MHZ)


def test_edge_search_starts_at_the_peak():
    # a spur 10 dB down beyond the upper edge must not move that edge
    response = flat_2pole_db(SWEEP_TONES_HZ, 2.44e9, 600e6, 2.0)
    response[SWEEP_TONES_HZ > 3.0e9] = -3.5
    band = passband(SWEEP_TONES_HZ, response)
    assert band.upper_hz == pytest.approx(2.74e9, abs=TOLERANCE_HZ)


@pytest.mark.parametrize("centre, missing", [(1.75e9, "lower"), (3.25e9, "upper")])
def test_edge_outside_sweep_is_reported_not_extrapolated(centre, missing):
    band = passband(SWEEP_TONES_HZ, flat_2pole_db(SWEEP_TONES_HZ, centre, 800e6, 2.0))
    assert not band.complete
    assert getattr(band, f"{missing}_hz") is None
    with pytest.raises(MeasurementError):
        band.midpoint_hz
    with pytest.raises(MeasurementError):
        band.width_hz


# loss at a tone

def test_loss_at_tone_is_positive_for_a_lossy_filter():
    tones = np.array([2.43e9, 2.44e9, 2.45e9])
    assert loss_at_tone(tones, np.array([-2.0, -2.7, -3.1]), 2.44e9) == pytest.approx(2.7)
    assert loss_at_tone(tones, np.array([-3.1, -2.7, -2.0]), 2.45e9) == pytest.approx(2.0)


def test_loss_at_a_tone_not_measured_fails():
    with pytest.raises(MeasurementError):
        loss_at_tone(np.array([2.43e9, 2.45e9]), np.array([-2.0, -2.1]), 2.44e9)


# nearest midpoint, unequal values in both orders

@pytest.mark.parametrize("midpoints, expected", [
    ({3: 2.430e9, 4: 2.455e9}, 3),   # lower code nearer, below the target
    ({3: 2.455e9, 4: 2.430e9}, 4),   # higher code nearer, below the target
    ({3: 2.425e9, 4: 2.450e9}, 4),   # higher code nearer, above the target
    ({3: 2.450e9, 4: 2.425e9}, 3),   # lower code nearer, above the target
    ({3: 2.430e9, 4: 2.450e9}, 3),   # tie, lower code
    ({3: 2.450e9, 4: 2.430e9}, 3),   # tie the other way round, lower code
    ({9: 2.441e9, 2: 2.300e9, 14: 2.439e9}, 9),
])
def test_pick_nearest(midpoints, expected):
    assert pick_nearest(midpoints, 2.44e9) == expected


def test_pick_nearest_without_candidates():
    assert pick_nearest({}, 2.44e9) is None


@pytest.mark.parametrize("midpoints", [{16: 2.44e9}, {-1: 2.44e9}, {3: float("nan")}])
def test_pick_nearest_rejects_bad_input(midpoints):
    with pytest.raises(MeasurementError):
        pick_nearest(midpoints, 2.44e9)


# missing or garbled sweeps

def _good():
    return SWEEP_TONES_HZ.copy(), flat_2pole_db(SWEEP_TONES_HZ, 2.44e9, 700e6, 2.0)


def _nan(freqs, values):
    values[40] = np.nan
    return freqs, values


def _inf(freqs, values):
    values[40] = -np.inf
    return freqs, values


def _short(freqs, values):
    return freqs, values[:-1]


def _empty(freqs, values):
    return freqs[:0], values[:0]


def _unsorted(freqs, values):
    freqs[[10, 11]] = freqs[[11, 10]]
    return freqs, values


def _repeated(freqs, values):
    freqs[11] = freqs[10]
    return freqs, values


def _two_dimensional(freqs, values):
    return freqs, np.vstack([values, values])


@pytest.mark.parametrize("garble", [_nan, _inf, _short, _empty, _unsorted, _repeated,
                                    _two_dimensional])
def test_garbled_sweep_fails(garble):
    freqs, values = garble(*_good())
    with pytest.raises(MeasurementError):
        passband(freqs, values)
    with pytest.raises(MeasurementError):
        loss_at_tone(freqs, values, 2.44e9)
