"""Detector pair bench: antq_pdet alone between 50 ohm ports, in transient and small signal."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from benches.common import BenchError, Corner, figure, run
from benches.measure import MeasureError, tone_amplitude
from benches.pdet_measure import (available_power_w, held_out_fit, loading_error_db, match_db,
                                  noise_error_db, ratio_error_db, reading_variance, settled_mean,
                                  settled_value, settling_time, window_mean)
from simulator.ngspice import NgspiceSession, SpiceError, analysis_temperatures
from trim.fixture import TRIM_SUPPLY_V, TRIM_TEMPERATURE_C

SOURCE_OHM = 50.0
TONE_HZ = 2.44e9
PORTS = ("rfin", "rfout")

# each vdet pin carries the voltmeter's input and its wiring
LOAD_F = 1e-12

# tester's operating point: -20 dBm at rfin, rfout about 2.5 dB below
OPERATING_DBM = {"rfin": -20.0, "rfout": -22.5}

# law: every level at each port alone, the operating points among them; the law is fitted
# without rfout's operating level and checked there
LAW_DBM = (-35.0, -30.0, -25.0, -22.5, -20.0, -15.0)
LAW_TERMS = 3
LEFT_OUT_DBM = -22.5
FLATNESS_HZ = (1.6e9, 2.0e9, 2.9e9, 3.4e9)
MATCH_DBM = -20.0

# The two readings of the match run settle together, so their ratio settles long before either
# does: at tt and ss_cold it stands within 2e-5 dB of its 300 ns value from 100 ns on, where each
# reading is still 1 to 3 % short. The run stops at 200 ns, and the ratio over the last window
# must agree with the window before within 0.0005 dB, 2 % of the match row.
MATCH_RUN = 200e-9
MATCH_TOLERANCE_DB = 5e-4

# transient: a fixed number of steps a period, so that every tone is integrated alike
POINTS_PER_PERIOD = 64
RAMP = 1e-9
RUN = 300e-9
WINDOW = 20e-9

# Tone step and supply current. At ss_cold, the slowest corner, a reading is within 1e-4 of its
# final value 260 ns after the tone starts (a 300 ns run of the match tones), so the step run's
# final window begins 300 ns after the step.
STEP_START = 10e-9
STEP_RUN = 360e-9
STEP_FINAL = 50e-9
STEP_TOLERANCE = 10 ** (0.01 / 10) - 1
DEN_FALL = 150e-9
# the tester reads 1 us after den rises
DEN_RISE = 50e-9
RISE_RUN = DEN_RISE + 1.1e-6
CURRENT_RUN = 300e-9
CURRENT_WINDOW = 50e-9

# The voltmeter integrates a reading over its aperture and takes the zero in the aperture
# before it, so a flicker density K/f gives a variance of 4 ln 2 K whatever the aperture.
APERTURE = 1e-3
NOISE_SPAN = (0.1, 1e7)

# port reflection allowed at 2.44 GHz by the specification's -9 dB
REFLECTION = 10 ** (-9 / 20)


@dataclass(frozen=True)
class Readings:
    """DC readings against vdet_ref (V), each port's peak voltage (V) and the supply current (A),
    and the readings at the run's start, before the tone, which are the zero (V)."""
    vdet_in: float
    vdet_out: float
    amplitude_in: float
    amplitude_out: float
    supply: float
    zero_in: float = 0.0
    zero_out: float = 0.0


def open_circuit_peak(dbm):
    return float(np.sqrt(8 * SOURCE_OHM * available_power_w(dbm)))


