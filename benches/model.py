"""Model bench: trim the transistor filter, fit the Verilog-A model to block runs at the
corner, and compare |S21| at 2.44 GHz at the held codes."""

import sys

import numpy as np

from benches.common import (BenchError, Corner, code_levels, figure, hold_codes, includes,
                            move_to_corner, run, trimmed_session)
from benches.measure import value_at
from benches.resonators import each_driven_alone, resonators_deck
from model.card import ModelTables, model_deck, osdi_files
from model.fit import (PORTS, FitError, as_record, fit_bank, fit_jinv, fit_resonator,
                       read_block_run, split_loss, write_block_run, write_table)
from trim.fixture import DETECTOR_READINGS, reference_current, spice_options
from trim.measure import passband
from trim.procedure import BIAS_CODES, CENTRE_HZ, FREQUENCY_CODES
from simulator.ngspice import NgspiceSession, analysis_temperatures

FIT_SWEEP = "ac lin 51 2.2g 2.7g"
COMPARE_SWEEP = "ac lin 181 1.6g 3.4g"
BANK_DC_OHM = 1e9


def sweep(session, line, temperature):
    """One AC sweep, which must have run at the block run's temperature."""
    ran = analysis_temperatures(session.command(line))
    if not ran or any(abs(t - temperature) > 1e-6 for t in ran):
        raise BenchError(f"{line} ran at TEMP {ran or 'unknown'}, not {temperature:g} C")
    return session.vector("frequency").real


def at_temperature(lines, corner):
    """Include lines with the block run's temperature after the header, since the last
    .temp card wins."""
    return [lines[0], f".temp {corner.temp:g}", *lines[1:]]


# block runs, each written to the run folder and read back by the fit

def resonator_runs(corner, fc, folder, bias_codes=BIAS_CODES):
    """Both resonators alone with their inductors at each bias code, each driven by 1 A."""
    deck = resonators_deck(corner, fc, 0, netlist_lines=at_temperature(includes(corner), corner), ac=True)
    with NgspiceSession(deck, corner.workdir, corner.workdir / "resonators.log") as session:
        for bc in bias_codes:
            hold_codes(session, fc, bc, corner.vdd)
            columns = {}
            for node in each_driven_alone(session):
                frequency = sweep(session, FIT_SWEEP, corner.temp)
                columns[f"z_{node}"] = session.vector(f"v({node})")
            write_block_run(folder / f"resonators_bc{bc:02d}.csv", frequency, columns)


def frequency_pins(fc, vdd):
    return {pin: level for pin, level in code_levels(fc, 0, vdd).items() if pin.startswith("fc")}


def bank_deck(corner):
    return "\n".join([
        "* antq bank alone", *at_temperature(includes(corner), corner), spice_options(klu=True),
        f"Vsup vdd 0 dc {corner.vdd:.6g}",
        *(f"V{pin} {pin} 0 dc 0" for pin in frequency_pins(0, corner.vdd)),
        "xbank res fc0 fc1 fc2 fc3 vdd 0 antq_capbank",
        # the top plates have no DC path of their own; the inductor gives them one in the filter
        f"Rdc res 0 {BANK_DC_OHM:g}",
        "Iin 0 res dc 0 ac 1",
        ".end",
    ]) + "\n"


def bank_runs(corner, folder, frequency_codes=FREQUENCY_CODES):
    with NgspiceSession(bank_deck(corner), corner.workdir, corner.workdir / "bank.log") as session:
        for fc in frequency_codes:
            for pin, level in frequency_pins(fc, corner.vdd).items():
                session.command(f"alter v{pin} dc = {level:.6g}")
            frequency = sweep(session, FIT_SWEEP, corner.temp)
            admittance = 1 / session.vector("v(res)") - 1 / BANK_DC_OHM
            session.command("destroy all")
            write_block_run(folder / f"bank_fc{fc:02d}.csv", frequency, {"y_res": admittance})


def core_deck(corner, fc, bc):
    return "\n".join([
        "* antq core with its inductors, every port held by a source",
        *at_temperature(includes(corner), corner),
        spice_options(klu=True),
        f"Vsup vdd 0 dc {corner.vdd:.6g}",
        *(f"V{pin} {pin} 0 dc {level:.6g}" for pin, level in code_levels(fc, bc, corner.vdd).items()),
        f"Iref 0 iref dc {reference_current(corner.temp):.6g}",
        "Rref iref 0 1meg",
        "Cref iref 0 0.2p",
        "Vden den 0 dc 0",
        *(f"Rm{pin} {pin} 0 10meg" for pin in DETECTOR_READINGS),
        "xcore rfin rfout res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 den vdet_in vdet_out",
        "+ vdet_ref vdd 0 antq_core",
        "xind1 res1 tap1 0 ind_tapped",
        "xind2 res2 tap2 0 ind_tapped",
        *(f"Vp{port} {port} 0 dc 0 ac 0" for port in PORTS),
        ".end",
    ]) + "\n"


def core_run(corner, fc, bc, folder):
    """Admittance matrix between rfin, res1, res2 and rfout: one port driven at a time."""
    columns = {}
    with NgspiceSession(core_deck(corner, fc, bc), corner.workdir, corner.workdir / "core.log") as session:
        for driven in PORTS:
            for port in PORTS:
                session.command(f"alter vp{port} acmag={1 if port == driven else 0}")
            frequency = sweep(session, FIT_SWEEP, corner.temp)
            for port in PORTS:
                # a source's current flows in at its + node, so the current into the core is -i
                columns[f"y_{port}_{driven}"] = -session.vector(f"i(vp{port})")
            session.command("destroy all")
    write_block_run(folder / "core.csv", frequency, columns)


