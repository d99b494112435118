"""The detector transfers that the tester sees, from the pdet bench's own law and flatness runs."""

import math
from dataclasses import dataclass, field

import numpy as np

from benches.common import BenchError
from benches.measure import MeasureError
from benches.pdet import TONE_HZ, detector_laws, flatness_points, law_points, operating_readings
from benches.pdet_measure import flatness_db
from simulator.ngspice import SpiceError
from trim.measure import MeasurementError


@dataclass
class Transfers:
    """Each detector's reading above its zero against the squared port amplitude x, measured at
    2.44 GHz, and the output detector's reading per x over the sweep against 2.44 GHz."""

    zero: tuple
    points: dict = field(default_factory=dict)
    flatness: tuple = ()

    def __post_init__(self):
        for which in ("out", "in"):
            x, readings = self.points[which]
            if x.size < 2 or np.any(np.diff(x) <= 0) or np.any(readings / readings[0] <= 0):
                raise MeasurementError(f"{which} detector: calibration points are not monotonic")
        frequencies, factors = self.flatness
        if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or np.any(factors <= 0):
            raise MeasurementError("output detector: flatness points are not usable")

    def reading(self, which, x, frequency_hz):
        """The transistor reading: log-log interpolation between the points, square law below
        the lowest, the last segment's slope above the highest. The output detector's reading
        is scaled by its flatness; the input detector is only read at 2.44 GHz."""
        points_x, readings = self.points[which]
        log_x, log_r = np.log(points_x), np.log(np.abs(readings))
        sign = np.sign(readings[0])
        if x <= 0:
            raise MeasurementError(f"squared amplitude {x!r} at the {which} detector")
        if x <= points_x[0]:
            value = readings[0] * x / points_x[0]
        else:
            slope = (log_r[-1] - log_r[-2]) / (log_x[-1] - log_x[-2])
            if x >= points_x[-1]:
                value = sign * math.exp(log_r[-1] + slope * (math.log(x) - log_x[-1]))
            else:
                value = sign * math.exp(float(np.interp(math.log(x), log_x, log_r)))
        if which == "in":
            if not math.isclose(frequency_hz, TONE_HZ, rel_tol=1e-9):
                raise MeasurementError(f"the input detector has no run at {frequency_hz:g} Hz")
            return value
        frequencies, factors = self.flatness
        if not frequencies[0] <= frequency_hz <= frequencies[-1]:
            raise MeasurementError(f"{frequency_hz:g} Hz lies outside the detector's flatness runs")
        return value * float(np.interp(frequency_hz, frequencies, factors))


@dataclass
class Calibration:
    """What the trim takes from the detector runs, and the figures its rows judge."""

    transfers: Transfers
    law_out: object
    law_in: object
    law_error_db: float
    flatness_db: float
    operating: dict


def detector_transfers(corner):
    """Law and flatness of both detectors from the pdet bench's runs at the corner's process
    and passives, 27 C and 1.2 V: six levels at 2.44 GHz at each port alone, and four more
    tones at rfout's operating level."""
    try:
        points, zero = law_points(corner)
        laws, law_error = detector_laws(points)
        frequencies, readings, powers = flatness_points(corner, points)
        spread = flatness_db(readings, powers)
    except (MeasureError, SpiceError) as error:
        raise BenchError(str(error)) from None

    gains = readings / powers
    centre = gains[list(frequencies).index(TONE_HZ)]
    transfers = Transfers(zero, {"out": points["rfout"], "in": points["rfin"]},
                          (frequencies, gains / centre))
    return Calibration(transfers, laws["rfout"], laws["rfin"], law_error, spread,
                       operating_readings(points))
