import numpy as np
import pytest

from benches.common import BenchError
from benches.curves import DETECTOR_FLATNESS, DETECTOR_LAW, read_curve
from benches.detector_runs import Transfers
from benches.dettrim import (NEAR_TIE_MHZ, S11_RESIDUAL, SimulatedDetectors, frequency_code_ok,
                             tone_index, write_detector_curves)
from benches.pdet import LAW_DBM
from trim.measure import MeasurementError
from trim.procedure import SWEEP_TONES_HZ

X = np.array([1e-5, 1e-4, 1e-3, 1e-2])
SQUARE = 0.3 * X
FLAT = (np.array([1.6e9, 2.44e9, 3.4e9]), np.array([0.98, 1.0, 1.02]))


def transfers(readings_out=SQUARE, readings_in=SQUARE):
    return Transfers((1e-3, -1e-3), {"out": (X, readings_out), "in": (X, readings_in)}, FLAT)


# the transistor transfer the bench feeds the tester

def test_square_law_reads_exactly_between_and_beyond_the_points():
    law = transfers()
    for x in (3e-6, 5e-5, 2e-3, 5e-2):
        assert law.reading("out", x, 2.44e9) == pytest.approx(0.3 * x, rel=1e-9)
        assert law.reading("in", x, 2.44e9) == pytest.approx(0.3 * x, rel=1e-9)


def test_compression_is_followed_in_log_log():
    # the last segment falls from slope 1 to 1/2 in log-log, and the extension keeps it
    readings = np.array([3e-6, 3e-5, 3e-4, 3e-4 * np.sqrt(10)])
    law = transfers(readings_out=readings)
    assert law.reading("out", 1e-1, 2.44e9) == pytest.approx(3e-4 * 10, rel=1e-9)
    assert law.reading("out", 5e-6, 2.44e9) == pytest.approx(1.5e-6, rel=1e-9)


def test_flatness_scales_the_output_detector_by_frequency():
    law = transfers()
    assert law.reading("out", 1e-3, 3.4e9) == pytest.approx(1.02 * 3e-4, rel=1e-9)
    assert law.reading("out", 1e-3, 2.02e9) == pytest.approx(0.99 * 3e-4, rel=1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        law.reading("out", 1e-3, 3.5e9)


def test_the_input_detector_reads_at_2_44_ghz_alone():
    with pytest.raises(MeasurementError, match="no run"):
        transfers().reading("in", 1e-3, 3.4e9)


def test_sign_changing_calibration_fails():
    with pytest.raises(MeasurementError):
        transfers(readings_out=np.array([3e-6, 3e-5, -3e-4, 3e-3]))


def test_calibration_out_of_order_fails():
    with pytest.raises(MeasurementError):
        Transfers((0.0, 0.0), {"out": (X[::-1], SQUARE[::-1]), "in": (X, SQUARE)}, FLAT)


def test_flatness_out_of_order_fails():
    with pytest.raises(MeasurementError):
        Transfers((0.0, 0.0), {"out": (X, SQUARE), "in": (X, SQUARE)}, (FLAT[0][::-1], FLAT[1]))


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


def test_vdet_in_is_not_a_number_off_2_44_ghz():
    instrument = SimulatedDetectors(OneResponse(0.1), transfers())
    instrument.set_pins(3, 4, 1)
    instrument.set_tone(2.44e9)
    assert all(np.isfinite(instrument.read()))
    instrument.set_tone(2.0e9)
    out, into = instrument.read()
    assert np.isfinite(out) and np.isnan(into)


# the frequency pick against the |S21| sweep's at the same bias code

MIDPOINTS = {6: 2462.0, 7: 2439.0, 8: 2418.0}


@pytest.mark.parametrize("chosen, reference, expected", [
    (7, 7, True),
    (8, 7, False),     # 22 MHz against 1 MHz from 2.44 GHz is no tie
    (7, 8, False),
    (6, 7, False),     # 22 against 1 MHz, either order
    (7, 6, False),
    (6, 8, False),     # two codes apart is never accepted
])
def test_frequency_code_same_or_adjacent(chosen, reference, expected):
    assert frequency_code_ok(chosen, reference, MIDPOINTS) is expected


@pytest.mark.parametrize("chosen, reference", [(6, 7), (7, 6)])
def test_near_tie_accepts_the_neighbour_both_ways(chosen, reference):
    # 9.5 and 19.0 MHz from 2.44 GHz differ by 9.5 MHz, inside the window
    assert frequency_code_ok(chosen, reference, {6: 2449.5, 7: 2421.0}) is True
    # 9.5 and 20.0 MHz differ by 10.5 MHz, a one-code slip outside it
    assert frequency_code_ok(chosen, reference, {6: 2449.5, 7: 2420.0}) is False


def test_the_window_is_fixed_at_10_mhz():
    assert NEAR_TIE_MHZ == 10.0
    assert frequency_code_ok(6, 7, {6: 2450.0, 7: 2420.0}, window_mhz=10.0) is True
    assert frequency_code_ok(6, 7, {6: 2450.0, 7: 2419.9}, window_mhz=10.0) is False


@pytest.mark.parametrize("chosen, reference, midpoints", [
    (6, 7, {6: 2450.0}),                       # the reference has no midpoint
    (6, 7, {6: 2450.0, 7: float("nan")}),
    (6, 7, {6: "garbled", 7: 2420.0}),
    (None, 7, MIDPOINTS),
    (6.0, 7, MIDPOINTS),
])
def test_garbled_input_fails(chosen, reference, midpoints):
    with pytest.raises(MeasurementError):
        frequency_code_ok(chosen, reference, midpoints)


# the detector curves left for the datasheet

def six_level_transfers(readings_in, readings_out):
    x = np.logspace(-5, 0, 6)
    return Transfers((0.0, 0.0), {"out": (x, readings_out), "in": (x, readings_in)}, FLAT)


def test_detector_curves_keep_each_port_in_its_column(tmp_path):
    x = np.logspace(-5, 0, 6)
    write_detector_curves(tmp_path, six_level_transfers(0.2 * x, 0.4 * x))
    law = read_curve(tmp_path / DETECTOR_LAW.file, DETECTOR_LAW)
    assert list(law["power_dbm"]) == list(LAW_DBM)
    assert law["rfin_reading_v"] == pytest.approx(0.2 * x, rel=1e-8)
    assert law["rfout_reading_v"] == pytest.approx(0.4 * x, rel=1e-8)
    flat = read_curve(tmp_path / DETECTOR_FLATNESS.file, DETECTOR_FLATNESS)
    assert flat["relative_db"] == pytest.approx(10 * np.log10([0.98, 1.0, 1.02]), abs=1e-8)


def test_detector_curves_need_one_reading_a_level(tmp_path):
    with pytest.raises(BenchError, match="levels"):
        write_detector_curves(tmp_path, transfers())
