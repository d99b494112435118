# Production trim: frequency code from a tone sweep, bias code from the loss at 2.44 GHz

from abc import ABC, abstractmethod
from dataclasses import dataclass, field

import numpy as np

from .measure import MeasurementError, Passband, loss_at_tone, passband, pick_nearest

FREQUENCY_CODES = range(16)
BIAS_CODES = range(32)
HIGHEST_PASSING_BIAS_CODE = 29
SWEEP_TONES_HZ = 1.6e9 + 10e6 * np.arange(181)
CENTRE_HZ = 2.44e9
TARGET_LOSS_DB = 2.5


class Tester(ABC):
    @abstractmethod
    def set_codes(self, fc: int, bc: int) -> None:
        ...

    @abstractmethod
    def measure_s21_db(self, tones_hz) -> np.ndarray:
        """|S21| in dB at each tone, in the order given."""


@dataclass
class FrequencySweep:
    bias_code: int
    bands: dict[int, Passband] = field(default_factory=dict)
    pick: int | None = None

    @property
    def skipped(self) -> list[int]:
        return [code for code, band in self.bands.items() if not band.complete]

    @property
    def midpoints_hz(self) -> dict[int, float]:
        return {code: band.midpoint_hz for code, band in self.bands.items() if band.complete}

    @property
    def widths_hz(self) -> dict[int, float]:
        return {code: band.width_hz for code, band in self.bands.items() if band.complete}


@dataclass
class TrimResult:
    """Codes to hold and what the trim measured on the way.

    A failed trim still holds the codes it reached, so that benches can print their rows as
    measured: the best bias code when none reaches the target, and the first sweep's
    frequency code when the second finds none. Only a first sweep without any usable code
    leaves both codes at None.
    """

    fc_code: int | None = None
    bc_code: int | None = None
    ok: bool = False
    reason: str = ""
    first_sweep: FrequencySweep | None = None
    second_sweep: FrequencySweep | None = None
    bias_losses_db: dict[int, float] = field(default_factory=dict)
    best_bias_code: int | None = None
    best_loss_db: float | None = None
    held_loss_db: float | None = None
    simulations: int = 0

    @property
    def skipped(self) -> dict[int, list[int]]:
        """Skipped frequency codes, keyed by the bias code of each sweep."""
        sweeps = [s for s in (self.first_sweep, self.second_sweep) if s is not None]
        return {sweep.bias_code: sweep.skipped for sweep in sweeps}


def check_code(value, codes, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in codes:
        raise MeasurementError(f"{name} {value!r} outside {codes.start}..{codes.stop - 1}")
    return int(value)


class _Counter:
    def __init__(self, tester: Tester):
        self.tester = tester
        self.simulations = 0

    def measure(self, fc, bc, tones):
        self.tester.set_codes(check_code(fc, FREQUENCY_CODES, "frequency code"),
                              check_code(bc, BIAS_CODES, "bias code"))
        tones = np.asarray(tones, dtype=float)
        self.simulations += 1
        values = np.asarray(self.tester.measure_s21_db(tones), dtype=float)
        if values.shape != tones.shape:
            raise MeasurementError(f"tester returned {values.size} values for {tones.size} tones")
        return values

    def loss(self, fc, bc):
        tones = np.array([CENTRE_HZ])
        return loss_at_tone(tones, self.measure(fc, bc, tones), CENTRE_HZ)


def sweep_frequency_codes(counter: _Counter, bias_code: int) -> FrequencySweep:
    sweep = FrequencySweep(check_code(bias_code, BIAS_CODES, "bias code"))
    for code in FREQUENCY_CODES:
        values = counter.measure(code, bias_code, SWEEP_TONES_HZ)
        sweep.bands[code] = passband(SWEEP_TONES_HZ, values)
    sweep.pick = pick_nearest(sweep.midpoints_hz, CENTRE_HZ, FREQUENCY_CODES)
    return sweep


def trim_filter(tester: Tester) -> TrimResult:
    """Run the trim at the tester's own conditions and return the codes to hold."""
    if not isinstance(tester, Tester):
        raise TypeError(f"cannot trim through a {type(tester).__name__}")
    counter = _Counter(tester)
    result = TrimResult()
    failures = []

    # frequency code at bias code 0
    result.first_sweep = sweep_frequency_codes(counter, 0)
    result.simulations = counter.simulations
    if result.first_sweep.pick is None:
        result.reason = "no frequency code has both 3-dB edges inside the sweep at bias code 0"
        return result
    fc = result.first_sweep.pick

    # lowest bias code reaching the target loss
    bc = None
    for code in BIAS_CODES:
        loss = counter.loss(fc, code)
        result.bias_losses_db[code] = loss
        if result.best_loss_db is None or loss < result.best_loss_db:
            result.best_bias_code, result.best_loss_db = code, loss
        if loss <= TARGET_LOSS_DB:
            bc = code
            break
    if bc is None:
        bc = result.best_bias_code
        failures.append(f"no bias code up to {BIAS_CODES.stop - 1} reaches {TARGET_LOSS_DB} dB, "
                        f"best {result.best_loss_db:.2f} dB at code {bc}")
    elif bc > HIGHEST_PASSING_BIAS_CODE:
        failures.append(f"bias code {bc} is the first to reach {TARGET_LOSS_DB} dB "
                        f"({result.bias_losses_db[bc]:.2f} dB), above {HIGHEST_PASSING_BIAS_CODE}")

    # frequency code again at the held bias
    result.second_sweep = sweep_frequency_codes(counter, bc)
    if result.second_sweep.pick is None:
        failures.append(f"no frequency code has both 3-dB edges inside the sweep at bias code {bc}")
    else:
        fc = result.second_sweep.pick

    # loss at the held codes
    if fc == result.first_sweep.pick:
        result.held_loss_db = result.bias_losses_db[bc]
    else:
        result.held_loss_db = counter.loss(fc, bc)

    result.fc_code, result.bc_code = fc, bc
    result.ok = not failures
    result.reason = "; ".join(failures)
    result.simulations = counter.simulations
    return result
