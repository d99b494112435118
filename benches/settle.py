"""Settle bench: loop gates and bank switch nodes after code steps, without RF, in dB of |S21|."""

import re
import sys

import numpy as np

from benches.common import (BenchError, Corner, code_levels, figure, hold_codes, move_to_corner, run,
                            trimmed_session)
from benches.measure import value_at
from benches.resonators import loop_gates, resonators_deck
from simulator.ngspice import NgspiceSession
from trim.procedure import BIAS_CODES, CENTRE_HZ, FREQUENCY_CODES

STEP_AT = 100e-9
EDGE = 1e-9
BIAS_WAIT = 5e-6
OTHER_WAIT = 1e-6
MAX_STEP = 5e-9
UNIT_CAPACITOR = re.compile(r"^(x\S+)\s+(res[12])\s+(\S+)\s+cap_cmim\s+.*\bw=5(?:\.0)?u\b", re.I)


def switch_nodes(netlist_text):
    """Probes of the bank units' switch drains: the far plate of every 5 um unit MIM on res1 or
    res2. An extraction of antq_resonators is flat (xres.NET); a schematic keeps the bank's own
    names (xres.xbank1.d0_0)."""
    flat = re.search(r"^\.subckt antq_resonators .*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if flat and not re.search(r"^x\S+ .* antq_capbank\s*$", flat.group(0), flags=re.M | re.I):
        nodes = {match.group(3) for line in flat.group(0).splitlines()
                 if (match := UNIT_CAPACITOR.match(line))}
        return sorted(f"v(xres.{node})" for node in nodes)
    bank = re.search(r"^\.subckt antq_capbank .*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    units = re.findall(r"^XC\d+_\d+ res (\S+) cap_cmim", bank.group(0), flags=re.M) if bank else []
    return sorted(f"v(xres.{name}.{node})" for name in ("xbank1", "xbank2") for node in units)


def stepped_deck(corner, first, second, switch_at):
    """Both resonators with their code pins stepping from `first` to `second` (fc, bc) at
    `switch_at`, with real edges, each pin a CMOS driver on the corner's supply."""
    deck = resonators_deck(corner, *second)
    before = code_levels(*first, corner.vdd)
    for pin, level in code_levels(*second, corner.vdd).items():
        line = f"V{pin} {pin} 0 dc {level:.6g}\n"
        if line not in deck:
            raise BenchError(f"code pin {pin} not found in the deck")
        wave = (f"V{pin} {pin} 0 pwl(0 {before[pin]:.6g} {switch_at:.6g} {before[pin]:.6g} "
                f"{switch_at + EDGE:.6g} {level:.6g})\n")
        deck = deck.replace(line, wave)
    return deck


def operating_points(corner, codes, probes):
    with NgspiceSession(resonators_deck(corner, *codes), corner.workdir,
                        corner.workdir / "settle_op.log") as session:
        session.command("op")
        return np.array([float(session.vector(probe).real[0]) for probe in probes])


def residual_after_step(corner, first, second, wait, probes, name):
    """Largest |v - final| over the probes at `wait` after the step, and the largest step, from
    a fresh session; the final values come from the operating point at the new codes."""
    start = operating_points(corner, first, probes)
    final = operating_points(corner, second, probes)
    stop = STEP_AT + EDGE + wait
    with NgspiceSession(stepped_deck(corner, first, second, STEP_AT), corner.workdir,
                        corner.workdir / f"{name}.log") as session:
        session.command("save " + " ".join(probes))
        session.command(f"tran 1n {stop:.6g} 0 {MAX_STEP:g}")
        time = session.vector("time").real
        if not np.isclose(time[-1], stop, rtol=1e-6):
            raise BenchError(f"{name}: transient ended at {time[-1]:g} s")
        read = np.array([float(session.vector(probe).real[-1]) for probe in probes])
        at_step = np.array([value_at(time, session.vector(probe).real, STEP_AT) for probe in probes])
    if np.max(np.abs(at_step - start)) > 1e-3:
        raise BenchError(f"{name}: the nodes had not settled at the old codes before the step")
    return float(np.max(np.abs(read - final))), float(np.max(np.abs(final - start)))


def s21_at_centre_db(session, fc, bc, vdd):
    hold_codes(session, fc, bc, vdd)
    session.command(f"ac lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}")
    value = 20 * np.log10(abs(2 * session.vector("v(rfout)")[0]))
    session.command("destroy all")
    return value


def main():
    corner = Corner.from_environment()
    session, result = trimmed_session(corner)
    fc, bc = result.fc_code, result.bc_code
    if bc + 1 not in BIAS_CODES:
        raise BenchError(f"held bias code {bc} leaves no code above it")

    # sensitivities of |S21| at 2.44 GHz at the corner, from AC runs of the whole filter
    with session:
        move_to_corner(session, corner, fc, bc)
        held = s21_at_centre_db(session, fc, bc, corner.vdd)
        per_code_db = s21_at_centre_db(session, fc, bc + 1, corner.vdd) - held
        neighbours = [code for code in (fc - 1, fc + 1) if code in FREQUENCY_CODES]
        per_unit_db = max(abs(s21_at_centre_db(session, code, bc, corner.vdd) - held)
                          for code in neighbours)
    units = FREQUENCY_CODES[-1]
    bank_swing_db = units * per_unit_db
    gates = list(loop_gates(corner))
    gate_per_code_v = float(np.max(np.abs(operating_points(corner, (fc, bc + 1), gates)
                                          - operating_points(corner, (fc, bc), gates))))
    if gate_per_code_v <= 0:
        raise BenchError("the loop gates do not move with the bias code")
    figure("db_per_bias_code", per_code_db)
    figure("db_per_gate_volt", per_code_db / gate_per_code_v)
    figure("db_per_frequency_code", per_unit_db)

    # bias code from 0 to the held code, read 5 us later
    residual, step = residual_after_step(corner, (fc, 0), (fc, bc), BIAS_WAIT, gates, "bias_step")
    figure("gate_step_v", step)
    figure("gate_residual_v", residual)
    figure("settle_bias_db", abs(per_code_db / gate_per_code_v) * residual)

    # every bank unit switched, on and then off, each read 1 us later; an unsettled switch node
    # is counted as that fraction of its unit's whole on-off step, which bounds it from above,
    # and each of the 15 units of a bank as one frequency code's change at the held code
    nodes = switch_nodes(corner.netlist.read_text())
    if len(nodes) != 2 * units:
        raise BenchError(f"found {len(nodes)} bank switch nodes, not {2 * units}")
    low, high = FREQUENCY_CODES[0], FREQUENCY_CODES[-1]
    worst = 0.0
    for first, second, name in (((low, bc), (high, bc), "bank_on"), ((high, bc), (low, bc), "bank_off")):
        residual, step = residual_after_step(corner, first, second, OTHER_WAIT, nodes, name)
        figure(f"{name}_residual_v", residual)
        worst = max(worst, residual / step)
    figure("settle_frequency_db", worst * bank_swing_db)
    return 0


if __name__ == "__main__":
    sys.exit(run("settle", main))
