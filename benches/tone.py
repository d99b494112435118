"""Tone bench: trim, then a 2.44 GHz tone through the filter in transient at -30 and -15 dBm."""

import sys

import numpy as np

from benches.common import (ROOT, BenchError, Corner, figure, move_to_corner, replaced, run,
                            trimmed_session)
from benches.measure import tone_amplitude
from trim.fixture import filter_deck, reference_current
from simulator.ngspice import NgspiceSession

TONE_HZ = 2.44e9
SOURCE_OHM = 50.0
RAMP = 2e-9
# The tone settles by 8 ns: gain within 0.0002 dB and power within 0.03 % of a 14-24 ns window
# (ss_cold and ff_cold, -30 and -15 dBm, extracted). 2 ps stays, since 4 ps reads 0.008 dB low.
STOP = 16e-9
WINDOW = (8e-9, 16e-9)
REPEAT_TOLERANCE_DB = 0.02


def open_circuit_peak(dbm):
    """Peak open-circuit voltage of a 50 ohm source that offers `dbm` of available power."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def tone_deck(corner):
    """The trim's fixture with a ramped sine in series with the AC source. The sine's
    amplitude is the DC level of vamp, zero while the trim runs."""
    deck = filter_deck(corner.header, corner.netlist, ROOT,
                       save=("v(rfin)", "v(rfout)", "i(vsup)", "i(iref)"), klu=True)
    return replaced(deck, "Vsrc src 0 dc 0 ac 1",
                    "Vsrc ssrc 0 dc 0 ac 1\n"
                    f"Btone src ssrc v = v(amp) * sin(2 * pi * {TONE_HZ:g} * time) * min(time / {RAMP:g}, 1)\n"
                    "Vamp amp 0 dc 0")


def run_tone(corner, codes, dbm, name, stop=STOP, window=WINDOW):
    """One tone in a fresh session, since consecutive transients in one session drift."""
    with NgspiceSession(tone_deck(corner), corner.workdir, corner.workdir / f"{name}.log") as session:
        move_to_corner(session, corner, *codes)
        session.command(f"alter vamp dc = {open_circuit_peak(dbm):.6g}")
        session.command(f"tran 2p {stop:g} 0 2p")
        time = session.vector("time").real
        rfout = session.vector("v(rfout)").real
        supply = session.vector("i(vsup)").real
    gain = 2 * tone_amplitude(time, rfout, TONE_HZ, *window) / open_circuit_peak(dbm)
    keep = (time >= window[0]) & (time <= window[1])
    current = -np.trapezoid(supply[keep], time[keep]) / (window[1] - window[0])
    power = corner.vdd * (current + reference_current(corner.temp))
    return 20 * np.log10(gain), power


def main():
    corner = Corner.from_environment()
    session, result = trimmed_session(corner, deck=tone_deck(corner))
    session.close()
    codes = (result.fc_code, result.bc_code)

    small, power = run_tone(corner, codes, -30, "tone_30dbm")
    large, _ = run_tone(corner, codes, -15, "tone_15dbm")
    repeat, _ = run_tone(corner, codes, -30, "tone_30dbm_repeat")
    figure("gain_db", small)
    figure("gain_drop_db", small - large)
    figure("power_mw", power * 1e3)
    figure("repeat_diff_db", abs(repeat - small))
    if abs(repeat - small) > REPEAT_TOLERANCE_DB:
        raise BenchError(f"the repeated -30 dBm tone differs by {abs(repeat - small):.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(run("tone", main))
