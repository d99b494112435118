import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from trim.fixture import hold_codes
from trim.measure import MeasurementError
from trim.procedure import (BIAS_CODES, FREQUENCY_CODES, SWEEP_TONES_HZ, _Counter, check_code,
                            sweep_frequency_codes, trim_filter)
from trim.tests.fakes import FakeFilter, GarbledFilter, linear_filter

MHZ = 1e6


def loss_falling(start_db, step_db):
    return lambda fc, bc: start_db - step_db * bc


# normal operation

def test_trim_on_a_known_filter():
    # midpoint 2.44 GHz at fc 8, and 4.0 - bc/8 dB puts exactly 2.5 dB at bc 12
    tester = linear_filter(loss_code0_db=4.0, loss_step_db=0.125)
    result = trim_filter(tester)
    assert (result.fc_code, result.bc_code, result.ok, result.reason) == (8, 12, True, "")
    assert result.first_sweep.pick == result.second_sweep.pick == 8
    assert result.second_sweep.bias_code == 12
    assert list(result.bias_losses_db) == list(range(13))
    assert result.bias_losses_db[11] == pytest.approx(2.625)
    assert result.held_loss_db == pytest.approx(2.5)
    assert result.skipped == {0: [], 12: []}
    assert result.first_sweep.midpoints_hz[8] == pytest.approx(2.44e9, abs=2 * MHZ)
    assert result.first_sweep.midpoints_hz[0] == pytest.approx(2.60e9, abs=2 * MHZ)
    assert result.first_sweep.widths_hz[5] == pytest.approx(800e6, abs=2 * MHZ)
    assert result.simulations == 16 + 13 + 16 == len(tester.calls)


def test_resweep_moves_the_frequency_code_and_remeasures_loss():
    # the enhanced filter sits 25 MHz higher from bc 5 on, so fc 9 (2.445 GHz) wins the re-sweep
    tester = FakeFilter(lambda fc, bc: 2.60e9 - 20e6 * fc + (25e6 if bc >= 5 else 0),
                        lambda fc, bc: 800e6,
                        loss_falling(3.075, 0.125))
    result = trim_filter(tester)
    assert (result.first_sweep.pick, result.fc_code, result.bc_code) == (8, 9, 5)
    assert result.second_sweep.midpoints_hz[9] == pytest.approx(2.445e9, abs=2 * MHZ)
    assert result.held_loss_db == pytest.approx(2.45, abs=0.001)
    assert tester.calls[-1] == ((9, 5), 1)
    assert result.simulations == 16 + 6 + 16 + 1


# nearest midpoint, both orders of the codes and both sides of 2.44 GHz

@pytest.mark.parametrize("centres, expected", [
    ({6: 2.450e9, 7: 2.425e9}, 6),   # midpoint falls with code, nearest above
    ({6: 2.455e9, 7: 2.430e9}, 7),   # midpoint falls with code, nearest below
    ({6: 2.425e9, 7: 2.450e9}, 7),   # midpoint rises with code, nearest above
    ({6: 2.430e9, 7: 2.455e9}, 6),   # midpoint rises with code, nearest below
    ({6: 2.430e9, 7: 2.450e9}, 6),   # tie, lower code
    ({6: 2.450e9, 7: 2.430e9}, 6),   # tie the other way round, lower code
])
def test_trim_picks_nearest_midpoint(centres, expected):
    # every other code sits far off, at 2.0 GHz
    tester = FakeFilter(lambda fc, bc: centres.get(fc, 2.0e9), lambda fc, bc: 700e6,
                        loss_falling(2.0, 0.0))
    result = trim_filter(tester)
    assert result.first_sweep.pick == expected
    assert result.fc_code == expected
    assert result.bc_code == 0


# edges off the sweep

def test_code_with_an_edge_off_the_sweep_is_skipped():
    # fc 0 is centred on 2.44 GHz but 2.6 GHz wide, so both edges lie beyond 1.6 to 3.4 GHz
    tester = FakeFilter(lambda fc, bc: 2.44e9 + 13e6 * fc,
                        lambda fc, bc: 2.6e9 if fc == 0 else 700e6,
                        loss_falling(2.95, 0.25))
    result = trim_filter(tester)
    assert result.skipped == {0: [0], 2: [0]}
    assert 0 not in result.first_sweep.midpoints_hz
    assert sorted(result.first_sweep.midpoints_hz) == list(range(1, 16))
    assert (result.fc_code, result.bc_code, result.ok) == (1, 2, True)


def test_code_with_one_edge_off_the_sweep_is_skipped():
    # fc 15's lower edge is at 1.5 GHz
    tester = FakeFilter(lambda fc, bc: 1.9e9 if fc == 15 else 2.60e9 - 20e6 * fc,
                        lambda fc, bc: 800e6,
                        loss_falling(2.0, 0.0))
    result = trim_filter(tester)
    band = result.first_sweep.bands[15]
    assert band.lower_hz is None and band.upper_hz == pytest.approx(2.3e9, abs=2 * MHZ)
    assert result.skipped[0] == [15]
    assert result.fc_code == 8


