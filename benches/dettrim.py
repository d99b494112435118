"""Dettrim bench: the production trim through the detector tester, against the |S21| trim."""

import math
import sys

import numpy as np

from benches.common import BenchError, Corner, ROOT, figure, hold_codes, move_to_corner, run
from benches.curves import DETECTOR_FLATNESS, DETECTOR_LAW, write_curve
from benches.detector_runs import detector_transfers
from benches.measure import value_at, worst_in_band
from benches.pdet import LAW_DBM
from simulator.ngspice import NgspiceSession
from trim.detector import (GUARD_BAND_DB, DetectorInstrument, DetectorTester, guard_band_codes,
                           incident_amplitude)
from trim.fixture import TRIM_SUPPLY_V, filter_deck, s_parameters
from trim.measure import MeasurementError, loss_at_tone, passband, pick_nearest
from trim.procedure import (BIAS_CODES, CENTRE_HZ, FREQUENCY_CODES, SWEEP_TONES_HZ, TARGET_LOSS_DB,
                            Tester, trim_filter)

S11_RESIDUAL = 0.01

# A neighbouring frequency code passes where the two |S21| midpoints lie within this of equal
# distance from 2.44 GHz. It is fixed: a window that grew with the measured midpoint error would
# let a one-code slip through.
NEAR_TIE_MHZ = 10.0


class Responses:
    """S21 and S11 of the whole filter over the trim's sweep at 27 C and 1.2 V, one AC run for
    each code pair and state of den, kept for the session."""

    def __init__(self, session):
        self.session = session
        self.runs = 0
        self._cache = {}

    def at(self, fc, bc, den):
        key = (fc, bc, den)
        if key not in self._cache:
            hold_codes(self.session, fc, bc, TRIM_SUPPLY_V)
            self.session.command(f"alter vden dc = {TRIM_SUPPLY_V * den:.6g}")
            tones = SWEEP_TONES_HZ
            self.session.command(f"ac lin {tones.size} {tones[0]:.12g} {tones[-1]:.12g}")
            frequency = self.session.vector("frequency").real
            if frequency.shape != tones.shape or not np.allclose(frequency, tones, rtol=1e-9):
                raise BenchError("the AC run did not give the sweep's tones")
            self._cache[key] = s_parameters(self.session)
            self.session.command("destroy all")
            self.runs += 1
        return self._cache[key]


def tone_index(tone_hz):
    index = np.flatnonzero(np.isclose(SWEEP_TONES_HZ, tone_hz, rtol=1e-9, atol=0.0))
    if index.size != 1:
        raise MeasurementError(f"tone {tone_hz:.6g} Hz is not on the sweep's grid")
    return int(index[0])


class S21Tester(Tester):
    """The production trim's own tester, |S21| with den low, served from the responses."""

    def __init__(self, responses):
        self.responses = responses
        self.codes = None

    def set_codes(self, fc, bc):
        self.codes = (fc, bc)

    def measure_s21_db(self, tones_hz):
        s21, _ = self.responses.at(*self.codes, den=0)
        return np.array([20 * np.log10(abs(s21[tone_index(tone)])) for tone in tones_hz])


class SimulatedDetectors(DetectorInstrument):
    """The tester's view of the part on the bench: the filter's small-signal response with den
    high, each detector's transfer measured on transistors at the corner, and the tester's S11
    with a -40 dB calibration residual in the phase that reads the most loss. vdet_in has runs at
    2.44 GHz alone and reads as not a number at any other tone, which a sweep never reads."""

    def __init__(self, responses, transfers):
        self.responses = responses
        self.transfers = transfers
        self.pins = None
        self.tone = None

    def set_pins(self, fc, bc, den):
        self.pins = (fc, bc, den)

    def set_tone(self, frequency_hz):
        self.tone = frequency_hz

    def read(self):
        zero_out, zero_in = self.transfers.zero
        if self.tone is None:
            return zero_out, zero_in
        s21, s11 = self.responses.at(*self.pins)
        index = tone_index(self.tone)
        incident = incident_amplitude()
        x_out = abs(s21[index] * incident) ** 2
        x_in = abs((1 + s11[index]) * incident) ** 2
        reading_in = math.nan
        if math.isclose(self.tone, CENTRE_HZ, rel_tol=1e-9):
            reading_in = zero_in + self.transfers.reading("in", x_in, self.tone)
        return zero_out + self.transfers.reading("out", x_out, self.tone), reading_in

    def s11(self, frequency_hz):
        _, s11 = self.responses.at(*self.pins)
        true = s11[tone_index(frequency_hz)]
        return true - S11_RESIDUAL * (1 + true) / abs(1 + true)


