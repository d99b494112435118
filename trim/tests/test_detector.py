import math

import numpy as np
import pytest

from trim.detector import (GUARD_BAND_DB, DetectorInstrument, DetectorLaw, DetectorTester,
                           guard_band_codes, incident_amplitude)
from trim.measure import MeasurementError
from trim.procedure import CENTRE_HZ, SWEEP_TONES_HZ, trim_filter
from trim.tests.fakes import linear_filter

SLOPE = 0.25          # V of reading per V^2 of squared port amplitude
OFFSET_OUT = 3e-3     # zero readings, unequal so that a swap shows
OFFSET_IN = -2e-3


class FakeInstrument(DetectorInstrument):
    """Square-law detectors with known offsets on a filter known in dB, S11 given per code."""

    def __init__(self, filter_, s11=0.0, law_out=None, law_in=None):
        self.filter = filter_
        self.s11_value = complex(s11)
        self.law_out = law_out or DetectorLaw((SLOPE,))
        self.law_in = law_in or DetectorLaw((SLOPE,))
        self.tone = None
        self.den = None

    def set_pins(self, fc, bc, den):
        self.filter.set_codes(fc, bc)
        self.den = den

    def set_tone(self, frequency_hz):
        self.tone = frequency_hz

    def s11(self, frequency_hz):
        return self.s11_value

    def read(self):
        if self.tone is None:
            return OFFSET_OUT, OFFSET_IN
        incident = incident_amplitude()
        s21 = 10 ** (self.filter.response(np.array([self.tone]))[0] / 20)
        x_out = (s21 * incident) ** 2
        x_in = (abs(1 + self.s11_value) * incident) ** 2
        return (OFFSET_OUT + float(self.law_out.reading(x_out)),
                OFFSET_IN + float(self.law_in.reading(x_in)))


def known_filter():
    # midpoint 2.44 GHz at fc 8, 2.5 dB exactly at bc 12
    return linear_filter(loss_code0_db=4.0, loss_step_db=0.125)


def detector_tester(instrument, guard_band_db=0.0):
    return DetectorTester(instrument, DetectorLaw((SLOPE,)), DetectorLaw((SLOPE,)),
                          guard_band_db=guard_band_db)


# conversions

def test_incident_amplitude_of_minus_20_dbm():
    # 10 uW into 50 ohm is 22.4 mV rms, 31.6 mV peak
    assert incident_amplitude(-20) == pytest.approx(0.0316228, rel=1e-5)
    assert incident_amplitude(-14) == pytest.approx(2 * incident_amplitude(-20), rel=3e-3)


def test_guard_band_in_codes():
    assert guard_band_codes(0.134, 0.027) == 5
    assert guard_band_codes(0.054, 0.027) == 2
    assert guard_band_codes(GUARD_BAND_DB) == 5


def test_law_inverts_its_own_readings():
    law = DetectorLaw((0.3, -0.4, 20.0), full_scale=1e-2)
    for x in (1e-6, 1e-4, 1e-3, 1e-2):
        assert law.amplitude_squared(float(law.reading(x))) == pytest.approx(x, rel=1e-9)
    falling = DetectorLaw((-0.3, 0.4), full_scale=1e-2)
    assert falling.amplitude_squared(float(falling.reading(1e-3))) == pytest.approx(1e-3, rel=1e-9)


def test_reading_past_the_calibrated_range_fails():
    law = DetectorLaw((0.3, -0.4), full_scale=1e-2)
    with pytest.raises(MeasurementError, match="beyond"):
        law.amplitude_squared(float(law.reading(0.05)))


def test_sign_slip_in_a_reading_fails():
    with pytest.raises(MeasurementError, match="wrong sign"):
        DetectorLaw((0.25,)).amplitude_squared(-1e-4)


# readings to |S21|

def test_square_law_with_offsets_gives_the_known_loss():
    filter_ = known_filter()
    tester = detector_tester(FakeInstrument(filter_, s11=0.2 - 0.1j))
    tester.set_codes(8, 12)
    assert tester.measure_s21_db([CENTRE_HZ])[0] == pytest.approx(-2.5, abs=1e-6)
    assert tester.readings == 2 and tester.zero_readings == 1


def test_guard_band_lowers_the_loss_reading():
    tester = detector_tester(FakeInstrument(known_filter()), guard_band_db=0.134)
    tester.set_codes(8, 12)
    assert tester.measure_s21_db([CENTRE_HZ])[0] == pytest.approx(-2.5 + 0.134, abs=1e-6)