def test_no_code_with_both_edges_fails_the_trim():
    tester = FakeFilter(lambda fc, bc: 2.44e9, lambda fc, bc: 2.6e9, loss_falling(2.0, 0.0))
    result = trim_filter(tester)
    assert not result.ok
    assert result.fc_code is None and result.bc_code is None
    assert "no frequency code" in result.reason
    assert result.skipped == {0: list(range(16))}
    assert result.simulations == 16


# bias code limit

def test_trim_landing_on_code_29_passes():
    result = trim_filter(linear_filter(loss_code0_db=4.3125, loss_step_db=0.0625))
    assert (result.bc_code, result.ok, result.reason) == (29, True, "")
    assert result.bias_losses_db[28] > 2.5 >= result.bias_losses_db[29]


def test_trim_needing_code_30_fails_and_returns_30():
    result = trim_filter(linear_filter(loss_code0_db=4.375, loss_step_db=0.0625))
    assert result.bc_code == 30
    assert result.ok is False
    assert "30" in result.reason
    assert result.fc_code == 8
    assert result.second_sweep.bias_code == 30
    assert result.held_loss_db == pytest.approx(2.5)


def test_trim_needing_code_31_fails_and_returns_31():
    result = trim_filter(linear_filter(loss_code0_db=4.4375, loss_step_db=0.0625))
    assert (result.bc_code, result.ok) == (31, False)


@pytest.mark.parametrize("best", [7, 24])
def test_trim_reaching_no_code_reports_the_best(best):
    # loss dips to 2.7 dB at the best code and rises on both sides
    tester = linear_filter()
    tester.loss = lambda fc, bc: 2.7 + 0.05 * abs(bc - best)
    result = trim_filter(tester)
    assert not result.ok
    assert list(result.bias_losses_db) == list(BIAS_CODES)
    assert (result.best_bias_code, result.bc_code) == (best, best)
    assert result.best_loss_db == pytest.approx(2.7)
    assert "2.70 dB at code" in result.reason
    assert result.simulations == 16 + 32 + 16


def test_trim_reaching_no_code_takes_the_lower_of_equal_best():
    tester = linear_filter()
    tester.loss = lambda fc, bc: 2.7 if bc in (9, 20) else 3.0
    result = trim_filter(tester)
    assert (result.best_bias_code, result.ok) == (9, False)


# missing or garbled answers from the tester

@pytest.mark.parametrize("how", ["nan", "short", "empty", "none"])
@pytest.mark.parametrize("at_call", [0, 15, 16, 17])
def test_garbled_measurement_fails(how, at_call):
    tester = GarbledFilter(linear_filter(loss_code0_db=4.0, loss_step_db=0.125), at_call, how)
    with pytest.raises(MeasurementError):
        trim_filter(tester)


def test_single_tone_with_nan_fails():
    tester = GarbledFilter(linear_filter(), 16, "nan")
    with pytest.raises(MeasurementError):
        trim_filter(tester)


@pytest.mark.parametrize("code, codes", [(16, FREQUENCY_CODES), (-1, FREQUENCY_CODES),
                                         (32, BIAS_CODES), (True, BIAS_CODES), (3.0, BIAS_CODES),
                                         ("3", FREQUENCY_CODES)])
def test_code_out_of_range_fails(code, codes):
    with pytest.raises(MeasurementError):
        check_code(code, codes, "code")


def test_sweep_at_a_bias_code_out_of_range_fails():
    tester = linear_filter()
    with pytest.raises(MeasurementError):
        sweep_frequency_codes(_Counter(tester), 32)
    assert tester.calls == []


class _Recorder:
    def __init__(self):
        self.lines = []

    def command(self, line):
        self.lines.append(line)


@pytest.mark.parametrize("fc, bc", [(16, 0), (0, 32), (-1, 3), (2, -1)])
def test_holding_codes_out_of_range_fails_before_touching_the_circuit(fc, bc):
    session = _Recorder()
    with pytest.raises(MeasurementError):
        hold_codes(session, fc, bc, 1.2)
    assert session.lines == []


def test_holding_codes_drives_each_pin():
    session = _Recorder()
    hold_codes(session, 0b1010, 0b10011, 1.08)
    assert session.lines == [
        "alter vsup dc = 1.08",
        "alter vfc0 dc = 0", "alter vfc1 dc = 1.08", "alter vfc2 dc = 0", "alter vfc3 dc = 1.08",
        "alter vbc0 dc = 1.08", "alter vbc1 dc = 1.08", "alter vbc2 dc = 0", "alter vbc3 dc = 0",
        "alter vbc4 dc = 1.08",
    ]


def test_trim_refuses_an_unknown_tester():
    with pytest.raises(TypeError):
        trim_filter(object())


def test_sweep_tones():
    assert SWEEP_TONES_HZ.size == 181
    assert SWEEP_TONES_HZ[0] == 1.6e9 and SWEEP_TONES_HZ[-1] == 3.4e9
    assert np.all(np.diff(SWEEP_TONES_HZ) == 10e6)


def test_procedure_knows_only_the_tester_interface():
    probe = ("import sys, trim.procedure; "
             "print(sorted(m for m in sys.modules if m.startswith(('simulator', 'trim.'))))")
    run = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True,
                         cwd=Path(__file__).resolve().parents[2])
    assert run.stdout.strip() == "['trim.measure', 'trim.procedure']"
