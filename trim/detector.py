# The trim's second tester: the on-chip detector pair read by a DC voltmeter

import math
from abc import ABC, abstractmethod
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError
from .procedure import BIAS_CODES, FREQUENCY_CODES, Tester, check_code

TONE_DBM = -20.0
SOURCE_OHM = 50.0

# Guard band: the detector's own terms (law, match, loading, noise) and the tester's S11 residual
# at a -40 dB calibration. The loss moves about 0.027 dB a bias code near the trim.
DETECTOR_TERMS_DB = 0.054
S11_RESIDUAL_DB = 0.08
GUARD_BAND_DB = DETECTOR_TERMS_DB + S11_RESIDUAL_DB
LOSS_PER_BIAS_CODE_DB = 0.027


def guard_band_codes(guard_band_db=GUARD_BAND_DB, per_code_db=LOSS_PER_BIAS_CODE_DB):
    """N of the plan: the guard band in bias codes, rounded up."""
    return math.ceil(guard_band_db / per_code_db - 1e-9)


def incident_amplitude(power_dbm=TONE_DBM, source_ohm=SOURCE_OHM):
    """Peak voltage of the incident wave of an available power into a matched port."""
    return math.sqrt(2 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


@dataclass(frozen=True)
class DetectorLaw:
    """A detector's reading above its zero against the squared peak voltage x at its port:
    reading = slope x + curvature x^2, fitted to calibration runs."""

    slope: float
    curvature: float = 0.0
    full_scale: float = math.inf

    def __post_init__(self):
        if not (math.isfinite(self.slope) and self.slope != 0 and math.isfinite(self.curvature)):
            raise MeasurementError(f"detector law {self.slope!r}, {self.curvature!r} is not usable")

    @classmethod
    def fit(cls, amplitudes_v, readings_v):
        """Least squares through the origin on calibration tones of known port amplitude."""
        amplitudes = np.asarray(amplitudes_v, dtype=float)
        readings = np.asarray(readings_v, dtype=float)
        if amplitudes.ndim != 1 or amplitudes.shape != readings.shape or amplitudes.size < 2:
            raise MeasurementError("a detector law needs at least two calibration points")
        if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(readings))):
            raise MeasurementError("non-finite calibration point")
        if np.any(amplitudes <= 0):
            raise MeasurementError("calibration amplitudes must be positive")
        x = amplitudes ** 2
        (slope, curvature), *_ = np.linalg.lstsq(np.column_stack([x, x ** 2]), readings, rcond=None)
        return cls(float(slope), float(curvature), float(x.max()))

    def reading(self, amplitude_squared):
        x = np.asarray(amplitude_squared, dtype=float)
        return self.slope * x + self.curvature * x ** 2

    def amplitude_squared(self, reading):
        """x for a reading above the zero. A reading of the wrong sign, or beyond the turn of the
        quadratic, has no x and fails."""
        reading = float(reading)
        if not math.isfinite(reading):
            raise MeasurementError(f"reading {reading!r} is not a number")
        if reading / self.slope < 0:
            raise MeasurementError(f"reading {reading:.4g} V has the wrong sign for a slope of "
                                   f"{self.slope:.4g} V/V^2")
        if self.curvature == 0:
            return reading / self.slope
        discriminant = self.slope ** 2 + 4 * self.curvature * reading
        if discriminant < 0:
            raise MeasurementError(f"reading {reading:.4g} V lies beyond the detector law")
        # the root that tends to reading / slope as the curvature vanishes
        return 2 * reading / (self.slope + math.copysign(math.sqrt(discriminant), self.slope))


class DetectorInstrument(ABC):
    """What the production tester has: the pins, its own source on rfin at TONE_DBM, the S11 it
    measures at the pad, and a DC voltmeter on vdet_out and vdet_in against vdet_ref."""

    @abstractmethod
    def set_pins(self, fc: int, bc: int, den: int) -> None:
        ...

    @abstractmethod
    def set_tone(self, frequency_hz: float | None) -> None:
        """Source on at a frequency, or off with None."""

    @abstractmethod
    def read(self) -> tuple[float, float]:
        """(vdet_out - vdet_ref, vdet_in - vdet_ref) in volts."""

    @abstractmethod
    def s11(self, frequency_hz: float) -> complex:
        ...


def _checked_reading(values):
    try:
        out, into = (float(value) for value in values)
    except (TypeError, ValueError):
        raise MeasurementError(f"garbled detector reading {values!r}") from None
    if not (math.isfinite(out) and math.isfinite(into)):
        raise MeasurementError(f"non-finite detector reading {values!r}")
    return out, into


class DetectorTester(Tester):
    """|S21| from the detectors. A single tone is a loss reading: the pair's ratio, corrected by
    |1 + S11|^2 from the tester's S11 at the same codes and lowered by the guard band, so the
    procedure aims at 2.5 dB + E. A list of tones is a frequency sweep from vdet_out alone,
    against the calibrated source. Every reading subtracts a zero taken with the tone off at the
    same codes."""

    def __init__(self, instrument: DetectorInstrument, law_out: DetectorLaw, law_in: DetectorLaw,
                 guard_band_db=GUARD_BAND_DB, power_dbm=TONE_DBM):
        self.instrument = instrument
        self.law_out = law_out
        self.law_in = law_in
        self.guard_band_db = float(guard_band_db)
        self.incident_v = incident_amplitude(power_dbm)
        self.readings = 0
        self.zero_readings = 0
        self._codes = None

    def set_codes(self, fc, bc):
        self._codes = (check_code(fc, FREQUENCY_CODES, "frequency code"),
                       check_code(bc, BIAS_CODES, "bias code"))
        self.instrument.set_pins(*self._codes, den=1)

    def _read(self):
        self.readings += 1
        return _checked_reading(self.instrument.read())

    def _zero(self):
        self.instrument.set_tone(None)
        self.zero_readings += 1
        return self._read()

    def measure_s21_db(self, tones_hz):
        if self._codes is None:
            raise MeasurementError("codes not set before a reading")
        tones = np.asarray(tones_hz, dtype=float)
        if tones.ndim != 1 or tones.size == 0 or not np.all(np.isfinite(tones)):
            raise MeasurementError("tones must be a non-empty list of frequencies")
        zero_out, zero_in = self._zero()

        if tones.size == 1:
            tone = float(tones[0])
            self.instrument.set_tone(tone)
            out, into = self._read()
            x_out = self.law_out.amplitude_squared(out - zero_out)
            x_in = self.law_in.amplitude_squared(into - zero_in)
            if x_in <= 0 or x_out <= 0:
                raise MeasurementError(f"no detector signal at {tone / 1e6:.0f} MHz")
            correction = abs(1 + complex(self.instrument.s11(tone))) ** 2
            s21_squared = x_out / x_in * correction
            return np.array([10 * np.log10(s21_squared) + self.guard_band_db])

        values = []
        for tone in tones:
            self.instrument.set_tone(float(tone))
            out, _ = self._read()
            x_out = self.law_out.amplitude_squared(out - zero_out)
            if x_out <= 0:
                raise MeasurementError(f"no detector signal at {tone / 1e6:.0f} MHz")
            values.append(10 * np.log10(x_out / self.incident_v ** 2))
        self.instrument.set_tone(None)
        return np.array(values)

