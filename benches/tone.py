"""Tone bench: trim, then a 2.44 GHz tone through the filter in transient at -30 and -15 dBm."""

import sys

import numpy as np

from benches.common import ROOT, Corner, figure, move_to_corner, replaced, run, trimmed_session
from benches.measure import tone_amplitude
from trim.fixture import filter_deck, reference_current

TONE_HZ = 2.44e9
SOURCE_OHM = 50.0
RAMP = 2e-9
STOP = 24e-9
WINDOW = (14e-9, 24e-9)


def open_circuit_peak(dbm):
    """Peak open-circuit voltage of a 50 ohm source that offers `dbm` of available power."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def tone_deck(corner):
    """The trim's fixture with a ramped sine in series with the AC source. The sine's
    amplitude is the DC level of vamp, zero while the trim runs."""
    deck = filter_deck(corner.header, corner.netlist, ROOT,
                       save=("v(rfin)", "v(rfout)", "i(vsup)", "i(iref)"))
    return replaced(deck, "Vsrc src 0 dc 0 ac 1",
                    "Vsrc ssrc 0 dc 0 ac 1\n"
                    f"Btone src ssrc v = v(amp) * sin(2 * pi * {TONE_HZ:g} * time) * min(time / {RAMP:g}, 1)\n"
                    "Vamp amp 0 dc 0")


def run_tone(session, dbm, vdd, temp):
    session.command(f"alter vamp dc = {open_circuit_peak(dbm):.6g}")
    session.command(f"tran 2p {STOP:g} 0 2p")
    time = session.vector("time").real
    gain = 2 * tone_amplitude(time, session.vector("v(rfout)").real, TONE_HZ, *WINDOW) / open_circuit_peak(dbm)
    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    supply = -np.trapezoid(session.vector("i(vsup)").real[keep], time[keep]) / (WINDOW[1] - WINDOW[0])
    power = vdd * (supply + reference_current(temp))
    session.command("destroy all")
    return 20 * np.log10(gain), power


def main():
    corner = Corner.from_environment()
    session, result = trimmed_session(corner, deck=tone_deck(corner))
    with session:
        move_to_corner(session, corner, result.fc_code, result.bc_code)
        small, power = run_tone(session, -30, corner.vdd, corner.temp)
        large, _ = run_tone(session, -15, corner.vdd, corner.temp)
    figure("gain_db", small)
    figure("gain_drop_db", small - large)
    figure("power_mw", power * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(run("tone", main))
