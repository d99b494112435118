import numpy as np
import pytest

from benches.detector_runs import Transfers
from benches.dettrim import S11_RESIDUAL, SimulatedDetectors, frequency_code_ok, tone_index
from trim.measure import MeasurementError
from trim.procedure import SWEEP_TONES_HZ

X = np.array([1e-5, 1e-4, 1e-3, 1e-2])
SQUARE = 0.3 * X
FLAT = (np.array([1.6e9, 2.44e9, 3.4e9]), np.array([0.98, 1.0, 1.02]))


def transfers(readings_out=SQUARE, readings_in=SQUARE):
    return Transfers((1e-3, -1e-3), {"out": (X, readings_out), "in": (X, readings_in)},
                     {"out": FLAT, "in": FLAT})


# the transistor transfer the bench feeds the tester

def test_square_law_reads_exactly_between_and_beyond_the_points():
    law = transfers()
    for x in (3e-6, 5e-5, 2e-3, 5e-2):
        assert law.reading("out", x, 2.44e9) == pytest.approx(0.3 * x, rel=1e-9)
    assert law.law_error_db == pytest.approx(0.0, abs=1e-9)


def test_compression_is_followed_in_log_log():
    # the last segment falls from slope 1 to 1/2 in log-log, and the extension keeps it
    readings = np.array([3e-6, 3e-5, 3e-4, 3e-4 * np.sqrt(10)])
    law = transfers(readings_out=readings)
    assert law.reading("out", 1e-1, 2.44e9) == pytest.approx(3e-4 * 10, rel=1e-9)
    assert law.reading("out", 5e-6, 2.44e9) == pytest.approx(1.5e-6, rel=1e-9)


def test_flatness_scales_by_frequency():
    law = transfers()
    assert law.reading("in", 1e-3, 3.4e9) == pytest.approx(1.02 * 3e-4, rel=1e-9)
    assert law.reading("in", 1e-3, 2.02e9) == pytest.approx(0.99 * 3e-4, rel=1e-9)
    assert law.flatness_db == pytest.approx(10 * np.log10(0.98) * -1, rel=1e-6)
    with pytest.raises(MeasurementError, match="outside"):
        law.reading("in", 1e-3, 3.5e9)


def test_sign_changing_calibration_fails():
    with pytest.raises(MeasurementError):
        transfers(readings_out=np.array([3e-6, 3e-5, -3e-4, 3e-3]))


def test_calibration_out_of_order_fails():
    with pytest.raises(MeasurementError):
        Transfers((0.0, 0.0), {"out": (X[::-1], SQUARE[::-1]), "in": (X, SQUARE)},
                  {"out": FLAT, "in": FLAT})


def test_zero_amplitude_fails():
    with pytest.raises(MeasurementError):
        transfers().reading("out", 0.0, 2.44e9)


# the tester's S11 and the sweep's grid

class OneResponse:
    def __init__(self, s11):
        self.s11 = s11

    def at(self, fc, bc, den):
        return np.ones(SWEEP_TONES_HZ.size), np.full(SWEEP_TONES_HZ.size, self.s11)


@pytest.mark.parametrize("s11", [0.2 - 0.1j, -0.3 + 0.4j])
def test_s11_residual_reads_more_loss(s11):
    instrument = SimulatedDetectors(OneResponse(s11), transfers())
    instrument.set_pins(3, 4, 1)
    measured = instrument.s11(2.44e9)
    assert abs(measured - s11) == pytest.approx(S11_RESIDUAL, rel=1e-9)
    assert abs(1 + measured) == pytest.approx(abs(1 + s11) - S11_RESIDUAL, rel=1e-9)


def test_tones_off_the_grid_fail():
    assert tone_index(2.44e9) == 84
    with pytest.raises(MeasurementError):
        tone_index(2.445e9)


# the frequency pick against the |S21| trim's

MIDPOINTS = {6: 2462.0, 7: 2439.0, 8: 2418.0}


@pytest.mark.parametrize("chosen, reference, error, expected", [
    (7, 7, 0.0, True),
    (8, 7, 2.0, False),      # 22 MHz against 1 MHz from 2.44 GHz is no tie
    (6, 7, 1.0, False),
    (6, 8, 25.0, False),     # two codes apart is never accepted
])
def test_frequency_code_same_or_adjacent(chosen, reference, error, expected):
    assert frequency_code_ok(chosen, reference, MIDPOINTS, error) is expected


@pytest.mark.parametrize("chosen, reference", [(6, 7), (7, 6)])
def test_near_tie_accepts_the_neighbour_both_ways(chosen, reference):
    midpoints = {6: 2451.0, 7: 2428.5}
    # 11.0 and 11.5 MHz from 2.44 GHz: within twice a 0.3 MHz error, not within twice 0.2 MHz
    assert frequency_code_ok(chosen, reference, midpoints, 0.3) is True
    assert frequency_code_ok(chosen, reference, midpoints, 0.2) is False
