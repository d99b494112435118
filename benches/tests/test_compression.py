import numpy as np
import pytest

from benches.compression import SWEEP_DBM, input_compression_point, read_sweep, write_sweep
from benches.stress import RATED_INPUT_DBM
from benches.measure import MeasureError

LEVELS = np.arange(-30, 1, 2.0)


def test_known_crossing_is_interpolated():
    # flat at -2 dB, then 0.5 dB at -6 dBm and 1.5 dB at -4 dBm: 1 dB halfway, at -5 dBm
    gain = np.full_like(LEVELS, -2.0)
    gain[LEVELS == -6] = -2.5
    gain[LEVELS >= -4] = -3.5
    result = input_compression_point(LEVELS, gain)
    assert result.point_dbm == pytest.approx(-5.0)
    assert result.small_signal_db == pytest.approx(-2.0)
    assert result.last_dbm == 0
    assert result.last_change_db == pytest.approx(-1.5)


def test_uneven_crossing_catches_a_swapped_edge():
    gain = np.full_like(LEVELS, -2.0)
    gain[LEVELS == -10] = -2.2
    gain[LEVELS >= -8] = -3.0
    # drop 0.2 at -10 and 1.0 at -8: exactly at -8, not at -10 nor halfway
    assert input_compression_point(LEVELS, gain).point_dbm == pytest.approx(-8.0)
    gain[LEVELS >= -8] = -4.2
    # drop 0.2 at -10 and 2.2 at -8: 0.8 of 2 dB above -10
    assert input_compression_point(LEVELS, gain).point_dbm == pytest.approx(-9.2)


def test_levels_in_either_order_give_one_answer():
    gain = -2.0 - 0.01 * (LEVELS + 30) ** 2 / 4
    forward = input_compression_point(LEVELS, gain)
    backward = input_compression_point(LEVELS[::-1], gain[::-1])
    shuffled = np.random.default_rng(7).permutation(len(LEVELS))
    mixed = input_compression_point(LEVELS[shuffled], gain[shuffled])
    assert forward.point_dbm is not None
    assert backward.point_dbm == pytest.approx(forward.point_dbm)
    assert mixed.point_dbm == pytest.approx(forward.point_dbm)
    assert backward.small_signal_db == pytest.approx(-2.0)


def test_expansion_before_compression_counts_from_the_lowest_level():
    gain = np.full_like(LEVELS, -2.0)
    gain[(LEVELS >= -20) & (LEVELS <= -10)] = -1.5
    gain[LEVELS == -8] = -2.6
    gain[LEVELS >= -6] = -3.4
    assert input_compression_point(LEVELS, gain).point_dbm == pytest.approx(-7.0)


def test_no_crossing_gives_no_point_and_the_last_drop():
    gain = -2.0 - 0.02 * (LEVELS + 30)
    result = input_compression_point(LEVELS, gain)
    assert result.point_dbm is None
    assert result.last_dbm == 0
    assert result.last_change_db == pytest.approx(-0.6)


def test_a_rise_of_1_db_counts_like_a_drop():
    # +0.5 dB at -6 dBm and +1.5 dB at -4 dBm: 1 dB up halfway, at -5 dBm
    gain = np.full_like(LEVELS, -2.0)
    gain[LEVELS == -6] = -1.5
    gain[LEVELS >= -4] = -0.5
    result = input_compression_point(LEVELS, gain)
    assert result.point_dbm == pytest.approx(-5.0)
    assert result.last_change_db == pytest.approx(1.5)
    # the same rise, uneven: +0.2 then +2.2, so 0.4 of the step above -10
    gain = np.full_like(LEVELS, -2.0)
    gain[LEVELS == -10] = -1.8
    gain[LEVELS >= -8] = 0.2
    assert input_compression_point(LEVELS, gain).point_dbm == pytest.approx(-9.2)
    assert input_compression_point(LEVELS[::-1], gain[::-1]).point_dbm == pytest.approx(-9.2)


def test_a_rise_then_a_fall_crosses_on_the_fall():
    # +0.5 dB at -10 dBm, then -1.5 dB at -8 dBm: the signed change crosses -1 at 0.75 of the step
    gain = np.full_like(LEVELS, -2.0)
    gain[LEVELS == -10] = -1.5
    gain[LEVELS >= -8] = -3.5
    assert input_compression_point(LEVELS, gain).point_dbm == pytest.approx(-8.5)


def test_a_fall_then_a_rise_crosses_on_the_rise():
    # -0.5 dB at -10 dBm, then +1.5 dB at -8 dBm: crosses +1 at 0.75 of the step
    gain = np.full_like(LEVELS, -2.0)
    gain[LEVELS == -10] = -2.5
    gain[LEVELS >= -8] = -0.5
    assert input_compression_point(LEVELS, gain).point_dbm == pytest.approx(-8.5)


def test_the_sweep_stops_at_the_rating():
    assert SWEEP_DBM[0] == -30 and max(SWEEP_DBM) <= RATED_INPUT_DBM
    assert max(SWEEP_DBM) > RATED_INPUT_DBM - 2


@pytest.mark.parametrize("pin, gain", [
    ([-30], [-2.0]),
    ([-30, -28], [-2.0]),
    ([-30, -28, -26], [-2.0, float("nan"), -3.5]),
    ([-30, float("inf"), -26], [-2.0, -2.1, -3.5]),
    ([-30, -28, -28], [-2.0, -2.1, -3.5]),
    ([[-30, -28]], [[-2.0, -3.5]]),
])
def test_garbled_sweep_fails(pin, gain):
    with pytest.raises(MeasureError):
        input_compression_point(pin, gain)


def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "tt.csv"
    gain = -2.0 - 0.1 * np.arange(len(LEVELS))
    write_sweep(path, LEVELS, gain)
    assert path.read_text().splitlines()[0] == "pin_dbm,pout_dbm,gain_db"
    assert path.read_text().splitlines()[1] == "-30,-32.000000,-2.000000"
    pins, gains = read_sweep(path)
    assert pins == pytest.approx(LEVELS)
    assert gains == pytest.approx(gain)


@pytest.mark.parametrize("text", [
    "",
    "pin,pout,gain\n-30,-32,-2\n-28,-30,-2\n",
    "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n",
    "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n-28,-30\n",
    "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n-28,x,-2\n",
    "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n-28,nan,-2\n",
    "pin_dbm,pout_dbm,gain_db\n-30,-32,-2\n-28,-28,-2\n",
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_sweep(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_sweep(tmp_path / "absent.csv")