def detector_deck(corner, amplitudes=(0.0, 0.0), frequency_hz=TONE_HZ, tone_start=0.0,
                  temperature_c=TRIM_TEMPERATURE_C, supply_v=TRIM_SUPPLY_V, den="high",
                  ac_port=None, save=True):
    """antq_pdet with each port driven through 50 ohm and terminated in 50 ohm, the filter's
    port at match. den is "high", "low", "fall" (at DEN_FALL) or "rise" (at DEN_RISE), with
    1 ns edges."""
    lines = [
        "* antq_pdet between 50 ohm ports",
        f".include {corner.header}",
        f".temp {temperature_c:g}",
        f".include {corner.netlist}",
        # readings of microvolts on nodes near 0.4 V need tighter tolerances than the header's
        ".option method=gear reltol=1e-6 vntol=1e-8",
        "",
        f"Vsup vdd 0 {supply_v:g}",
    ]
    level = {"high": f"{supply_v:g}", "low": "0",
             "fall": f"pwl(0 {supply_v:g} {DEN_FALL:g} {supply_v:g} {DEN_FALL + 1e-9:g} 0)",
             "rise": f"pwl(0 0 {DEN_RISE:g} 0 {DEN_RISE + 1e-9:g} {supply_v:g})"}
    if den not in level:
        raise BenchError(f"den must be high, low, fall or rise, not {den!r}")
    lines.append(f"Vden den 0 {level[den]}")

    for port, amplitude in zip(PORTS, amplitudes):
        ac = 1 if ac_port == port else 0
        lines += [
            f"Vac_{port} ac_{port} 0 dc 0 ac {ac}",
            f"Btone_{port} tone_{port} ac_{port} v = {amplitude:.9g} * sin(2 * pi * {frequency_hz:.9g}"
            f" * (time - {tone_start:g})) * min(max((time - {tone_start:g}) / {RAMP:g}, 0), 1)",
            f"Rsrc_{port} tone_{port} {port} {SOURCE_OHM:g}",
            f"Rterm_{port} {port} 0 {SOURCE_OHM:g}",
            f"Vpin_{port} {port} pin_{port} 0",
        ]
    lines += [f"Cload_{name} {name} 0 {LOAD_F:g}" for name in ("vdet_in", "vdet_out", "vdet_ref")]
    lines += ["", "xdut pin_rfin pin_rfout den vdet_in vdet_out vdet_ref vdd 0 antq_pdet"]
    if save:
        lines.append(".save v(rfin) v(rfout) v(vdet_in) v(vdet_out) v(vdet_ref) i(vsup)")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def check_temperature(lines, temperature_c):
    temperatures = analysis_temperatures(lines)
    if not temperatures or any(abs(t - temperature_c) > 1e-6 for t in temperatures):
        raise SpiceError(f"analysis ran at TEMP {temperatures or 'unknown'}, not {temperature_c:g} C")


