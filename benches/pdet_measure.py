"""Figures of the detector pair: DC readings, its law, settling, loading and reading noise."""

import numpy as np

from benches.measure import MeasureError
from trim.detector import DetectorLaw
from trim.measure import MeasurementError

DB_PER_NEPER = 10 / np.log(10)


def _series(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 2:
        raise MeasureError(f"{name}: {len(time)} times against {values.shape} values")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite input")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: times do not increase")
    return time, values


def window_mean(time, values, start, stop, name="window_mean"):
    """Time average over [start, stop], which must lie inside the run."""
    time, values = _series(time, values, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: window {start:g} to {stop:g} s is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    wave = np.interp(grid, time, values)
    return float(np.trapezoid(wave, grid) / (stop - start))


def settled_mean(time, values, window, tolerance, name="settled_mean"):
    """Mean over the last `window` seconds of the run, checked against the window before it.
    A reading still moving by more than `tolerance` (volts) fails, so a run that is too short
    for its load never passes as a reading."""
    time, values = _series(time, values, name)
    stop = time[-1]
    last = window_mean(time, values, stop - window, stop, name)
    before = window_mean(time, values, stop - 2 * window, stop - window, name)
    if abs(last - before) > tolerance:
        raise MeasureError(f"{name}: still moving, {before:.6g} V then {last:.6g} V")
    return last


def settled_value(value_at, end, window, tolerance, name="settled_value"):
    """A figure taken over the window that ends at `end`, checked against the window before it.
    `value_at(stop)` gives the figure over the window that ends at stop. A figure still moving by
    more than `tolerance` fails."""
    last, before = float(value_at(end)), float(value_at(end - window))
    if not (np.isfinite(last) and np.isfinite(before)):
        raise MeasureError(f"{name}: non-finite value")
    if abs(last - before) > tolerance:
        raise MeasureError(f"{name}: still moving, {before:.6g} then {last:.6g}")
    return last


def available_power_w(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def fit_law(powers, readings, terms=3, name="fit_law"):
    """The tester's law of `terms` powers of p, fitted to readings taken at squared port voltages
    `powers` and weighted by each point's own reading. It takes at least two points more than
    terms, and must rise over the points."""
    powers = np.asarray(powers, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if powers.ndim != 1 or readings.shape != powers.shape:
        raise MeasureError(f"{name}: {powers.shape} powers against {readings.shape} readings")
    if len(powers) < terms + 2:
        raise MeasureError(f"{name}: {len(powers)} points for a law of {terms} terms")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(readings))):
        raise MeasureError(f"{name}: non-finite input")
    if np.any(powers <= 0) or np.any(readings <= 0):
        raise MeasureError(f"{name}: powers and readings must be positive")
    order = np.argsort(powers)
    if np.any(np.diff(readings[order]) <= 0):
        raise MeasureError(f"{name}: readings do not rise with power")

    # relative error of each point, so the weakest tones count as much as the strongest
    scale = powers.max()
    basis = np.column_stack([(powers / scale) ** (k + 1) for k in range(terms)]) / readings[:, None]
    solution, *_ = np.linalg.lstsq(basis, np.ones_like(readings), rcond=None)
    try:
        law = DetectorLaw(tuple(float(c / scale ** (k + 1)) for k, c in enumerate(solution)), scale)
    except MeasurementError as error:
        raise MeasureError(f"{name}: {error}") from None

    dense = np.linspace(0, powers.max(), 200)[1:]
    if np.any(np.diff(law.reading(dense)) <= 0):
        raise MeasureError(f"{name}: the fitted law does not rise over the points")
    return law


def law_residuals_db(law, powers, readings):
    """Error of the power that the law infers from each reading, in dB."""
    readings = np.asarray(readings, dtype=float)
    if not np.all(np.isfinite(readings)) or np.any(readings <= 0):
        raise MeasureError("law_residuals_db: readings must be positive numbers")
    try:
        return np.array([DB_PER_NEPER * np.log(law.amplitude_squared(reading) / power)
                         for power, reading in zip(powers, readings)])
    except MeasurementError as error:
        raise MeasureError(f"law_residuals_db: {error}") from None


def held_out_fit(powers, readings, left_out, terms=3, name="held_out_fit"):
    """A law fitted without point `left_out`, and its residuals at every point, that one too."""
    powers = np.asarray(powers, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if not 0 <= left_out < len(powers):
        raise MeasureError(f"{name}: no point {left_out} among {len(powers)}")
    kept = np.arange(len(powers)) != left_out
    law = fit_law(powers[kept], readings[kept], terms, name)
    return law, law_residuals_db(law, powers, readings)


def ratio_error_db(residuals_in_db, residuals_out_db):
    """Worst error of the loss reading over every pairing of one input level with one output
    level: the largest spread between an output residual and an input residual."""
    inputs = np.asarray(residuals_in_db, dtype=float)
    outputs = np.asarray(residuals_out_db, dtype=float)
    if not len(inputs) or not len(outputs):
        raise MeasureError("ratio_error_db: no residuals")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("ratio_error_db: non-finite residual")
    return float(max(outputs.max() - inputs.min(), inputs.max() - outputs.min()))


def match_db(reading_in, power_in, reading_out, power_out):
    """Gain of the output detector over the input detector, with the same tone at both ports."""
    values = np.array([reading_in, power_in, reading_out, power_out], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"match_db: readings and powers must be positive, got {values}")
    return float(DB_PER_NEPER * np.log((reading_out / power_out) / (reading_in / power_in)))


def flatness_db(readings, powers):
    """Spread of reading per squared port voltage over a frequency sweep, in dB."""
    readings = np.asarray(readings, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if readings.ndim != 1 or readings.shape != powers.shape or len(readings) < 2:
        raise MeasureError(f"flatness_db: {readings.shape} readings against {powers.shape} powers")
    if not (np.all(np.isfinite(readings)) and np.all(np.isfinite(powers))) \
            or np.any(readings <= 0) or np.any(powers <= 0):
        raise MeasureError("flatness_db: readings and powers must be positive")
    gain = DB_PER_NEPER * np.log(readings / powers)
    return float(gain.max() - gain.min())


def settling_time(time, reading, start, period, tolerance, final_window, name="settling_time"):
    """Time from `start` until the reading, averaged over one tone period, stays within
    `tolerance` (a share of its step) of its final value, the mean of the last `final_window`."""
    time, reading = _series(time, reading, name)
    if not time[0] <= start < time[-1] - final_window - period:
        raise MeasureError(f"{name}: start {start:g} s leaves too little of the run")
    grid = np.arange(time[0], time[-1], period / 16)
    wave = np.interp(grid, time, reading)
    average = np.convolve(wave, np.ones(16) / 16, mode="valid")
    centres = grid[:len(average)] + period / 2
    before = window_mean(time, reading, max(time[0], start - 4 * period), start, name)
    final = window_mean(time, reading, time[-1] - final_window, time[-1], name)
    step = final - before
    if abs(step) <= 0:
        raise MeasureError(f"{name}: the reading did not move")
    judged = (centres >= start) & (centres <= time[-1] - final_window)
    outside = np.abs(average[judged] - final) > tolerance * abs(step)
    if not outside.any():
        return 0.0
    last = centres[judged][np.nonzero(outside)[0][-1]]
    if last >= time[-1] - final_window - period:
        raise MeasureError(f"{name}: still outside {tolerance:g} of the step at the end of the run")
    return float(last + period / 2 - start)


def loading_error_db(admittance_on, admittance_off, reflection, z0=50.0):
    """Bound on the change of |S21| that the detector's port admittance change (den high
    against low, siemens) makes on a two-port whose port reflection stays within
    `reflection` in magnitude: S21 becomes S21 / (1 + y (1 + S11) / 2), y = dY z0."""
    change = np.asarray(admittance_on, dtype=complex) - np.asarray(admittance_off, dtype=complex)
    if not np.all(np.isfinite(change)):
        raise MeasureError("loading_error_db: non-finite admittance")
    if not 0 <= reflection < 1:
        raise MeasureError(f"loading_error_db: reflection {reflection!r} is not below 1")
    worst = np.abs(change) * z0 * (1 + reflection) / 2
    if np.any(worst >= 1):
        raise MeasureError("loading_error_db: admittance change too large for the bound")
    return float(-20 * np.log10(1 - worst).sum())


def reading_weight(frequency, aperture):
    """Power transfer of one reading less its zero: two adjacent averages over `aperture`
    seconds, 4 sin^2(pi f T) sinc^2(f T)."""
    x = np.pi * np.asarray(frequency, dtype=float) * aperture
    safe = np.where(x == 0, 1.0, x)
    return np.where(x == 0, 0.0, 4 * np.sin(x) ** 4 / safe ** 2)


def reading_variance(frequency, density, aperture, name="reading_variance"):
    """Variance of a reading less its zero from an output noise density (V^2/Hz, given on
    a rising frequency grid that must reach 0.01/T and 1000/T). Below 10/T the density is
    interpolated in log-log and weighted exactly; above, the weight takes its mean,
    1.5 / (pi f T)^2."""
    frequency, density = _series(frequency, density, name)
    if np.any(frequency <= 0) or np.any(density < 0):
        raise MeasureError(f"{name}: frequencies must be positive and densities not negative")
    if frequency[0] > 0.01 / aperture or frequency[-1] < 1000 / aperture:
        raise MeasureError(f"{name}: {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the reading")
    floor = np.maximum(density, 1e-300)

    def at(points):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(floor)))

    corner = 10 / aperture
    fine = np.linspace(frequency[0], corner, 20001)
    low = np.trapezoid(at(fine) * reading_weight(fine, aperture), fine)
    coarse = np.geomspace(corner, frequency[-1], 2001)
    high = np.trapezoid(at(coarse) * 1.5 / (np.pi * coarse * aperture) ** 2, coarse)
    return float(low + high)


def noise_error_db(variance_out, variance_in, variance_between, reading_out, reading_in):
    """Rms error of the loss reading, 10 log10 of out over in, from the variances of
    vdet_out - vdet_ref, vdet_in - vdet_ref and vdet_out - vdet_in; the replica's noise is
    common to both readings."""
    values = np.array([variance_out, variance_in, variance_between], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"noise_error_db: variances {values}")
    if not (np.isfinite(reading_out) and np.isfinite(reading_in)) or reading_out <= 0 or reading_in <= 0:
        raise MeasureError("noise_error_db: readings must be positive")
    covariance = (variance_out + variance_in - variance_between) / 2
    if abs(covariance) > (1 + 1e-6) * np.sqrt(variance_out * variance_in):
        raise MeasureError("noise_error_db: the three variances are not consistent")
    variance = (variance_out / reading_out ** 2 + variance_in / reading_in ** 2
                - 2 * covariance / (reading_out * reading_in))
    return float(DB_PER_NEPER * np.sqrt(max(variance, 0.0)))
