"""Filter bench: trim, then S-parameters, bank span, rejection and noise at the corner."""

import sys

import numpy as np

from benches.common import (ROOT, Corner, figure, hold_codes, move_to_corner, replaced, run,
                            trimmed_session)
from benches.curves import SPARAMETERS, write_curve, write_trim_path
from benches.measure import noise_figure_db, value_at, worst_in_band
from trim.fixture import filter_deck, s_parameters
from trim.measure import passband
from simulator.ngspice import NgspiceSession


def main():
    corner = Corner.from_environment()
    session, result = trimmed_session(corner)
    with session:
        write_trim_path(corner.workdir, result)
        move_to_corner(session, corner, result.fc_code, result.bc_code)

        session.command("ac lin 901 0.5g 5g")
        freq = session.vector("frequency").real
        s21 = 2 * session.vector("v(rfout)")
        s11 = 2 * session.vector("v(rfin)") - 1
        s21_db = 20 * np.log10(np.abs(s21))
        s11_db = 20 * np.log10(np.abs(s11))
        write_curve(corner.workdir, SPARAMETERS, frequency_hz=freq, s21_db=s21_db, s11_db=s11_db)
        band = passband(freq, s21_db)
        il = -value_at(freq, s21_db, 2.44e9)
        figure("fc_mhz", band.midpoint_hz / 1e6)
        figure("bw3db_mhz", band.width_hz / 1e6)
        figure("il_db", il)
        figure("s11_max_db", worst_in_band(freq, s11_db, 2.40e9, 2.48e9))
        figure("rej_1g5_db", -value_at(freq, s21_db, 1.5e9) - il)
        session.command("destroy all")

        # the detectors' loading: the same sweep in trim mode
        session.command(f"alter vden dc = {corner.vdd:.6g}")
        session.command("ac lin 901 0.5g 5g")
        s21_high, s11_high = s_parameters(session)
        figure("den_s21_change_db",
               abs(value_at(freq, 20 * np.log10(np.abs(s21_high)), 2.44e9) + il))
        figure("den_s11_change_db",
               abs(worst_in_band(freq, 20 * np.log10(np.abs(s11_high)), 2.40e9, 2.48e9)
                   - worst_in_band(freq, s11_db, 2.40e9, 2.48e9)))
        session.command("destroy all")
        session.command("alter vden dc = 0")

        # bank span at the held bias code, codes 0 and 15
        midpoints = {}
        for code in (0, 15):
            hold_codes(session, code, result.bc_code, corner.vdd)
            session.command("ac lin 901 0.5g 5g")
            midpoints[code] = passband(session.vector("frequency").real,
                                       20 * np.log10(np.abs(2 * session.vector("v(rfout)")))).midpoint_hz
            session.command("destroy all")
        figure("fc_code0_mhz", midpoints[0] / 1e6)
        figure("fc_code15_mhz", midpoints[15] / 1e6)
        figure("span_mhz", (midpoints[0] - midpoints[15]) / 1e6)

    # Input-referred noise of the 50 ohm source, load made noiseless in the fixture. KLU breaks
    # .noise, so it runs in a fresh Sparse session, which draws the same mismatch sample from
    # the header's seed. Every vector is saved, since .noise needs its own.
    deck = replaced(filter_deck(corner.header, corner.netlist, ROOT, save=()),
                    "Rload rfout 0 50", "Rload rfout 0 50 noisy=0")
    with NgspiceSession(deck, corner.workdir, corner.workdir / "noise.log") as session:
        move_to_corner(session, corner, result.fc_code, result.bc_code)
        session.command("noise v(rfout) vsrc lin 1 2.44g 2.44g")
        density = session.vector("noise1.inoise_spectrum").real[0] ** 2
    figure("nf_db", noise_figure_db(density, corner.temp))
    return 0


if __name__ == "__main__":
    sys.exit(run("filter", main))
