# Production trim of the antq filter

from .fixture import (FilterTester, filter_deck, hold_codes, reference_current, s_parameters,
                      set_temperature)
from .measure import MeasurementError, Passband, loss_at_tone, passband, pick_nearest
from .procedure import Tester, TrimResult, trim_filter
from .spice import NgspiceSession, SpiceError

__all__ = [
    "FilterTester", "MeasurementError", "NgspiceSession", "Passband", "SpiceError", "Tester",
    "TrimResult", "filter_deck", "hold_codes", "loss_at_tone", "passband", "pick_nearest",
    "reference_current", "s_parameters", "set_temperature", "trim_filter",
]