def s21_bias_search(responses, fc):
    """The |S21| procedure's bias search at one frequency code: the lowest code at 2.5 dB."""
    for code in BIAS_CODES:
        s21, _ = responses.at(fc, code, den=0)
        loss = loss_at_tone(SWEEP_TONES_HZ, 20 * np.log10(np.abs(s21)), CENTRE_HZ)
        if loss <= TARGET_LOSS_DB:
            return code
    return None


def midpoints_mhz(responses, bc, den):
    found = {}
    for code in FREQUENCY_CODES:
        s21, _ = responses.at(code, bc, den)
        band = passband(SWEEP_TONES_HZ, 20 * np.log10(np.abs(s21)))
        if band.complete:
            found[code] = band.midpoint_hz / 1e6
    return found


def frequency_code_ok(chosen, reference, reference_midpoints, window_mhz=NEAR_TIE_MHZ):
    """Same code as the |S21| sweep's pick, or its neighbour where the two |S21| midpoints (MHz)
    lie within `window_mhz` of equal distance from 2.44 GHz."""
    for code in (chosen, reference):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasurementError(f"frequency code {code!r} is not a code")
    if chosen == reference:
        return True
    if abs(chosen - reference) != 1:
        return False
    missing = {chosen, reference} - reference_midpoints.keys()
    if missing:
        raise MeasurementError(f"no |S21| midpoint for codes {sorted(missing)}")
    try:
        distance = {code: abs(float(reference_midpoints[code]) - CENTRE_HZ / 1e6)
                    for code in (chosen, reference)}
    except (TypeError, ValueError):
        raise MeasurementError(f"garbled midpoints {reference_midpoints!r}") from None
    if not all(math.isfinite(value) for value in distance.values()):
        raise MeasurementError(f"garbled midpoints {reference_midpoints!r}")
    return abs(distance[chosen] - distance[reference]) <= window_mhz


def loss_rows_at(session, corner, fc, bc):
    move_to_corner(session, corner, fc, bc)
    session.command("alter vden dc = 0")
    session.command("ac lin 901 0.5g 5g")
    freq = session.vector("frequency").real
    s21, s11 = s_parameters(session)
    s21_db = 20 * np.log10(np.abs(s21))
    band = passband(freq, s21_db)
    figure("fc_mhz", band.midpoint_hz / 1e6)
    figure("bw3db_mhz", band.width_hz / 1e6)
    figure("il_db", -value_at(freq, s21_db, CENTRE_HZ))
    figure("s11_max_db", worst_in_band(freq, 20 * np.log10(np.abs(s11)), 2.40e9, 2.48e9))
    session.command("destroy all")


def write_detector_curves(folder, transfers):
    """Each detector's reading against available power, and the output detector's flatness."""
    _, readings_in = transfers.points["in"]
    _, readings_out = transfers.points["out"]
    if readings_in.size != len(LAW_DBM) or readings_out.size != len(LAW_DBM):
        raise BenchError("the law runs do not match the law's levels")
    write_curve(folder, DETECTOR_LAW, power_dbm=LAW_DBM, rfin_reading_v=readings_in,
                rfout_reading_v=readings_out)
    frequencies, factors = transfers.flatness
    write_curve(folder, DETECTOR_FLATNESS, frequency_hz=frequencies, relative_db=10 * np.log10(factors))


