"""Short transient runs of antq_pdet alone, and the detector transfers that the tester sees."""

import math
from dataclasses import dataclass, field

import numpy as np

from benches.common import BenchError, includes
from benches.measure import tone_amplitude
from simulator.ngspice import NgspiceSession, analysis_temperatures
from trim.detector import DetectorLaw
from trim.fixture import TRIM_SUPPLY_V, TRIM_TEMPERATURE_C
from trim.measure import MeasurementError

PDET = "xdet rfin rfout den vdet_in vdet_out vdet_ref vdd 0 antq_pdet"
RUN = 300e-9
AVERAGED = 100e-9
LAW_LEVELS_DBM = (-35.0, -30.0, -25.0, -20.0, -15.0)
FLATNESS_HZ = (1.6e9, 2.44e9, 3.4e9)
FLATNESS_DBM = -25.0
CENTRE_HZ = 2.44e9


def pdet_deck(corner, port, power_dbm, frequency_hz, netlist_lines=None):
    """antq_pdet alone at 27 C and 1.2 V, den high, each port through 50 ohm, one of them driven
    by a tone of available power `power_dbm` (None: both quiet), the readings into a voltmeter."""
    drive = {"rfin": 0.0, "rfout": 0.0}
    if power_dbm is not None:
        drive[port] = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    lines = ["* antq_pdet alone", *(netlist_lines or includes(corner)),
             f".temp {TRIM_TEMPERATURE_C:g}",
             f"Vsup vdd 0 dc {TRIM_SUPPLY_V:g}",
             f"Vden den 0 dc {TRIM_SUPPLY_V:g}"]
    for name, amplitude in drive.items():
        lines += [f"Vs{name} s{name} 0 dc 0 sin(0 {amplitude:.6g} {frequency_hz:.9g})",
                  f"Rs{name} s{name} {name} 50"]
    lines += [f"Rm{name} {name} 0 10meg" for name in ("vdet_in", "vdet_out", "vdet_ref")]
    lines += [PDET, ".option method=gear reltol=1e-4", ".end"]
    return "\n".join(lines) + "\n"


def detector_run(corner, port, power_dbm, frequency_hz, name):
    """(peak amplitude at the port, vdet_out - vdet_ref, vdet_in - vdet_ref) averaged over the
    last 100 ns of a 300 ns tone, in a fresh session from the operating point."""
    deck = pdet_deck(corner, port, power_dbm, frequency_hz)
    with NgspiceSession(deck, corner.workdir, corner.workdir / f"{name}.log") as session:
        session.command(f"save v({port}) v(vdet_in) v(vdet_out) v(vdet_ref)")
        lines = session.command(f"tran 10p {RUN:g} 0 20p")
        if analysis_temperatures(lines) != [TRIM_TEMPERATURE_C]:
            raise BenchError(f"{name}: ran at TEMP {analysis_temperatures(lines)}, not 27 C")
        time = session.vector("time").real
        window = time >= RUN - AVERAGED
        if np.count_nonzero(window) < 100:
            raise BenchError(f"{name}: too few points in the averaging window")
        reference = session.vector("v(vdet_ref)").real[window]
        readings = [float(np.mean(session.vector(f"v({node})").real[window] - reference))
                    for node in ("vdet_out", "vdet_in")]
        amplitude = 0.0
        if power_dbm is not None:
            amplitude = tone_amplitude(time, session.vector(f"v({port})").real, frequency_hz,
                                       RUN - AVERAGED, RUN)
    return amplitude, readings[0], readings[1]


@dataclass
class Transfers:
    """Each detector's reading above its zero against the squared port amplitude x, measured at
    2.44 GHz, with its relative flatness over the sweep, and the law fitted to the same points."""

    zero: tuple
    points: dict = field(default_factory=dict)
    flatness: dict = field(default_factory=dict)

    def __post_init__(self):
        for which in ("out", "in"):
            x, readings = self.points[which]
            if x.size < 2 or np.any(np.diff(x) <= 0) or np.any(readings / readings[0] <= 0):
                raise MeasurementError(f"{which} detector: calibration points are not monotonic")
        self.law_out = DetectorLaw.fit(np.sqrt(self.points["out"][0]), self.points["out"][1])
        self.law_in = DetectorLaw.fit(np.sqrt(self.points["in"][0]), self.points["in"][1])

    @property
    def flatness_db(self):
        """Largest departure of the output detector's reading per squared amplitude over the
        sweep from its value at 2.44 GHz, in dB."""
        return float(np.max(np.abs(10 * np.log10(self.flatness["out"][1]))))

    @property
    def law_error_db(self):
        """Worst error of the fitted law at its own points, in dB of the squared amplitude."""
        worst = 0.0
        for which, law in (("out", self.law_out), ("in", self.law_in)):
            x, readings = self.points[which]
            fitted = np.array([law.amplitude_squared(reading) for reading in readings])
            worst = max(worst, float(np.max(np.abs(10 * np.log10(fitted / x)))))
        return worst

    def reading(self, which, x, frequency_hz):
        """The transistor reading: log-log interpolation between the points, square law below
        the lowest, the last segment's slope above the highest, scaled by the flatness."""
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
        frequencies, factors = self.flatness[which]
        if not frequencies[0] <= frequency_hz <= frequencies[-1]:
            raise MeasurementError(f"{frequency_hz:g} Hz lies outside the detector's flatness runs")
        return value * float(np.interp(frequency_hz, frequencies, factors))


def detector_transfers(corner):
    """Law and flatness of both detectors from short runs at the corner's process and passives,
    at 27 C and 1.2 V: a zero, five levels at 2.44 GHz and three tones at one level, each port."""
    _, *zero = detector_run(corner, "rfin", None, CENTRE_HZ, "pdet_zero")
    points, flatness = {}, {}
    for port, which, column in (("rfout", "out", 1), ("rfin", "in", 2)):
        x, readings = [], []
        for level in LAW_LEVELS_DBM:
            run = detector_run(corner, port, level, CENTRE_HZ, f"pdet_{which}_{level:g}dbm")
            x.append(run[0] ** 2)
            readings.append(run[column] - zero[column - 1])
        points[which] = (np.array(x), np.array(readings))

        factors = []
        for frequency in FLATNESS_HZ:
            run = detector_run(corner, port, FLATNESS_DBM, frequency,
                               f"pdet_{which}_{frequency / 1e9:g}ghz")
            # reading per squared amplitude, against its value at 2.44 GHz
            factors.append((run[column] - zero[column - 1]) / run[0] ** 2)
        factors = np.array(factors)
        centre = factors[list(FLATNESS_HZ).index(CENTRE_HZ)]
        flatness[which] = (np.array(FLATNESS_HZ), factors / centre)
    return Transfers(tuple(zero), points, flatness)
