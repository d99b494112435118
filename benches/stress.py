"""Stress bench: the RF input rating of the trimmed filter, the highest available power at
which no device sees more than its rated voltage."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.common import (ROOT, BenchError, Corner, figure, move_to_corner, replaced, run,
                            trimmed_codes)
from benches.device_stress import (RATINGS, bisect_rating, device_peaks, flatten,
                                   parse_subcircuits, plate_partners, probed_nodes, worst,
                                   worst_of_each_kind)
from benches.measure import MeasureError, tone_amplitude
from benches.tone import open_circuit_peak
from trim.fixture import filter_deck, macro_levels
from simulator.ngspice import NgspiceSession

# in band, and the blockers below and above it
TONES_HZ = (2.44e9, 1.9e9, 5.5e9)
# The datasheet's RF input rating at 2.44 GHz, where the compression sweep stops: the least
# rating of the corners run since the detector's drain switches (ff_cold; tt gives +3.75 dBm).
RATED_INPUT_DBM = 1.25
BRACKET_DBM = (-10.0, 10.0)
SESSIONS = 4
SWEEP_DBM = tuple(range(-20, 11, 2))

RAMP = 2e-9
# The envelope settles within 4 ns (40 ns runs at ff_cold found the same peaks at each tone),
# and 5 ps keeps 36 points a period at 5.5 GHz, where a sampled peak reads at most 0.4 % low.
STOP = 10e-9
STEP = 5e-12
GAIN_PERIODS = 10


def tone_name(frequency):
    """2.44e9 -> 2g44, for figure names."""
    return f"{frequency / 1e9:g}".replace(".", "g") if frequency % 1e9 else f"{frequency / 1e9:g}g"


def rated_devices(corner):
    """The rated devices of the filter as the bench simulates it, from the netlist files
    and the deck's own instance of the macro."""
    texts = [Path(corner.netlist).read_text()]
    texts += [path.read_text() for path in macro_levels(corner.netlist, ROOT)]
    subcircuits = {}
    for text in texts:
        for name, subcircuit in parse_subcircuits(text).items():
            if name in subcircuits:
                raise MeasureError(f"subcircuit {name} is defined in two files")
            subcircuits[name] = subcircuit
    deck = filter_deck(corner.header, corner.netlist, ROOT)
    tops = [line for line in deck.splitlines() if line.lower().startswith("xdut ")]
    if len(tops) != 1:
        raise BenchError(f"the fixture deck has {len(tops)} xdut lines")
    return flatten(subcircuits, tops[0])


def stress_deck(corner, frequency, nodes):
    """The trim's fixture with a ramped sine behind the 50 ohm source resistor. Its
    amplitude is the DC level of vamp."""
    save = ["v(rfout)"] + [f"v({node})" for node in nodes if node != "rfout"]
    deck = filter_deck(corner.header, corner.netlist, ROOT, save=save, klu=True)
    return replaced(deck, "Vsrc src 0 dc 0 ac 1",
                    "Vsrc ssrc 0 dc 0\n"
                    f"Btone src ssrc v = v(amp) * sin(2 * pi * {frequency:.6g} * time) * min(time / {RAMP:g}, 1)\n"
                    "Vamp amp 0 dc 0")


@dataclass
class Level:
    frequency: float
    dbm: float
    peaks: list
    gain_db: float

    @property
    def worst(self):
        return worst(self.peaks)

    @property
    def passes(self):
        return self.worst.ratio <= 1.0


