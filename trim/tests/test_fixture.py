import os
from pathlib import Path

import numpy as np
import pytest

from trim.fixture import (FilterTester, ac_tones, filter_deck, hold_codes, reference_current,
                          s_parameters, set_temperature)
from trim.measure import MeasurementError
from trim.procedure import SWEEP_TONES_HZ, trim_filter
from simulator.ngspice import NgspiceSession, SpiceError, analysis_temperatures

ROOT = Path(__file__).resolve().parents[2]
STANDIN_CELLS = ROOT / "tests" / "cases" / "trim_standin_cells.spice"
THROUGH_DB = 20 * np.log10(2 / 3)


def corner_header(tmp_path, temperature=85, vdd=1.08):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models / 'cornerCAP.lib'} cap_typ\n"
                      f".temp {temperature}\n.param vdd={vdd}\n")
    return header


@pytest.fixture
def standin(tmp_path):
    deck = filter_deck(corner_header(tmp_path), STANDIN_CELLS, ROOT, save=None)
    with NgspiceSession(deck, tmp_path, tmp_path / "filter.log") as session:
        yield session


# filter fixture

def test_filter_deck_runs_at_27_whatever_the_header_says(standin):
    tester = FilterTester(standin)
    tester.set_codes(0, 0)
    values = tester.measure_s21_db(SWEEP_TONES_HZ)
    assert values.shape == (181,)
    np.testing.assert_allclose(values, THROUGH_DB, atol=1e-6)
    assert "TEMP = 27.0" in standin.log
    assert "TEMP = 85" not in standin.log


def test_s_parameters_of_the_attenuator(standin):
    # 50 ohm in series with the load: S21 = 2/3 and S11 = (100 - 50)/(100 + 50)
    hold_codes(standin, 0, 0, 1.2)
    standin.command("ac lin 3 2g 3g")
    s21, s11 = s_parameters(standin)
    np.testing.assert_allclose(s21, 2 / 3, atol=1e-9)
    np.testing.assert_allclose(s11, 1 / 3, atol=1e-9)


def test_uneven_tones_are_measured_one_by_one(standin):
    tester = FilterTester(standin)
    tester.set_codes(3, 7)
    tones = [1.7e9, 2.44e9, 2.5e9]
    values = tester.measure_s21_db(tones)
    np.testing.assert_allclose(values, THROUGH_DB, atol=1e-6)
    assert standin.log.count("ac lin 1 ") == 3


def test_klu_solves_the_same_attenuator(tmp_path):
    # the benches' AC and transient sessions use KLU; a deck that runs .noise keeps Sparse
    results = {}
    for klu, solver in ((False, "SPARSE 1.3"), (True, "KLU")):
        deck = filter_deck(corner_header(tmp_path), STANDIN_CELLS, ROOT, klu=klu)
        with NgspiceSession(deck, tmp_path, tmp_path / f"solver_{klu}.log") as session:
            session.command("ac lin 3 2g 3g")
            results[klu] = s_parameters(session)[0]
            assert f"Using {solver} as Direct Linear Solver" in session.log
    np.testing.assert_allclose(results[True], 2 / 3, atol=1e-9)
    np.testing.assert_allclose(results[True], results[False], atol=1e-12)


def test_tones_must_increase(standin):
    with pytest.raises(MeasurementError):
        list(ac_tones(standin, [2.44e9, 2.43e9]))


def test_a_later_temperature_card_fails_the_trim(tmp_path):
    deck = filter_deck(corner_header(tmp_path), STANDIN_CELLS, ROOT)
    deck = deck.replace(".end\n", ".temp 85\n.end\n")
    with NgspiceSession(deck, tmp_path, tmp_path / "hot.log") as session:
        tester = FilterTester(session)
        tester.set_codes(0, 0)
        with pytest.raises(SpiceError, match="TEMP"):
            tester.measure_s21_db([2.44e9])


def test_codes_reach_the_pins_at_the_supply(standin):
    hold_codes(standin, 0b0101, 0b10010, 1.08)
    standin.command("op")
    levels = {name: standin.vector(f"v({name})")[0]
              for name in ("vdd", "fc0", "fc1", "fc2", "fc3", "bc0", "bc1", "bc4")}
    assert levels == pytest.approx({"vdd": 1.08, "fc0": 1.08, "fc1": 0, "fc2": 1.08, "fc3": 0,
                                    "bc0": 0, "bc1": 1.08, "bc4": 1.08})


def test_temperature_moves_the_reference(standin):
    standin.command("op")
    assert standin.vector("v(iref)")[0] == pytest.approx(10e-6 / (1 / 50e3 + 1 / 1e6), rel=1e-6)
    set_temperature(standin, 85)
    lines = standin.command("op")
    assert analysis_temperatures(lines) == [85.0]
    assert standin.vector("v(iref)")[0] == pytest.approx(
        reference_current(85) / (1 / 50e3 + 1 / 1e6), rel=1e-6)
    assert reference_current(85) == pytest.approx(11.932e-6, rel=1e-4)

    with pytest.raises(SpiceError, match="TEMP"):
        FilterTester(standin).measure_s21_db([2.44e9])
    hot = FilterTester(standin, vdd=1.08, temperature_c=85)
    hot.set_codes(0, 0)
    np.testing.assert_allclose(hot.measure_s21_db([2.44e9]), THROUGH_DB, atol=1e-6)


def test_trim_through_ngspice_reports_a_flat_response(standin):
    # a flat response has no 3-dB edge, so every code is skipped and the trim fails
    result = trim_filter(FilterTester(standin))
    assert result.ok is False and result.fc_code is None
    assert result.skipped == {0: list(range(16))}
    assert result.simulations == 16


# command bench

def _run_cli(tmp_path, **overrides):
    import subprocess
    import sys
    environment = dict(os.environ, SIGNOFF_HEADER=str(corner_header(tmp_path)),
                       SIGNOFF_NETLIST=str(STANDIN_CELLS), SIGNOFF_DIR=str(tmp_path))
    environment.update(overrides)
    return subprocess.run([sys.executable, "-m", "trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_cli_fails_without_codes_to_hold(tmp_path):
    run = _run_cli(tmp_path)
    assert run.returncode == 1
    assert run.stdout.splitlines()[0] == "trim_ok = 0"
    assert "fc_code" not in run.stdout
    assert "skipped" in (tmp_path / "trim.log").read_text()
    assert "TEMP = 27" in (tmp_path / "trim_ngspice.log").read_text()


def test_cli_fails_on_a_missing_netlist(tmp_path):
    run = _run_cli(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    assert run.returncode == 1
    assert run.stdout == ""


def test_cli_fails_without_its_environment(tmp_path):
    run = _run_cli(tmp_path, SIGNOFF_DIR="")
    assert run.returncode != 0
    assert run.stdout == ""
