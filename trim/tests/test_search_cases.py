import dataclasses
import math
import shutil

import numpy as np
import pytest

from model.card import model_deck, osdi_files
from simulator.ngspice import NgspiceSession
from trim import search_cases
from trim.detector import GUARD_BAND_DB, incident_amplitude
from trim.procedure import CENTRE_HZ, SWEEP_TONES_HZ, TARGET_LOSS_DB
from trim.search_cases import (CENTRE_INDEX, THRESHOLD_FRACTION_BITS, WORD_LSB_V, Case, CaseData,
                               CaseError, FilterModel, WordInstrument, python_trim, read_cases,
                               read_tables, reason_bits)


@pytest.fixture(scope="module")
def tt_case():
    return Case(name="probe", corner="tt", ratio_error_db=0.025, offset_out_v=3.1e-4, offset_in_v=-2.2e-4)


@pytest.fixture(scope="module")
def tt_data(tt_case):
    return CaseData(tt_case)


# the model's equations against the Verilog-A model in ngspice

def test_filter_model_matches_the_compiled_model(tmp_path):
    tables, _ = read_tables("tt")
    deck = model_deck(tables, 8, 6).replace(".end\n", ".ac lin 3 2.43g 2.45g\n.end\n")
    with NgspiceSession(deck, tmp_path, tmp_path / "model.log", osdi=osdi_files()) as session:
        session.command("run")
        frequency = session.vector("frequency").real
        s21_spice = 2 * session.vector("v(rfout)")
        s11_spice = 2 * session.vector("v(rfin)") - 1
    s21, s11 = FilterModel(tables).response(8, 6, frequency)
    assert np.abs(s21) == pytest.approx(np.abs(s21_spice), rel=1e-6)
    assert s11 == pytest.approx(s11_spice, abs=1e-6)


def test_filter_model_scales_move_the_band_down_and_the_loss_up():
    tables, _ = read_tables("tt")
    tones = np.array([1.9e9, 2.44e9, 3.0e9])
    nominal = np.abs(FilterModel(tables).response(8, 6, tones)[0])
    larger_bank = np.abs(FilterModel(tables, bank_scale=1.2).response(8, 6, tones)[0])
    lossier = np.abs(FilterModel(tables, loss_scale=1.5).response(8, 6, tones)[0])
    assert larger_bank[0] > nominal[0] and larger_bank[2] < nominal[2]
    assert lossier[1] < nominal[1]


# words

def test_zero_words_are_the_offsets_and_unequal(tt_data):
    assert tt_data.zero_out == round(3.1e-4 / WORD_LSB_V) == 517
    assert tt_data.zero_in == round(-2.2e-4 / WORD_LSB_V) == -367


def test_out_word_follows_the_law_with_its_ratio_error(tt_data):
    c1, c2 = tt_data.laws["out"]
    s21, _ = tt_data.model.response(8, 6, [CENTRE_HZ])
    x = abs(s21[0]) ** 2 * incident_amplitude() ** 2
    volts = 3.1e-4 + 10 ** (0.025 / 20) * c1 * x + c2 * x ** 2
    assert tt_data.out[6, 8, CENTRE_INDEX] == round(volts / WORD_LSB_V)


def test_in_word_takes_the_other_half_of_the_ratio_error(tt_data):
    c1, c2 = tt_data.laws["in"]
    _, s11 = tt_data.model.response(3, 20, [SWEEP_TONES_HZ[10]])
    x = abs(1 + s11[0]) ** 2 * incident_amplitude() ** 2
    volts = -2.2e-4 + 10 ** (-0.025 / 20) * c1 * x + c2 * x ** 2
    assert tt_data.into[20, 3, 10] == round(volts / WORD_LSB_V)


def test_law_is_near_square_with_the_run_gain(tt_data):
    # the dettrim run at tt read 4.276 V/V^2 at rfout and 4.275 at rfin
    assert tt_data.laws["out"][0] == pytest.approx(4.276, rel=0.02)
    assert tt_data.laws["in"][0] == pytest.approx(4.275, rel=0.02)


def test_a_word_out_of_range_fails(tt_case):
    with pytest.raises(CaseError, match="16 bits"):
        CaseData(dataclasses.replace(tt_case, offset_out_v=19e-3))


# the threshold word decides as the procedure does

