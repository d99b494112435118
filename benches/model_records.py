"""Records too long for CI, made with the model: the whole code map at a corner, and a fine
temperature sweep at the trimmed codes."""

import sys
from dataclasses import replace

import numpy as np

from benches.common import BenchError, Corner, figure, run, trimmed_codes
from benches.model import block_runs, fit_model, s21_db
from model.card import BANK_FIELDS, RESONATOR_FIELDS, model_deck, osdi_files
from model.fit import FitError
from trim.measure import MeasurementError, loss_at_tone, passband
from trim.procedure import BIAS_CODES, CENTRE_HZ, FREQUENCY_CODES
from simulator.ngspice import NgspiceSession

TEMPERATURES_C = range(-20, 90, 5)
COLUMNS = "midpoint_mhz,bw3db_mhz,loss_db"
# as wide as the filter bench's sweep, so that both 3-dB edges fall inside at every code
SWEEP = "ac lin 901 0.5g 5g"


def response(session):
    """Midpoint, 3-dB width and loss at 2.44 GHz of the current model."""
    frequency, response_db = s21_db(session, SWEEP)
    band = passband(frequency, response_db)
    try:
        return band.midpoint_hz / 1e6, band.width_hz / 1e6, loss_at_tone(frequency, response_db, CENTRE_HZ)
    except MeasurementError as error:
        raise BenchError(f"model response: {error}") from None


def model_session(corner, tables, fc, bc, name):
    return NgspiceSession(model_deck(tables, fc, bc), corner.workdir, corner.workdir / f"{name}.log",
                          osdi=osdi_files())


def alter_model(session, name, values, fields):
    # one parameter a line: altermod takes the first of several and drops the rest unread
    for field in fields:
        session.command(f"altermod {name} {field}={values[field]:.9g}")


def code_map(corner):
    """Every pair of codes through the model fitted at the corner, one alteration at a time.
    The held pair is run again in a fresh deck, which the altered session must reproduce."""
    fc, bc = trimmed_codes(corner)
    block_runs(corner, fc, bc, corner.workdir / "blocks")
    tables = fit_model(corner, fc, bc, corner.workdir / "blocks")
    rows = []
    with model_session(corner, tables, fc, bc, "code_map") as session:
        for frequency_code in FREQUENCY_CODES:
            for which in (1, 2):
                alter_model(session, f"bank{which}", tables.bank_at(frequency_code), BANK_FIELDS[1:])
            for bias_code in BIAS_CODES:
                for which in (1, 2):
                    alter_model(session, f"resonator{which}", tables.resonator(which, bias_code),
                                RESONATOR_FIELDS[2:])
                rows.append((frequency_code, bias_code, *response(session)))
    rows = np.array(rows)
    np.savetxt(corner.workdir / "code_map.csv", rows, delimiter=",", comments="",
               header="frequency_code,bias_code," + COLUMNS, fmt=["%d", "%d", "%.6g", "%.6g", "%.6g"])

    held = rows[(rows[:, 0] == fc) & (rows[:, 1] == bc)][0]
    with model_session(corner, tables, fc, bc, "held") as session:
        fresh = response(session)
    if not np.allclose(held[2:], fresh, rtol=1e-6, atol=1e-6):
        raise BenchError(f"the altered model gives {held[2:]} at the held codes, a fresh deck {fresh}")
    figure("held_midpoint_mhz", held[2])
    figure("held_loss_db", held[4])
    passing = (np.abs(rows[:, 2] - 2440) <= 30) & (rows[:, 3] >= 450) & (rows[:, 4] <= 3.5)
    figure("pairs_in_specification", int(np.sum(passing)))


def temperature_sweep(corner):
    """The codes trimmed at 27 C and 1.2 V held from -20 to 85 C at the corner's supply,
    with the model fitted afresh at each temperature from block runs at the held codes."""
    fc, bc = trimmed_codes(corner)
    bias_codes, frequency_codes = sorted({0, bc}), sorted({0, fc, 15})
    rows = []
    for temperature in TEMPERATURES_C:
        here = replace(corner, temp=float(temperature), workdir=corner.workdir / f"t{temperature}")
        block_runs(here, fc, bc, here.workdir / "blocks", bias_codes, frequency_codes)
        tables = fit_model(here, fc, bc, here.workdir / "blocks", bias_codes, frequency_codes)
        with model_session(here, tables, fc, bc, "model") as session:
            rows.append((temperature, *response(session)))
    rows = np.array(rows)
    np.savetxt(corner.workdir / "temperature.csv", rows, delimiter=",", comments="",
               header="temperature_c," + COLUMNS, fmt=["%d", "%.6g", "%.6g", "%.6g"])
    figure("midpoint_spread_mhz", float(np.ptp(rows[:, 1])))
    figure("loss_worst_db", float(np.max(rows[:, 3])))


def main():
    record = {"code_map": code_map, "temperature": temperature_sweep}
    if len(sys.argv) != 2 or sys.argv[1] not in record:
        raise BenchError(f"usage: python3 -m benches.model_records {'|'.join(record)}")
    try:
        record[sys.argv[1]](Corner.from_environment())
    except FitError as error:
        raise BenchError(f"model fit: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(run("model_records", main))
