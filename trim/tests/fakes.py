# Analytic filter responses and a tester that serves them

import numpy as np

from trim.procedure import Tester


def flat_2pole_db(freqs_hz, centre_hz, width_hz, loss_db):
    """Maximally flat 2-pole shape on a linear frequency axis, 3 dB down exactly at centre +- width/2."""
    x = (np.asarray(freqs_hz, dtype=float) - centre_hz) / (0.5 * width_hz)
    return -loss_db - 10 * np.log10(1 + x**4)


def trapezoid_db(freqs_hz, top_low_hz, top_high_hz, low_slope_db_per_hz, high_slope_db_per_hz,
                 loss_db=0.0):
    """Flat top with straight skirts in dB, so the 3-dB edges lie 3/slope beyond the top's ends."""
    f = np.asarray(freqs_hz, dtype=float)
    below = np.clip(top_low_hz - f, 0, None) * low_slope_db_per_hz
    above = np.clip(f - top_high_hz, 0, None) * high_slope_db_per_hz
    return -loss_db - below - above


class FakeFilter(Tester):
    """A trimmable filter described by functions of the codes.

    centre(fc, bc), width(fc, bc) and loss(fc, bc) give a flat 2-pole response whose
    passband loss is loss(fc, bc) at its centre. The loss at 2.44 GHz therefore grows
    as the centre moves away from it.
    """

    def __init__(self, centre, width, loss):
        self.centre, self.width, self.loss = centre, width, loss
        self.codes = None
        self.calls = []

    def set_codes(self, fc, bc):
        self.codes = (fc, bc)

    def response(self, tones):
        fc, bc = self.codes
        return flat_2pole_db(tones, self.centre(fc, bc), self.width(fc, bc), self.loss(fc, bc))

    def measure_s21_db(self, tones_hz):
        tones = np.asarray(tones_hz, dtype=float)
        self.calls.append((self.codes, tones.size))
        return self.response(tones)


def linear_filter(centre_code0_hz=2.60e9, step_hz=-20e6, width_hz=800e6,
                  loss_code0_db=4.0, loss_step_db=0.1):
    """Midpoint falls by 20 MHz a frequency code, loss falls by loss_step a bias code."""
    return FakeFilter(lambda fc, bc: centre_code0_hz + step_hz * fc,
                      lambda fc, bc: width_hz,
                      lambda fc, bc: loss_code0_db - loss_step_db * bc)


class GarbledFilter(FakeFilter):
    """Breaks the answer of one measurement, counted from 0."""

    def __init__(self, base: FakeFilter, at_call, how):
        super().__init__(base.centre, base.width, base.loss)
        self.at_call, self.how = at_call, how

    def measure_s21_db(self, tones_hz):
        values = super().measure_s21_db(tones_hz)
        if len(self.calls) - 1 != self.at_call:
            return values
        if self.how == "nan":
            values[values.size // 2] = np.nan
        elif self.how == "short":
            values = values[:-1]
        elif self.how == "empty":
            values = np.array([])
        elif self.how == "none":
            values = None
        return values