def test_threshold_word_and_procedure_agree_at_every_code_pair(tt_data):
    instrument = WordInstrument(tt_data)
    law_out, law_in = tt_data.calibrated_laws()
    for fc in range(16):
        for bc in range(32):
            instrument.set_pins(fc, bc, 1)
            instrument.set_tone(None)
            zero_out, zero_in = instrument.read()
            instrument.set_tone(CENTRE_HZ)
            out, into = instrument.read()
            ratio = law_out.amplitude_squared(out - zero_out) / law_in.amplitude_squared(into - zero_in)
            loss = -(10 * math.log10(ratio * abs(1 + instrument.s11(CENTRE_HZ)) ** 2) + GUARD_BAND_DB)
            word_out = tt_data.out[bc, fc, CENTRE_INDEX] - tt_data.zero_out
            word_in = tt_data.into[bc, fc, CENTRE_INDEX] - tt_data.zero_in
            logic = word_out * 2 ** THRESHOLD_FRACTION_BITS >= tt_data.threshold[bc, fc] * word_in
            assert logic == (loss <= TARGET_LOSS_DB), (fc, bc, loss)


def test_threshold_moves_with_the_bias_code(tt_data):
    # |1 + S11|^2 at 2.44 GHz changes between bias code 0 and the trim
    assert tt_data.threshold[0, 8] != tt_data.threshold[6, 8]


def test_instrument_refuses_a_tone_off_the_sweep_and_den_low(tt_data):
    instrument = WordInstrument(tt_data)
    with pytest.raises(search_cases.MeasurementError):
        instrument.set_pins(8, 6, 0)
    instrument.set_pins(8, 6, 1)
    with pytest.raises(search_cases.MeasurementError):
        instrument.set_tone(2.445e9)
    with pytest.raises(search_cases.MeasurementError):
        instrument.s11(2.0e9)


# expected codes

def test_procedure_on_the_words_holds_the_committed_codes():
    case = next(case for case in read_cases() if case.name == "tt")
    result, readings = python_trim(CaseData(case))
    assert (result.fc_code, result.bc_code, reason_bits(result)) == (
        case.expected_fc, case.expected_bc, case.expected_reason)
    assert readings == case.python_readings


def test_reason_bits_name_each_failure():
    result = search_cases.trim_filter.__globals__["TrimResult"]()
    assert reason_bits(result) == search_cases.REASON_NO_CODE_AT_ZERO

    class Sweep:
        pick = 3
    result.first_sweep = Sweep()
    result.reason = ("bias code 30 is the first to reach 2.5 dB (2.49 dB), above 29; "
                     "no frequency code has both 3-dB edges inside the sweep at bias code 30")
    assert reason_bits(result) == search_cases.REASON_BIAS_ABOVE_LIMIT | search_cases.REASON_NO_CODE_AT_HELD
    result.reason = "no bias code up to 31 reaches 2.5 dB, best 2.61 dB at code 31"
    assert reason_bits(result) == search_cases.REASON_NO_BIAS_REACHES


# tables on file

def test_committed_cases_cover_every_corner():
    assert {case.corner for case in read_cases()} >= set(search_cases.CORNERS)


@pytest.fixture
def copied_cases(tmp_path, monkeypatch):
    folder = tmp_path / "trim_search"
    shutil.copytree(search_cases.CASES_DIR, folder)
    monkeypatch.setattr(search_cases, "CASES_DIR", folder)
    return folder


def test_missing_table_fails(copied_cases):
    (copied_cases / "tt" / "model_bank.csv").unlink()
    with pytest.raises(CaseError, match="missing"):
        read_tables("tt")


def test_table_without_its_generator_line_fails(copied_cases):
    path = copied_cases / "tt" / "model_jinv.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(CaseError, match="wrote it"):
        read_tables("tt")


def test_garbled_table_fails(copied_cases):
    path = copied_cases / "tt" / "model_bank.csv"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaseError, match="not numeric"):
        read_tables("tt")


def test_garbled_case_fails(copied_cases):
    path = copied_cases / "cases.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(",tt,", ",nokit,", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaseError, match="corner"):
        read_cases()


@pytest.mark.parametrize("corner", search_cases.CORNERS)
def test_committed_centre_table_is_the_model_at_every_code_pair(corner):
    tables, _ = read_tables(corner)
    model = FilterModel(tables)
    rows = search_cases._read_csv(search_cases.CASES_DIR / corner / "s244.csv", search_cases.S244_FIELDS)
    assert len(rows) == 16 * 32
    for row in rows:
        s21, s11 = model.response(int(row["frequency_code"]), int(row["bias_code"]), [CENTRE_HZ])
        assert 20 * math.log10(abs(s21[0])) == pytest.approx(row["s21_db"], abs=1e-6)
        assert s11[0] == pytest.approx(complex(row["s11_re"], row["s11_im"]), abs=1e-7)