# the fit

def block_runs(corner, fc, bc, folder, bias_codes=BIAS_CODES, frequency_codes=FREQUENCY_CODES):
    resonator_runs(corner, fc, folder, bias_codes)
    bank_runs(corner, folder, frequency_codes)
    core_run(corner, fc, bc, folder)


def fit_model(corner, fc, bc, folder, bias_codes=BIAS_CODES, frequency_codes=FREQUENCY_CODES):
    """Model tables from the block runs in `folder`, written to the run folder."""
    banks, bank_admittance = [], {}
    for code in frequency_codes:
        frequency, columns = read_block_run(folder / f"bank_fc{code:02d}.csv", ["y_res"])
        bank_admittance[code] = columns["y_res"]
        fit = fit_bank(frequency, columns["y_res"], f"bank at code {code}")
        banks.append({"frequency_code": code, "c_bank": fit.c_bank, "g_bank": fit.g_bank})

    runs = {code: read_block_run(folder / f"resonators_bc{code:02d}.csv", ["z_res1", "z_res2"])
            for code in bias_codes}
    resonators, alone = [], {}
    for which in (1, 2):
        fits = {}
        for code, (frequency, columns) in runs.items():
            total = 1 / columns[f"z_res{which}"]
            if code == bc:
                alone[which] = total
            fits[code] = fit_resonator(frequency, total - bank_admittance[fc],
                                       f"resonator {which} at bias code {code}")
        r_loss, r_neg = split_loss({code: fit.r_net for code, fit in fits.items()})
        resonators += [{"resonator": which, "bias_code": code, "l_eq": fit.l_eq, "r_loss": r_loss,
                        "r_neg": r_neg[code], "c_res": fit.c_res} for code, fit in fits.items()]

    names = [f"y_{port}_{driven}" for driven in PORTS for port in PORTS]
    frequency, columns = read_block_run(folder / "core.csv", names)
    matrix = np.array([[columns[f"y_{port}_{driven}"] for driven in PORTS] for port in PORTS])
    jinv = fit_jinv(frequency, matrix, [alone[1], alone[2]])

    write_table(corner.workdir / "model_resonators.csv", resonators)
    write_table(corner.workdir / "model_bank.csv", banks)
    write_table(corner.workdir / "model_jinv.csv", [as_record(jinv)])
    return ModelTables.read(corner.workdir)


def s21_db(session, sweep_line=COMPARE_SWEEP):
    """|S21| in dB of one AC sweep of a deck between 50 ohm ports."""
    session.command(sweep_line)
    frequency = session.vector("frequency").real
    response = 20 * np.log10(np.abs(2 * session.vector("v(rfout)")))
    session.command("destroy all")
    return frequency, response


def main():
    corner = Corner.from_environment()
    session, result = trimmed_session(corner)
    with session:
        move_to_corner(session, corner, result.fc_code, result.bc_code)
        frequency, transistors = s21_db(session)
    fc, bc = result.fc_code, result.bc_code

    folder = corner.workdir / "blocks"
    block_runs(corner, fc, bc, folder)
    try:
        tables = fit_model(corner, fc, bc, folder)
        compiled = osdi_files()
    except FitError as error:
        raise BenchError(f"model: {error}") from None

    with NgspiceSession(model_deck(tables, fc, bc), corner.workdir, corner.workdir / "model.log",
                        osdi=compiled) as session:
        model_frequency, model = s21_db(session)
    if not np.array_equal(model_frequency, frequency):
        raise BenchError("model and transistor sweeps differ")

    transistor_db = value_at(frequency, transistors, CENTRE_HZ)
    model_db = value_at(frequency, model, CENTRE_HZ)
    figure("s21_transistors_db", transistor_db)
    figure("s21_model_db", model_db)
    figure("s21_err_db", abs(model_db - transistor_db))
    band = passband(frequency, model)
    figure("model_fc_mhz", band.midpoint_hz / 1e6)
    figure("model_bw3db_mhz", band.width_hz / 1e6)
    np.savetxt(corner.workdir / "s21.csv", np.column_stack([frequency, transistors, model]),
               delimiter=",", header="frequency_hz,transistors_db,model_db", comments="", fmt="%.9g")

    # the fitted figures at the held codes
    for which in (1, 2):
        fitted = tables.resonator(which, bc)
        figure(f"l_eq{which}_nh", fitted["l_eq"] * 1e9)
        figure(f"r_loss{which}_ohm", fitted["r_loss"])
        figure(f"r_neg{which}_ohm", fitted["r_neg"])
        figure(f"c_res{which}_ff", fitted["c_res"] * 1e15)
    figure("c_bank_ff", tables.bank_at(fc)["c_bank"] * 1e15)
    figure("c_bank_code0_ff", tables.bank_at(0)["c_bank"] * 1e15)
    figure("c_bank_span_ff", (tables.bank_at(15)["c_bank"] - tables.bank_at(0)["c_bank"]) * 1e15)
    figure("c01_ff", tables.jinv["c01"] * 1e15)
    figure("c12_ff", tables.jinv["c12"] * 1e15)
    figure("c23_ff", tables.jinv["c23"] * 1e15)
    return 0


if __name__ == "__main__":
    sys.exit(run("model", main))