def run_level(corner, codes, devices, frequency, dbm):
    """One tone level in a fresh session, from the operating point, since consecutive
    transients in one session drift."""
    nodes = probed_nodes(devices)
    name = f"stress_{tone_name(frequency)}_{dbm:+.2f}dbm"
    with NgspiceSession(stress_deck(corner, frequency, nodes), corner.workdir,
                        corner.workdir / f"{name}.log") as session:
        move_to_corner(session, corner, *codes)
        session.command(f"alter vamp dc = {open_circuit_peak(dbm):.6g}")
        session.command(f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
        time = session.vector("time").real
        waveforms = {node: session.vector(f"v({node})").real for node in nodes}
        rfout = session.vector("v(rfout)").real

    start = STOP - (GAIN_PERIODS + 0.5) / frequency
    gain = 2 * tone_amplitude(time, rfout, frequency, start, STOP) / open_circuit_peak(dbm)
    level = Level(frequency, dbm, device_peaks(devices, waveforms), 20 * np.log10(gain))
    print(f"{tone_name(frequency)} {dbm:+.2f} dBm: gain {level.gain_db:+.2f} dB, worst "
          f"{level.worst.describe()}", flush=True)
    return level


def rating_at(corner, codes, devices, frequency):
    levels = {}

    def passes(dbm):
        levels[dbm] = run_level(corner, codes, devices, frequency, dbm)
        return levels[dbm].passes

    result = bisect_rating(passes, *BRACKET_DBM, SESSIONS)
    return result, levels


def located(devices, entry):
    """The limiting pair, with the nets across a MIM from each of its nodes."""
    lines = [entry.describe()]
    for terminal in entry.pair:
        node = entry.device.nodes[RATINGS[entry.device.model].terminals.index(terminal)]
        partners = plate_partners(devices, node) if "." in node else []
        if partners:
            lines.append(f"  its {terminal} node {node} faces {', '.join(partners)} across a MIM")
    return "\n".join(lines)


def rating(corner, codes, devices):
    least = None
    for frequency in TONES_HZ:
        result, levels = rating_at(corner, codes, devices, frequency)
        name = tone_name(frequency)
        value = result.figure()
        figure(f"rating_{name}_dbm", value)
        if result.passed is None:
            print(f"{name}: no level passed, so the rating lies below {value:+.2f} dBm", flush=True)
        elif result.failed is None:
            print(f"{name}: every level passed, so the rating is at least {value:+.2f} dBm", flush=True)
        else:
            print(f"{name}: passes at {result.passed:+.2f} dBm and fails at {result.failed:+.2f} dBm",
                  flush=True)
        if result.failed is not None:
            limit = levels[result.failed].worst
            print(f"{name}: limited at {result.failed:+.2f} dBm by {located(devices, limit)}", flush=True)
            figure(f"limit_{name}_peak_v", limit.peak)
            for entry in worst_of_each_kind(levels[result.failed].peaks)[1:4]:
                print(f"  next: {entry.describe()}", flush=True)
        if least is None or value < least[0]:
            least = (value, name, result, levels)

    value, name, result, levels = least
    figure("rating_dbm", value)
    if result.failed is not None:
        limit = levels[result.failed].worst
        print(f"rating set at {name} by {located(devices, limit)}", flush=True)
        figure("limit_peak_v", limit.peak)
        figure("limit_rating_v", limit.rating)


def sweep(corner, codes, devices, path):
    """Every tone at every level of the sweep, with the worst pair of each kind of device."""
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["tone_ghz", "pin_dbm", "gain_db", "kind", "device", "pair", "peak_v",
                         "rating_v"])
        for frequency in TONES_HZ:
            highest, below = None, True
            for dbm in SWEEP_DBM:
                level = run_level(corner, codes, devices, frequency, dbm)
                for entry in worst_of_each_kind(level.peaks):
                    writer.writerow([f"{frequency / 1e9:g}", f"{dbm:g}", f"{level.gain_db:.4f}",
                                     entry.device.kind, entry.device.path, "-".join(entry.pair),
                                     f"{entry.peak:.4f}", f"{entry.rating:g}"])
                stream.flush()
                if level.passes and below:
                    highest = dbm
                below = below and level.passes
            print(f"{tone_name(frequency)}: highest level of the sweep within every rating "
                  f"{'none' if highest is None else f'{highest:+d} dBm'}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="RF input rating of the trimmed filter")
    parser.add_argument("--sweep", action="store_true",
                        help=f"every level from {SWEEP_DBM[0]} to {SWEEP_DBM[-1]} dBm at each tone")
    arguments = parser.parse_args()

    corner = Corner.from_environment()
    try:
        devices, unrated = rated_devices(corner)
    except (MeasureError, OSError) as error:
        raise BenchError(f"netlist: {error}") from None
    figure("rated_devices", len(devices))
    figure("unrated_devices", len(unrated))
    codes = trimmed_codes(corner)

    try:
        if arguments.sweep:
            sweep(corner, codes, devices, corner.workdir / "stress_sweep.csv")
        else:
            rating(corner, codes, devices)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return 0


if __name__ == "__main__":
    sys.exit(run("stress", main))
