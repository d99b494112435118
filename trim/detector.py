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
    """A detector's reading above its zero against the squared peak voltage x at its port, a
    polynomial through the origin (c1 x + c2 x^2 + c3 x^3) fitted to calibration runs up to
    x = full_scale."""

    coefficients: tuple
    full_scale: float = math.inf

    def __post_init__(self):
        values = tuple(float(value) for value in self.coefficients)
        if not values or not all(math.isfinite(value) for value in values) or values[0] == 0:
            raise MeasurementError(f"detector law {self.coefficients!r} is not usable")
        object.__setattr__(self, "coefficients", values)

    @property
    def slope(self):
        return self.coefficients[0]

    def reading(self, amplitude_squared):
        x = np.asarray(amplitude_squared, dtype=float)
        return sum(c * x ** (k + 1) for k, c in enumerate(self.coefficients))

    def amplitude_squared(self, reading):
        """x for a reading above the zero, by bisection up to twice the calibrated full scale,
        where the law must rise. A reading of the wrong sign or past that range fails."""
        reading = float(reading)
        if not math.isfinite(reading):
            raise MeasurementError(f"reading {reading!r} is not a number")
        if reading / self.slope < 0:
            raise MeasurementError(f"reading {reading:.4g} V has the wrong sign for a slope of "
                                   f"{self.slope:.4g} V/V^2")
        if len(self.coefficients) == 1:
            return reading / self.slope
        target = reading / self.slope
        high = 2 * self.full_scale if math.isfinite(self.full_scale) else 4 * abs(target) + 1.0
        grid = np.linspace(0, high, 201)
        relative = self.reading(grid) / self.slope
        if np.any(np.diff(relative) <= 0):
            raise MeasurementError("the detector law does not rise over its calibrated range")
        if target > relative[-1]:
            raise MeasurementError(f"reading {reading:.4g} V lies beyond the detector law")
        low, high = 0.0, high
        for _ in range(80):
            middle = 0.5 * (low + high)
            if float(self.reading(middle)) / self.slope < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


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


def _checked_reading(values, both=True):
    try:
        out, into = (float(value) for value in values)
    except (TypeError, ValueError):
        raise MeasurementError(f"garbled detector reading {values!r}") from None
    if not math.isfinite(out) or (both and not math.isfinite(into)):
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

    def _read(self, both=True):
        self.readings += 1
        return _checked_reading(self.instrument.read(), both)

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
            # a sweep reads vdet_out alone, whatever vdet_in shows
            self.instrument.set_tone(float(tone))
            out, _ = self._read(both=False)
            x_out = self.law_out.amplitude_squared(out - zero_out)
            if x_out <= 0:
                raise MeasurementError(f"no detector signal at {tone / 1e6:.0f} MHz")
            values.append(10 * np.log10(x_out / self.incident_v ** 2))
        self.instrument.set_tone(None)
        return np.array(values)

