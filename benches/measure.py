"""Figures the command benches take from simulated vectors."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape or len(freq) < 2:
        raise MeasureError(f"{name}: {len(freq)} frequencies against {values.shape} values")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite input")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{name}: frequencies do not increase")
    return freq, values


def value_at(freq, values, at, name="value_at"):
    """Linear interpolation at one frequency, which must lie inside the sweep."""
    freq, values = _checked(freq, values, name)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{name}: {at:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(at, freq, values))


def worst_in_band(freq, values_db, low, high, name="worst_in_band"):
    """Largest value over [low, high], band edges interpolated."""
    freq, values_db = _checked(freq, values_db, name)
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"{name}: band {low:g} to {high:g} Hz is not inside the sweep")
    inside = values_db[(freq >= low) & (freq <= high)]
    edges = [value_at(freq, values_db, low), value_at(freq, values_db, high)]
    return float(max(np.max(inside), *edges)) if len(inside) else float(max(edges))


def least_real(freq, impedance, name="least_real"):
    """Least Re(Z) over the sweep, with the frequency where it occurs."""
    freq, impedance = _checked(freq, impedance, name)
    index = int(np.argmin(impedance.real))
    return float(impedance.real[index]), float(freq[index])


def tone_amplitude(time, signal, frequency, start, stop, name="tone_amplitude"):
    """Peak amplitude of one tone, by a least-squares fit of sine, cosine and offset
    over [start, stop]. The window must hold at least ten periods."""
    time, signal = _checked(time, signal, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: window {start:g} to {stop:g} s is outside the run")
    if (stop - start) * frequency < 10:
        raise MeasureError(f"{name}: window holds fewer than ten periods")
    # whole periods only, resampled on a uniform grid since the simulator's steps are not
    stop = start + np.floor((stop - start) * frequency) / frequency
    samples = int(np.ceil((stop - start) * frequency * 40))
    grid = np.linspace(start, stop, samples, endpoint=False)
    wave = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def ringing(time, signal, start, smooth, name="ringing"):
    """Largest excursion of the signal from its own moving average after `start`.
    The average runs over `smooth` seconds, so slow settling of the bias does not count
    while any oscillation above 1/smooth does."""
    time, signal = _checked(time, signal, name)
    if not time[0] < start < time[-1] - 2 * smooth:
        raise MeasureError(f"{name}: start {start:g} s leaves too little of the run")
    step = smooth / 50
    grid = np.arange(start - smooth, time[-1], step)
    wave = np.interp(grid, time, signal)
    width = 2 * int(round(smooth / step / 2)) + 1
    kernel = np.ones(width) / width
    average = np.convolve(wave, kernel, mode="same")
    # only where the whole average lies on the grid, since "same" pads the ends with zeros
    inside = np.zeros(len(grid), dtype=bool)
    inside[width // 2:len(grid) - width // 2] = True
    keep = inside & (grid >= start)
    if not np.any(keep):
        raise MeasureError(f"{name}: no point after {start:g} s has a whole average")
    return float(np.max(np.abs(wave[keep] - average[keep])))


BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0


def noise_figure_at_290k_db(nf_db, temperature_c):
    """Noise figure with the source at 290 K from one whose source sat at `temperature_c`:
    the added noise, F - 1 in units of the source's own, scales by T / 290 K."""
    nf_db = float(nf_db)
    kelvin = float(temperature_c) + 273.15
    if not np.isfinite(nf_db) or nf_db < 0:
        raise MeasureError(f"noise_figure_at_290k_db: noise figure {nf_db!r} dB")
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"noise_figure_at_290k_db: temperature {temperature_c!r} C")
    return float(10 * np.log10(1 + (10 ** (nf_db / 10) - 1) * kelvin / STANDARD_KELVIN))


def noise_figure_db(input_noise_v2_hz, temperature_c, source_ohm=50.0):
    """Standard noise figure, source at 290 K, from the input-referred noise density of a
    bench whose source resistor sits at the circuit's temperature and whose load is noiseless."""
    density = float(input_noise_v2_hz)
    temperature_k = float(temperature_c) + 273.15
    if not np.isfinite(density) or density <= 0:
        raise MeasureError(f"noise_figure_db: input noise {density!r} V^2/Hz")
    if not np.isfinite(temperature_k) or temperature_k <= 0:
        raise MeasureError(f"noise_figure_db: temperature {temperature_c!r} C")

    # the noise factor against the simulated source at its own temperature, then referred to 290 K
    own_source = 4 * BOLTZMANN * temperature_k * source_ohm
    if density < (1 - 1e-9) * own_source:
        raise MeasureError(f"noise_figure_db: input noise {density:.4g} V^2/Hz is below the "
                           f"source's own {own_source:.4g} V^2/Hz at {temperature_c:g} C")
    return noise_figure_at_290k_db(10 * np.log10(max(density / own_source, 1.0)), temperature_c)
