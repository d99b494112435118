from pathlib import Path

import numpy as np
import pytest

from benches import pdet
from benches.common import BenchError, Corner

CORNER = Corner("tt", 1.2, 27.0, Path("header.spice"), Path("cells.spice"), Path("run"))


def test_open_circuit_peak_of_the_tester_tone():
    # -20 dBm into a matched 50 ohm port is 31.6 mV peak, so 63.2 mV open circuit
    assert pdet.open_circuit_peak(-20) == pytest.approx(0.0632456, rel=1e-5)


def test_the_law_spans_the_levels_and_holds_the_operating_points():
    assert min(pdet.LAW_DBM) == -35 and max(pdet.LAW_DBM) == -15
    assert len(set(pdet.LAW_DBM)) == len(pdet.LAW_DBM) > pdet.LAW_TERMS
    for port in pdet.PORTS:
        assert pdet.OPERATING_DBM[port] in pdet.LAW_DBM


def test_the_deck_drives_and_terminates_both_ports_and_loads_every_pin():
    deck = pdet.detector_deck(CORNER, (0.1, 0.05), 2.44e9)
    for port in pdet.PORTS:
        assert f"Rsrc_{port} tone_{port} {port} 50" in deck
        assert f"Rterm_{port} {port} 0 50" in deck
    for pin in ("vdet_in", "vdet_out", "vdet_ref"):
        assert f"Cload_{pin} {pin} 0 1e-12" in deck
    assert "v = 0.1 * sin" in deck and "v = 0.05 * sin" in deck
    assert ".temp 27" in deck
    assert deck.index(".include header.spice") < deck.index(".temp 27") < deck.index(".option method=gear reltol=1e-6")


def test_the_current_deck_runs_at_the_corner_and_drops_den():
    corner = Corner("ss_hot", 1.08, 85.0, Path("header.spice"), Path("cells.spice"), Path("run"))
    deck = pdet.detector_deck(corner, temperature_c=corner.temp, supply_v=corner.vdd, den="fall")
    assert ".temp 85" in deck and "Vsup vdd 0 1.08" in deck
    assert "Vden den 0 pwl(0 1.08 1.5e-07 1.08 1.51e-07 0)" in deck


def test_the_rise_deck_raises_den_under_both_tones_and_runs_past_the_tester_s_wait():
    deck = pdet.detector_deck(CORNER, (0.1, 0.05), 2.44e9, den="rise")
    assert "Vden den 0 pwl(0 0 5e-08 0 5.1e-08 1.2)" in deck
    assert "v = 0.1 * sin" in deck and "v = 0.05 * sin" in deck
    assert pdet.RISE_RUN - pdet.DEN_RISE >= 1e-6 + pdet.STEP_FINAL


def test_a_bad_den_state_fails():
    with pytest.raises(BenchError):
        pdet.detector_deck(CORNER, den="half")


def test_a_tone_at_an_unknown_port_fails_before_any_run():
    with pytest.raises(BenchError):
        pdet.tone_readings(CORNER, {"vdd": -20})


def test_the_operating_readings_come_from_the_operating_levels():
    count = len(pdet.LAW_DBM)
    points = {port: (np.ones(count), np.arange(count)) for port in pdet.PORTS}
    assert pdet.operating_readings(points) == {"rfin": pdet.LAW_DBM.index(-20.0),
                                               "rfout": pdet.LAW_DBM.index(-22.5)}


def test_own_reading_takes_the_port_s_own_detector_less_its_zero():
    readings = pdet.Readings(0.004, 0.007, 0.03, 0.02, 1e-5, zero_in=0.001, zero_out=0.002)
    assert pdet.own_reading(readings, "rfin") == pytest.approx((0.003, 0.0009))
    assert pdet.own_reading(readings, "rfout") == pytest.approx((0.005, 0.0004))


def test_the_law_leaves_out_rfout_s_operating_level_and_keeps_two_spare_points():
    assert pdet.LEFT_OUT_DBM == pdet.OPERATING_DBM["rfout"]
    assert len(pdet.LAW_DBM) - 1 >= pdet.LAW_TERMS + 2


def test_detector_laws_judge_the_left_out_level():
    powers = 10 ** (np.array(pdet.LAW_DBM) / 10) * 1e-2
    readings = 4.0 * powers - 90.0 * powers ** 2
    exact = {port: (powers, readings) for port in pdet.PORTS}
    laws, error = pdet.detector_laws(exact)
    assert error == pytest.approx(0, abs=1e-9)
    assert laws["rfin"].slope == pytest.approx(4.0, rel=1e-6)

    # a 1 % high reading at the left-out level of rfout shows whole, as the fit never saw it
    index = pdet.LAW_DBM.index(pdet.LEFT_OUT_DBM)
    high = readings.copy()
    high[index] *= 1.01
    _, error = pdet.detector_laws({"rfin": (powers, readings), "rfout": (powers, high)})
    assert error == pytest.approx(10 * np.log10(1.01), rel=0.05)
