"""What the command benches share: the corner, the decks around the macro, the trim."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from trim.fixture import FilterTester, filter_deck, hold_codes, macro_levels, set_temperature
from trim.procedure import BIAS_CODES, FREQUENCY_CODES, check_code, trim_filter
from simulator.ngspice import NgspiceSession

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run the bench through signoff") from None


def code_levels(fc, bc, vdd):
    """Levels of the code pins for a frequency and a bias code, CMOS at vdd."""
    fc = check_code(fc, FREQUENCY_CODES, "frequency code")
    bc = check_code(bc, BIAS_CODES, "bias code")
    levels = {f"fc{bit}": vdd * (fc >> bit & 1) for bit in range(4)}
    levels.update({f"bc{bit}": vdd * (bc >> bit & 1) for bit in range(5)})
    return levels


def includes(corner):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in macro_levels(corner.netlist, ROOT)]
    return lines


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def replaced(deck, old, new):
    """Change one line of a fixture deck, and fail if it is not there exactly once."""
    if deck.count(old + "\n") != 1:
        raise BenchError(f"fixture line {old!r} not found once")
    return deck.replace(old + "\n", new + "\n")


def trimmed_session(corner, deck=None, name="trim"):
    """Load the whole filter in one session and run the production trim in it."""
    deck = deck or filter_deck(corner.header, corner.netlist, ROOT, klu=True)
    session = NgspiceSession(deck, corner.workdir, corner.workdir / f"{name}.log")
    result = trim_filter(FilterTester(session))
    figure("trim_fc_code", result.fc_code)
    figure("trim_bc_code", result.bc_code)
    figure("trim_ok", int(result.ok))
    if not result.ok:
        print(f"trim failed: {result.reason}", flush=True)
    if result.fc_code is None or result.bc_code is None:
        session.close()
        raise BenchError(f"trim held no codes: {result.reason}")
    return session, result


def trimmed_codes(corner):
    session, result = trimmed_session(corner)
    session.close()
    return result.fc_code, result.bc_code


def move_to_corner(session, corner, fc, bc):
    """Hold the trimmed codes and move to the corner's supply and temperature."""
    set_temperature(session, corner.temp)
    hold_codes(session, fc, bc, corner.vdd)


def run(bench, main):
    """Exit code of a bench: a bench error is reported and fails the run."""
    try:
        return main()
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
