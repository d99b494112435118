"""Compression bench: trim, then a 2.44 GHz tone in transient from -30 dBm up to the RF input
rating, one fresh session per level, and the input 1-dB point."""

import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import Corner, figure, run, trimmed_session
from benches.measure import MeasureError
from benches.stress import RATED_INPUT_DBM
from benches.tone import run_tone, tone_deck

# no level above the rating, where a device would see more than its rated voltage
SWEEP_DBM = tuple(level for level in range(-30, 31, 2) if level <= RATED_INPUT_DBM)
CHANGE_DB = 1.0
# Tones near the rating keep the 24 ns run and the 14-24 ns window that the recorded sweeps used,
# since the tone bench's shorter run was checked at -30 and -15 dBm only.
LONG_STOP = 24e-9
LONG_WINDOW = (14e-9, 24e-9)
CSV_HEADER = ["pin_dbm", "pout_dbm", "gain_db"]


@dataclass
class Compression:
    small_signal_db: float
    point_dbm: float | None
    last_dbm: float
    last_change_db: float


def input_compression_point(pin_dbm, gain_db, change_db=CHANGE_DB):
    """Input level at which the gain has moved `change_db` from its value at the lowest level,
    down or up, since an expanding gain distorts as much as a falling one. The level is
    interpolated linearly between the levels either side of the first crossing, and is None
    when no level gets there. last_change_db is signed, negative for a drop."""
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or gain.shape != pin.shape or len(pin) < 2:
        raise MeasureError(f"compression: {pin.shape} levels against {gain.shape} gains")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasureError("compression: non-finite input")
    if not np.isfinite(change_db) or change_db <= 0:
        raise MeasureError(f"compression: change of {change_db!r} dB")
    order = np.argsort(pin)
    pin, gain = pin[order], gain[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("compression: a level appears twice")

    change = gain - gain[0]
    reached = np.nonzero(np.abs(change[1:]) >= change_db)[0]
    if not len(reached):
        return Compression(float(gain[0]), None, float(pin[-1]), float(change[-1]))
    upper = reached[0] + 1
    lower = upper - 1

    # the signed change runs from inside the band at lower to its edge at upper
    sign = np.sign(change[upper])
    fraction = (change_db - sign * change[lower]) / (sign * change[upper] - sign * change[lower])
    point = pin[lower] + fraction * (pin[upper] - pin[lower])
    return Compression(float(gain[0]), float(point), float(pin[-1]), float(change[-1]))


def write_sweep(path, pin_dbm, gain_db):
    """The sweep as CSV. The output is the power delivered into the 50 ohm load, which is the
    available input power times the transducer gain."""
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_HEADER)
        for pin, gain in zip(pin_dbm, gain_db):
            writer.writerow([f"{pin:g}", f"{pin + gain:.6f}", f"{gain:.6f}"])


def read_sweep(path):
    """Input levels and gains from a sweep CSV, with every row checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != CSV_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(CSV_HEADER)}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two levels")
    pins, gains = [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            pin, pout, gain = (float(value) for value in row)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {row!r} is not three numbers") from None
        if not all(np.isfinite((pin, pout, gain))):
            raise MeasureError(f"{path} line {number}: non-finite value")
        if abs(pin + gain - pout) > 1e-4:
            raise MeasureError(f"{path} line {number}: output is not input plus gain")
        pins.append(pin)
        gains.append(gain)
    return np.array(pins), np.array(gains)


def main():
    corner = Corner.from_environment()
    session, result = trimmed_session(corner, deck=tone_deck(corner))
    session.close()
    codes = (result.fc_code, result.bc_code)

    levels, gains = [], []
    supply_w = None
    for dbm in SWEEP_DBM:
        gain, power = run_tone(corner, codes, dbm, f"tone_{dbm:+d}dbm", LONG_STOP, LONG_WINDOW)
        levels.append(dbm)
        gains.append(gain)
        if supply_w is None:
            supply_w = power
    compression = input_compression_point(levels, gains)

    write_sweep(corner.workdir / "compression.csv", levels, gains)
    figure("levels", len(levels))
    figure("small_signal_gain_db", compression.small_signal_db)
    figure("power_mw", supply_w * 1e3)
    figure("last_change_db", compression.last_change_db)
    if compression.point_dbm is None:
        print(f"p1db_in_dbm not reached: the gain moved {compression.last_change_db:+.3f} dB by "
              f"{compression.last_dbm:+g} dBm, the last level within the RF input rating "
              f"({RATED_INPUT_DBM:+g} dBm)",
              flush=True)
        figure("p1db_beyond_dbm", compression.last_dbm)
    else:
        figure("p1db_in_dbm", compression.point_dbm)
    return 0


if __name__ == "__main__":
    sys.exit(run("compression", main))
