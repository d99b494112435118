"""Touchstone bench: trim, then the two-port's S-parameters from ngspice's sp analysis, checked
against the filter bench's AC figure, and the noise figure two ways."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import (ROOT, BenchError, Corner, figure, move_to_corner, replaced, run,
                            trimmed_session)
from benches.measure import noise_figure_at_290k_db, noise_figure_db, value_at
from trim.fixture import filter_deck
from simulator.ngspice import NgspiceSession

CHECK_HZ = 2.44e9
SWEEP = "lin 901 0.5g 5g"
AGREEMENT_DB = 0.05
REFERENCE_OHM = 50.0

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
PARAMETERS = ("s", "y", "z", "h", "g")


class TouchstoneError(ValueError):
    pass


@dataclass
class Touchstone:
    frequency_hz: np.ndarray
    s: np.ndarray
    reference_ohm: float

    def s21_db(self):
        return 20 * np.log10(np.abs(self.s[:, 1, 0]))


def _options(words, where):
    unit, parameter, form, reference = "ghz", "s", "ma", 50.0
    words = [word.lower() for word in words]
    index = 0
    while index < len(words):
        word = words[index]
        if word in FREQUENCY_UNITS:
            unit = word
        elif word in PARAMETERS:
            parameter = word
        elif word in FORMATS:
            form = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                reference = float(words[index])
            except ValueError:
                raise TouchstoneError(f"{where}: reference {words[index]!r} is not a number") from None
            if not np.isfinite(reference) or reference <= 0:
                raise TouchstoneError(f"{where}: reference {reference!r} ohm")
        else:
            raise TouchstoneError(f"{where}: unknown option {word!r}")
        index += 1
    if parameter != "s":
        raise TouchstoneError(f"{where}: {parameter.upper()}-parameters are not read, only S")
    return FREQUENCY_UNITS[unit], form, reference


def _complex(first, second, form):
    if form == "ri":
        return first + 1j * second
    magnitude = first if form == "ma" else 10 ** (first / 20)
    return magnitude * np.exp(1j * np.radians(second))


def read_touchstone(path):
    """A two-port Touchstone (version 1) file of S-parameters in RI, MA or DB form."""
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: only two-port .s2p files are read")
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")

    options = None
    numbers = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path.name} line {number}"
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if options is not None or numbers:
                raise TouchstoneError(f"{where}: option line after the first or after data")
            options = _options(line[1:].split(), where)
            continue
        if line.startswith("["):
            raise TouchstoneError(f"{where}: version 2 keywords are not read")
        for word in line.split():
            try:
                value = float(word)
            except ValueError:
                raise TouchstoneError(f"{where}: {word!r} is not a number") from None
            if not np.isfinite(value):
                raise TouchstoneError(f"{where}: {word!r} is not finite")
            numbers.append(value)

    if options is None:
        raise TouchstoneError(f"{path}: no option line")
    if not numbers:
        raise TouchstoneError(f"{path}: no data")
    if len(numbers) % 9:
        raise TouchstoneError(f"{path}: {len(numbers)} numbers do not make whole two-port records")
    scale, form, reference = options

    records = np.array(numbers).reshape(-1, 9)
    frequency = records[:, 0] * scale
    if np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequencies must increase (noise blocks are not read)")
    values = _complex(records[:, 1::2], records[:, 2::2], form)
    # version 1 orders a two-port's record as S11, S21, S12, S22
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return Touchstone(frequency, s, reference)


def port_deck(corner):
    """The filter deck with ngspice's port sources in place of the 50 ohm source and load."""
    deck = filter_deck(corner.header, corner.netlist, ROOT, save=())
    deck = replaced(deck, "Vsrc src 0 dc 0 ac 1",
                    f"Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 {REFERENCE_OHM:g}")
    deck = replaced(deck, "Rsrc src rfin 50", "")
    return replaced(deck, "Rload rfout 0 50",
                    f"Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {REFERENCE_OHM:g}")


def main():
    corner = Corner.from_environment()
    target = corner.workdir / f"antq_{corner.name}.s2p"

    # AC and .noise as the filter bench runs them
    deck = replaced(filter_deck(corner.header, corner.netlist, ROOT, save=()),
                    "Rload rfout 0 50", "Rload rfout 0 50 noisy=0")
    session, result = trimmed_session(corner, deck=deck)
    codes = (result.fc_code, result.bc_code)
    with session:
        move_to_corner(session, corner, *codes)
        session.command(f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}")
        s21_ac_db = 20 * np.log10(np.abs(2 * session.vector("v(rfout)")[0]))
        session.command("destroy all")
        session.command(f"noise v(rfout) vsrc lin 1 {CHECK_HZ:g} {CHECK_HZ:g}")
        density = session.vector("noise1.inoise_spectrum").real[0] ** 2

    # sp analysis in its own session, same codes
    with NgspiceSession(port_deck(corner), corner.workdir, corner.workdir / "sp.log") as session:
        move_to_corner(session, corner, *codes)
        session.command(f"sp {SWEEP} 0")
        session.command(f"let Rbase = {REFERENCE_OHM:g}")
        target.unlink(missing_ok=True)
        session.command(f"wrs2p {target}")
        session.command("destroy all")
        session.command(f"sp lin 1 {CHECK_HZ:g} {CHECK_HZ:g} 1")
        nf_sp = session.vector("NF")
        if nf_sp.size != 1 or not np.isfinite(nf_sp[0]):
            raise BenchError(f"sp gave NF {nf_sp!r}")
        nf_sp_db = float(np.real(nf_sp[0]))

    try:
        sparameters = read_touchstone(target)
    except TouchstoneError as error:
        raise BenchError(f"written Touchstone file: {error}") from None
    if sparameters.reference_ohm != REFERENCE_OHM:
        raise BenchError(f"{target.name} is referred to {sparameters.reference_ohm:g} ohm")
    s21_s2p_db = value_at(sparameters.frequency_hz, sparameters.s21_db(), CHECK_HZ)

    figure("points", len(sparameters.frequency_hz))
    figure("s21_db_s2p", s21_s2p_db)
    figure("s21_db_ac", s21_ac_db)
    figure("s21_diff_db", s21_s2p_db - s21_ac_db)
    figure("nf_sp_db", nf_sp_db)
    figure("nf_sp_290k_db", noise_figure_at_290k_db(nf_sp_db, corner.temp))
    figure("nf_noise_db", noise_figure_db(density, corner.temp))
    if abs(s21_s2p_db - s21_ac_db) > AGREEMENT_DB:
        raise BenchError(f"|S21| from the Touchstone file differs from AC by "
                         f"{s21_s2p_db - s21_ac_db:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(run("touchstone", main))
