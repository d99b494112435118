# 3-dB passband, loss at a tone and the nearest-midpoint pick

from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Passband:
    peak_hz: float
    peak_db: float
    lower_hz: float | None
    upper_hz: float | None

    @property
    def complete(self) -> bool:
        return self.lower_hz is not None and self.upper_hz is not None

    @property
    def midpoint_hz(self) -> float:
        self._require_edges()
        return 0.5 * (self.lower_hz + self.upper_hz)

    @property
    def width_hz(self) -> float:
        self._require_edges()
        return self.upper_hz - self.lower_hz

    def _require_edges(self):
        if not self.complete:
            raise MeasurementError("3-dB edge outside the sweep")


def checked_sweep(freqs_hz, values_db):
    freqs = np.asarray(freqs_hz, dtype=float)
    values = np.asarray(values_db, dtype=float)
    if freqs.ndim != 1 or values.ndim != 1:
        raise MeasurementError("a sweep must be one-dimensional")
    if freqs.size == 0:
        raise MeasurementError("empty sweep")
    if freqs.size != values.size:
        raise MeasurementError(f"{values.size} values for {freqs.size} tones")
    if not np.all(np.isfinite(freqs)):
        raise MeasurementError("non-finite frequency in sweep")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value in sweep")
    if np.any(np.diff(freqs) <= 0):
        raise MeasurementError("sweep frequencies must increase")
    return freqs, values


def _crossing(freqs, values, inside, outside, level):
    # straight line in dB between the last tone above the level and the first at or below it
    f_in, f_out = freqs[inside], freqs[outside]
    v_in, v_out = values[inside], values[outside]
    return f_out + (level - v_out) * (f_in - f_out) / (v_in - v_out)


def passband(freqs_hz, s21_db) -> Passband:
    freqs, values = checked_sweep(freqs_hz, s21_db)
    if freqs.size < 3:
        raise MeasurementError("a passband needs at least three tones")

    peak = int(np.argmax(values))
    level = values[peak] - 3.0

    lower = None
    for index in range(peak - 1, -1, -1):
        if values[index] <= level:
            lower = _crossing(freqs, values, index + 1, index, level)
            break

    upper = None
    for index in range(peak + 1, freqs.size):
        if values[index] <= level:
            upper = _crossing(freqs, values, index - 1, index, level)
            break

    return Passband(float(freqs[peak]), float(values[peak]),
                    None if lower is None else float(lower),
                    None if upper is None else float(upper))


def loss_at_tone(freqs_hz, s21_db, tone_hz) -> float:
    freqs, values = checked_sweep(freqs_hz, s21_db)
    match = np.flatnonzero(np.isclose(freqs, tone_hz, rtol=1e-9, atol=0.0))
    if match.size != 1:
        raise MeasurementError(f"tone {tone_hz:.6g} Hz is not in the measurement")
    return float(-values[match[0]])


def pick_nearest(midpoints_hz: dict, target_hz: float, codes=range(16)):
    """Code whose midpoint lies nearest the target, the lower code on a tie, None when empty."""
    best = None
    for code in sorted(midpoints_hz):
        if code not in codes:
            raise MeasurementError(f"code {code} outside {codes}")
        midpoint = midpoints_hz[code]
        if not np.isfinite(midpoint):
            raise MeasurementError(f"non-finite midpoint at code {code}")
        distance = abs(midpoint - target_hz)
        # distances within 1 Hz count as a tie, so rounding cannot decide between codes
        if best is None or distance < best[1] - 1.0:
            best = (code, distance)
    return None if best is None else best[0]
