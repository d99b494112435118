"""Detector pair bench: antq_pdet alone between 50 ohm ports, in transient and small signal."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from benches.common import BenchError, Corner, figure, run
from benches.measure import MeasureError, tone_amplitude
from benches.pdet_measure import (available_power_w, fit_law, flatness_db, law_residuals_db,
                                  loading_error_db, match_db, noise_error_db, ratio_error_db,
                                  reading_variance, settled_mean, settling_time, window_mean)
from simulator.ngspice import NgspiceSession, SpiceError, analysis_temperatures
from trim.fixture import TRIM_SUPPLY_V, TRIM_TEMPERATURE_C

SOURCE_OHM = 50.0
TONE_HZ = 2.44e9
PORTS = ("rfin", "rfout")

# each vdet pin carries the voltmeter's input and its wiring
LOAD_F = 1e-12

# tester's operating point: -20 dBm at rfin, rfout about 2.5 dB below
OPERATING_DBM = {"rfin": -20.0, "rfout": -22.5}

# law: every level at each port alone, the operating points among them
LAW_DBM = (-35.0, -30.0, -25.0, -22.5, -20.0, -15.0)
LAW_TERMS = 3
FLATNESS_HZ = (1.6e9, 2.0e9, 2.9e9, 3.4e9)
MATCH_DBM = -20.0

# transient: a fixed number of steps a period, so that every tone is integrated alike
POINTS_PER_PERIOD = 64
RAMP = 1e-9
RUN = 300e-9
WINDOW = 20e-9

# tone step and supply current
STEP_START = 50e-9
STEP_RUN = 450e-9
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
    """DC readings against vdet_ref (V), each port's peak voltage (V) and the supply current (A)."""
    vdet_in: float
    vdet_out: float
    amplitude_in: float
    amplitude_out: float
    supply: float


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

    # The run starts at the operating point, so its first value is the zero; a reading must
    # have settled to 1e-4 of its step.
    def reading(node):
        difference = waves[f"v({node})"] - waves["v(vdet_ref)"]
        step = window_mean(time, difference, time[-1] - WINDOW, time[-1]) - difference[0]
        return settled_mean(time, difference, WINDOW, 1e-4 * abs(step) + 2e-8, name=f"{name} {node}")

    def amplitude(port):
        if port not in tones:
            return 0.0
        return tone_amplitude(time, waves[f"v({port})"], frequency_hz, time[-1] - WINDOW, time[-1])

    supply = -window_mean(time, waves["i(vsup)"], time[-1] - WINDOW, time[-1])
    return Readings(reading("vdet_in"), reading("vdet_out"), amplitude("rfin"), amplitude("rfout"), supply)


def detector_readings(corner, port, power_dbm, frequency_hz=TONE_HZ):
    """Readings with one tone at one port, for other benches' own short law runs.
    The zero reading (tone_readings(corner, {})) must still be subtracted."""
    return tone_readings(corner, {port: power_dbm}, frequency_hz)


def own_reading(readings, port, zero):
    """A detector's zero-corrected reading and its port's squared peak voltage."""
    if port == "rfin":
        return readings.vdet_in - zero.vdet_in, readings.amplitude_in ** 2
    return readings.vdet_out - zero.vdet_out, readings.amplitude_out ** 2


def law_points(corner, zero, levels=LAW_DBM):
    """Squared peak port voltage and zero-corrected reading of each detector at each level,
    one port driven at a time."""
    points = {}
    for port in PORTS:
        found = [own_reading(detector_readings(corner, port, level), port, zero)[::-1] for level in levels]
        points[port] = tuple(np.array(column) for column in zip(*found))
    return points


def operating_readings(points):
    """Each detector's reading at the tester's operating point."""
    return {port: points[port][1][LAW_DBM.index(OPERATING_DBM[port])] for port in PORTS}


def match(corner, zero):
    readings = tone_readings(corner, {port: MATCH_DBM for port in PORTS}, name="match")
    return match_db(readings.vdet_in - zero.vdet_in, readings.amplitude_in ** 2,
                    readings.vdet_out - zero.vdet_out, readings.amplitude_out ** 2)


def flatness(corner, zero, points):
    """Spread of vdet_out's reading per squared port voltage over frequency, rfout alone at
    its operating level; 2.44 GHz comes from the law's run."""
    level = LAW_DBM.index(OPERATING_DBM["rfout"])
    gains = [(points["rfout"][1][level], points["rfout"][0][level])]
    for frequency in FLATNESS_HZ:
        readings = detector_readings(corner, "rfout", OPERATING_DBM["rfout"], frequency)
        gains.append(own_reading(readings, "rfout", zero))
    return flatness_db(*zip(*gains))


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

    zero = tone_readings(corner, {})
    figure("zero_in_mv", zero.vdet_in * 1e3)
    figure("zero_out_mv", zero.vdet_out * 1e3)

    # a mismatch sample needs only its ratio error
    ratio = match(corner, zero)
    figure("match_db", abs(ratio))
    if sample:
        return 0

    points = law_points(corner, zero)
    laws = {port: fit_law(*points[port], terms=LAW_TERMS, name=f"law of {port}") for port in PORTS}
    residuals = {port: law_residuals_db(laws[port], *points[port]) for port in PORTS}
    law_error = ratio_error_db(residuals["rfin"], residuals["rfout"])
    operating = operating_readings(points)
    figure("law_error_db", law_error)
    for port in PORTS:
        figure(f"gain_{port}_per_v2", laws[port].coefficients[0])
        figure(f"reading_{port}_mv", operating[port] * 1e3)

    figure("flatness_db", flatness(corner, zero, points))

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

    variances = noise_variances(corner)
    noise = noise_error_db(variances["out"], variances["in"], variances["between"],
                           operating["rfout"], operating["rfin"])
    print(f"reading noise estimated from .noise, {APERTURE * 1e3:g} ms aperture less a zero of "
          f"the same aperture", flush=True)
    figure("noise_out_uv", np.sqrt(variances["out"]) * 1e6)
    figure("noise_db", noise)

    figure("error_sum_db", law_error + abs(ratio) + loading + noise)
    return 0


def guarded():
    try:
        return main()
    except (MeasureError, SpiceError) as error:
        raise BenchError(str(error)) from None


if __name__ == "__main__":
    sys.exit(run("pdet", guarded))