def main():
    corner = Corner.from_environment()
    calibration = detector_transfers(corner)
    figure("law_error_db", calibration.law_error_db)
    figure("flatness_db", calibration.flatness_db)
    figure("gain_rfin_per_v2", calibration.law_in.slope)
    figure("gain_rfout_per_v2", calibration.law_out.slope)
    for port, reading in calibration.operating.items():
        figure(f"reading_{port}_mv", reading * 1e3)
    write_detector_curves(corner.workdir, calibration.transfers)

    deck = filter_deck(corner.header, corner.netlist, ROOT, klu=True)
    with NgspiceSession(deck, corner.workdir, corner.workdir / "dettrim.log") as session:
        responses = Responses(session)

        # the |S21| trim and the detector trim on the same part
        reference = trim_filter(S21Tester(responses))
        tester = DetectorTester(SimulatedDetectors(responses, calibration.transfers),
                                calibration.law_out, calibration.law_in)
        result = trim_filter(tester)
        if result.fc_code is None or reference.fc_code is None:
            raise BenchError(f"a trim held no codes: {result.reason or reference.reason}")
        figure("s21_first_fc_code", reference.first_sweep.pick)
        figure("s21_fc_code", reference.fc_code)
        figure("s21_bc_code", reference.bc_code)
        figure("trim_first_fc_code", result.first_sweep.pick)
        figure("trim_fc_code", result.fc_code)
        figure("trim_bc_code", result.bc_code)
        figure("trim_ok", int(result.ok))
        figure("readings", tester.readings)
        figure("zero_readings", tester.zero_readings)

        # the loss reading at the held codes against the filter's own |S21| in trim mode
        tester.set_codes(result.fc_code, result.bc_code)
        read_db = tester.measure_s21_db([CENTRE_HZ])[0] - tester.guard_band_db
        s21, _ = responses.at(result.fc_code, result.bc_code, den=1)
        figure("loss_reading_error_db", abs(read_db - 20 * np.log10(abs(s21[tone_index(CENTRE_HZ)]))))

        if not result.ok:
            print(f"detector trim failed: {result.reason}", flush=True)

        # The frequency pick against an |S21| sweep at the detector trim's own bias code, since
        # the pick moves with the bias. The midpoint error of the detector sweep against |S21| in
        # normal operation is split into the detectors' own part and den's loading.
        detector_midpoints = {code: band.midpoint_hz / 1e6
                              for code, band in result.second_sweep.bands.items() if band.complete}
        operating = midpoints_mhz(responses, result.bc_code, den=0)
        trim_mode = midpoints_mhz(responses, result.bc_code, den=1)
        s21_pick = pick_nearest({code: value * 1e6 for code, value in operating.items()}, CENTRE_HZ,
                                FREQUENCY_CODES)
        if s21_pick is None:
            raise BenchError(f"the |S21| sweep at bias code {result.bc_code} picks no frequency code")
        figure("s21_fc_code_at_trim_bc", s21_pick)
        compared = {result.fc_code, s21_pick}
        if not compared <= detector_midpoints.keys() & operating.keys() & trim_mode.keys():
            raise BenchError(f"codes {sorted(compared)} lack a midpoint in one of the sweeps")
        figure("midpoint_error_mhz", max(abs(detector_midpoints[code] - operating[code])
                                         for code in compared))
        figure("midpoint_detector_mhz", max(abs(detector_midpoints[code] - trim_mode[code])
                                           for code in compared))
        figure("midpoint_den_mhz", max(abs(trim_mode[code] - operating[code]) for code in compared))
        figure("fc_code_ok", int(frequency_code_ok(result.fc_code, s21_pick, operating)))

        # the held bias code against the |S21| trim's, whose code + 2 the stability rows run
        figure("held_bias_codes_below", reference.bc_code - result.bc_code)

        # the bias code against an |S21| search at the frequency code of its own bias steps
        searched_at = result.first_sweep.pick
        searched = s21_bias_search(responses, searched_at)
        if searched is None:
            raise BenchError(f"no bias code reaches {TARGET_LOSS_DB} dB at fc {searched_at}")
        figure("bias_search_fc_code", searched_at)
        codes = guard_band_codes()
        figure("reference_bc_code", searched)
        figure("guard_band_db", GUARD_BAND_DB)
        figure("guard_band_codes", codes)
        figure("bias_codes_below", searched - result.bc_code)
        figure("bias_code_margin", 2 * codes - (searched - result.bc_code))
        figure("ac_runs", responses.runs)

        loss_rows_at(session, corner, result.fc_code, result.bc_code)
    return 0


if __name__ == "__main__":
    sys.exit(run("dettrim", main))