def test_sweep_reads_the_output_detector_alone():
    filter_ = known_filter()
    tester = detector_tester(FakeInstrument(filter_, s11=0.5))
    tester.set_codes(3, 0)
    tones = SWEEP_TONES_HZ[::20]
    np.testing.assert_allclose(tester.measure_s21_db(tones), filter_.response(tones), atol=1e-9)
    assert tester.readings == tones.size + 1


def test_s11_correction_is_applied():
    # |1 + S11|^2 of 1.2 - 0.1j is 1.45, 1.614 dB; leaving it out reads that much more loss
    instrument = FakeInstrument(known_filter(), s11=0.2 - 0.1j)
    tester = detector_tester(instrument)
    tester.set_codes(8, 12)
    instrument.s11 = lambda frequency_hz: 0.0
    assert tester.measure_s21_db([CENTRE_HZ])[0] == pytest.approx(-2.5 - 1.614, abs=1e-3)


def test_swapped_detectors_show():
    class Swapped(FakeInstrument):
        def read(self):
            out, into = super().read()
            return into, out

    tester = detector_tester(Swapped(known_filter()))
    tester.set_codes(8, 12)
    # the zero readings swap too, so the ratio inverts: +2.5 dB in place of -2.5 dB
    assert tester.measure_s21_db([CENTRE_HZ])[0] == pytest.approx(2.5, abs=1e-6)


def test_missing_zero_reading_fails():
    class NoZero(FakeInstrument):
        def read(self):
            if self.tone is None:
                return None
            return super().read()

    tester = detector_tester(NoZero(known_filter()))
    tester.set_codes(8, 12)
    with pytest.raises(MeasurementError, match="garbled"):
        tester.measure_s21_db([CENTRE_HZ])


@pytest.mark.parametrize("garbled", [(float("nan"), 1e-4), (1e-4,), ("1e-4", "x"), (1e-4, float("inf"))])
def test_garbled_reading_fails(garbled):
    class Garbled(FakeInstrument):
        def read(self):
            return garbled if self.tone is not None else super().read()

    tester = detector_tester(Garbled(known_filter()))
    tester.set_codes(8, 12)
    with pytest.raises(MeasurementError):
        tester.measure_s21_db([CENTRE_HZ])


class NoInputOffCentre(FakeInstrument):
    """vdet_in reads as not a number at every tone but 2.44 GHz."""

    def read(self):
        out, into = super().read()
        if self.tone is not None and self.tone != CENTRE_HZ:
            into = float("nan")
        return out, into


def test_a_sweep_reads_vdet_out_alone():
    tester = detector_tester(NoInputOffCentre(known_filter()))
    tester.set_codes(8, 12)
    values = tester.measure_s21_db(SWEEP_TONES_HZ)
    assert np.all(np.isfinite(values))


def test_a_sweep_fails_on_a_garbled_vdet_out():
    class NoOutput(FakeInstrument):
        def read(self):
            out, into = super().read()
            return (float("nan") if self.tone is not None else out), into

    tester = detector_tester(NoOutput(known_filter()))
    tester.set_codes(8, 12)
    with pytest.raises(MeasurementError):
        tester.measure_s21_db(SWEEP_TONES_HZ)


def test_reading_before_codes_fails():
    with pytest.raises(MeasurementError, match="codes"):
        detector_tester(FakeInstrument(known_filter())).measure_s21_db([CENTRE_HZ])


# the production procedure through the detectors

def test_trim_through_the_detectors_holds_the_known_codes():
    tester = detector_tester(FakeInstrument(known_filter(), s11=0.1j))
    result = trim_filter(tester)
    assert (result.fc_code, result.bc_code, result.ok) == (8, 12, True)
    assert tester.readings == 2 * 16 * (181 + 1) + 13 * 2
    assert tester.zero_readings == 2 * 16 + 13


def test_guard_band_stops_the_bias_search_early():
    # 0.125 dB a code, so a guard band of 0.3 dB stops 2 codes early and never late
    tester = detector_tester(FakeInstrument(known_filter()), guard_band_db=0.3)
    result = trim_filter(tester)
    assert (result.fc_code, result.bc_code) == (8, 10)
    assert math.isclose(result.held_loss_db, 2.75 - 0.3, abs_tol=1e-6)