def transient(corner, deck, name, stop, period, temperature_c):
    """One transient in a fresh session, since transients drift within one session."""
    step = period / POINTS_PER_PERIOD
    with NgspiceSession(deck, corner.workdir, corner.workdir / f"{name}.log") as session:
        check_temperature(session.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"), temperature_c)
        return {vector: session.vector(vector).real
                for vector in ("time", "v(rfin)", "v(rfout)", "v(vdet_in)", "v(vdet_out)",
                               "v(vdet_ref)", "i(vsup)")}


def tone_readings(corner, tones, frequency_hz=TONE_HZ, name=None):
    """DC readings at 27 C and 1.2 V with tones of the given available power (dBm) at
    some ports, e.g. {"rfin": -20}; no tone gives the zero reading."""
    unknown = set(tones) - set(PORTS)
    if unknown:
        raise BenchError(f"no port {sorted(unknown)}")
    amplitudes = [open_circuit_peak(tones[port]) if port in tones else 0.0 for port in PORTS]
    if name is None:
        levels = "_".join(f"{port}{tones[port]:g}" for port in PORTS if port in tones)
        name = f"tone_{levels}_{frequency_hz / 1e9:g}g" if tones else "zero"
    deck = detector_deck(corner, amplitudes, frequency_hz)
    waves = transient(corner, deck, name, RUN, 1 / frequency_hz, TRIM_TEMPERATURE_C)
    time = waves["time"]

    # The run starts at the operating point with the tone off, so its first value is the zero
    # (within 0.2 nV of a quiet run's at ss_cold); a reading must have settled to 1e-4 of its step.
    def reading(node):
        difference = waves[f"v({node})"] - waves["v(vdet_ref)"]
        step = window_mean(time, difference, time[-1] - WINDOW, time[-1]) - difference[0]
        return settled_mean(time, difference, WINDOW, 1e-4 * abs(step) + 2e-8, name=f"{name} {node}")

    def zero(node):
        return float(waves[f"v({node})"][0] - waves["v(vdet_ref)"][0])

    def amplitude(port):
        if port not in tones:
            return 0.0
        return tone_amplitude(time, waves[f"v({port})"], frequency_hz, time[-1] - WINDOW, time[-1])

    supply = -window_mean(time, waves["i(vsup)"], time[-1] - WINDOW, time[-1])
    return Readings(reading("vdet_in"), reading("vdet_out"), amplitude("rfin"), amplitude("rfout"), supply,
                    zero("vdet_in"), zero("vdet_out"))


def detector_readings(corner, port, power_dbm, frequency_hz=TONE_HZ):
    """Readings with one tone at one port."""
    return tone_readings(corner, {port: power_dbm}, frequency_hz)


def own_reading(readings, port):
    """A detector's reading less the run's own zero, and its port's squared peak voltage."""
    if port == "rfin":
        return readings.vdet_in - readings.zero_in, readings.amplitude_in ** 2
    return readings.vdet_out - readings.zero_out, readings.amplitude_out ** 2


def law_points(corner, levels=LAW_DBM):
    """Squared peak port voltage and zero-corrected reading of each detector at each level, one
    port driven at a time, and the zero readings (vdet_out, vdet_in) of the first run."""
    points, zero = {}, None
    for port in PORTS:
        runs = [detector_readings(corner, port, level) for level in levels]
        zero = zero or (runs[0].zero_out, runs[0].zero_in)
        found = [own_reading(run, port)[::-1] for run in runs]
        points[port] = tuple(np.array(column) for column in zip(*found))
    return points, zero


def detector_laws(points):
    """Each detector's law, fitted without the left-out level, and the loss reading's worst
    error over every pairing of an input level with an output level, that level included."""
    left_out = LAW_DBM.index(LEFT_OUT_DBM)
    fits = {port: held_out_fit(*points[port], left_out, LAW_TERMS, name=f"law of {port}")
            for port in PORTS}
    error = ratio_error_db(fits["rfin"][1], fits["rfout"][1])
    return {port: fits[port][0] for port in PORTS}, error


def operating_readings(points):
    """Each detector's reading at the tester's operating point."""
    return {port: points[port][1][LAW_DBM.index(OPERATING_DBM[port])] for port in PORTS}


def match(corner):
    """The ratio error with the same tone at both ports, and the zero readings (vdet_in, vdet_out)
    at the run's start."""
    amplitudes = [open_circuit_peak(MATCH_DBM) for _ in PORTS]
    deck = detector_deck(corner, amplitudes, TONE_HZ)
    waves = transient(corner, deck, "match", MATCH_RUN, 1 / TONE_HZ, TRIM_TEMPERATURE_C)
    time = waves["time"]
    differences = {port: waves[f"v({node})"] - waves["v(vdet_ref)"]
                   for port, node in zip(PORTS, ("vdet_in", "vdet_out"))}

    def ratio(end):
        gains = []
        for port in PORTS:
            reading = window_mean(time, differences[port], end - WINDOW, end) - differences[port][0]
            amplitude = tone_amplitude(time, waves[f"v({port})"], TONE_HZ, end - WINDOW, end)
            gains += [reading, amplitude ** 2]
        return match_db(*gains)

    settled = settled_value(ratio, time[-1], WINDOW, MATCH_TOLERANCE_DB, name="match ratio (dB)")
    return settled, tuple(float(differences[port][0]) for port in PORTS)


def flatness_points(corner, points):
    """vdet_out's reading and rfout's squared peak voltage at each tone of the flatness sweep,
    rfout alone at its operating level; 2.44 GHz comes from the law's run."""
    level = LAW_DBM.index(OPERATING_DBM["rfout"])
    found = {TONE_HZ: (points["rfout"][1][level], points["rfout"][0][level])}
    for frequency in FLATNESS_HZ:
        found[frequency] = own_reading(detector_readings(corner, "rfout", OPERATING_DBM["rfout"],
                                                         frequency), "rfout")
    frequencies = np.array(sorted(found))
    readings, powers = (np.array(column) for column in zip(*(found[f] for f in frequencies)))
    return frequencies, readings, powers


def settling(corner, deck, name, start, stop):
    """Time from `start` until both readings stay within 0.01 dB of their final values."""
    waves = transient(corner, deck, name, stop, 1 / TONE_HZ, TRIM_TEMPERATURE_C)
    return max(settling_time(waves["time"], waves[f"v({node})"] - waves["v(vdet_ref)"], start,
                             1 / TONE_HZ, STEP_TOLERANCE, STEP_FINAL, name=f"{name} {node}")
               for node in ("vdet_in", "vdet_out"))


def step_response(corner):
    """Settling after both tones start."""
    amplitudes = [open_circuit_peak(OPERATING_DBM[port]) for port in PORTS]
    deck = detector_deck(corner, amplitudes, TONE_HZ, tone_start=STEP_START)
    return settling(corner, deck, "step", STEP_START, STEP_RUN)


def rise_response(corner):
    """Settling after den rises with both tones already on. With den low every node of the
    pair sits at vss, so the step is the whole reading."""
    amplitudes = [open_circuit_peak(OPERATING_DBM[port]) for port in PORTS]
    deck = detector_deck(corner, amplitudes, TONE_HZ, den="rise")
    return settling(corner, deck, "rise", DEN_RISE, RISE_RUN)


def supply_currents(corner):
    """Supply current with den high, then after den falls, at the corner's supply and temperature."""
    deck = detector_deck(corner, temperature_c=corner.temp, supply_v=corner.vdd, den="fall")
    waves = transient(corner, deck, "current", CURRENT_RUN, 1 / TONE_HZ, corner.temp)
    time, supply = waves["time"], -waves["i(vsup)"]
    high = window_mean(time, supply, DEN_FALL - CURRENT_WINDOW, DEN_FALL)
    low = window_mean(time, supply, CURRENT_RUN - CURRENT_WINDOW, CURRENT_RUN)
    return high, low


def port_admittances(corner):
    """Admittance into each port at 2.44 GHz with den high and with den low, at 27 C and 1.2 V."""
    found = {}
    for den in ("high", "low"):
        for port in PORTS:
            deck = detector_deck(corner, den=den, ac_port=port, save=False)
            with NgspiceSession(deck, corner.workdir, corner.workdir / f"ac_{port}_{den}.log") as session:
                check_temperature(session.command(f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}"), TRIM_TEMPERATURE_C)
                current = session.vector(f"i(vpin_{port})")[0]
                voltage = session.vector(f"v({port})")[0]
            found[port, den] = complex(current / voltage)
    return found


def noise_variances(corner):
    """Variance of each reading less its zero, and of vdet_out - vdet_in, from .noise at 27 C
    and 1.2 V with den high and no tone."""
    deck = detector_deck(corner, ac_port="rfin", save=False)
    outputs = {"out": "v(vdet_out,vdet_ref)", "in": "v(vdet_in,vdet_ref)", "between": "v(vdet_out,vdet_in)"}
    variances = {}
    with NgspiceSession(deck, corner.workdir, corner.workdir / "noise.log") as session:
        for key, output in outputs.items():
            lines = session.command(f"noise {output} vac_rfin dec 20 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}")
            check_temperature(lines, TRIM_TEMPERATURE_C)
            frequency = session.vector("noise1.frequency").real
            density = session.vector("noise1.onoise_spectrum").real ** 2
            variances[key] = reading_variance(frequency, density, APERTURE)
            session.command("destroy all")
    return variances


def main():
    corner = Corner.from_environment()
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # a mismatch sample needs only its ratio error
    ratio, zero = match(corner)
    figure("zero_in_mv", zero[0] * 1e3)
    figure("zero_out_mv", zero[1] * 1e3)
    figure("match_db", abs(ratio))
    if sample:
        return 0

    figure("step_ns", step_response(corner) * 1e9)
    figure("den_rise_ns", rise_response(corner) * 1e9)

    high, low = supply_currents(corner)
    figure("current_high_ua", high * 1e6)
    figure("current_low_na", low * 1e9)

    admittances = port_admittances(corner)
    omega = 2 * np.pi * TONE_HZ
    figure("load_ff", max(admittances[key].imag / omega for key in admittances) * 1e15)
    loading = loading_error_db([admittances[port, "high"] for port in PORTS],
                               [admittances[port, "low"] for port in PORTS], REFLECTION)
    figure("loading_db", loading)

    # the tester's own tones, both at once
    operating = tone_readings(corner, OPERATING_DBM, name="operating")
    reading_in = own_reading(operating, "rfin")[0]
    reading_out = own_reading(operating, "rfout")[0]
    figure("reading_rfin_mv", reading_in * 1e3)
    figure("reading_rfout_mv", reading_out * 1e3)
    variances = noise_variances(corner)
    noise = noise_error_db(variances["out"], variances["in"], variances["between"], reading_out, reading_in)
    print(f"reading noise estimated from .noise, {APERTURE * 1e3:g} ms aperture less a zero of "
          f"the same aperture", flush=True)
    figure("noise_out_uv", np.sqrt(variances["out"]) * 1e6)
    figure("noise_db", noise)
    return 0


def guarded():
    try:
        return main()
    except (MeasureError, SpiceError) as error:
        raise BenchError(str(error)) from None


if __name__ == "__main__":
    sys.exit(run("pdet", guarded))
