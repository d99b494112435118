"""Rated voltages of the kit's devices, the devices of a netlist, and the peaks across them."""

import itertools
import re
from dataclasses import dataclass, field

import numpy as np

from benches.measure import MeasureError

# Every terminal pair of the thin-oxide MOS is held to 1.6 V, the safe-operating-area limits on
# the kit's own lv model cards, which sit under the process specification's VGS <= 1.65 V and its
# drain breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS). The reasons are in the RF input
# rating note.
THIN_OXIDE_V = 1.6
# MIM breakdown at least 15 V, and no other limit is stated for it
MIM_V = 15.0


@dataclass(frozen=True)
class Rating:
    terminals: tuple
    volts: float

    def pairs(self):
        return list(itertools.combinations(self.terminals, 2))


RATINGS = {
    "sg13_lv_nmos": Rating(("d", "g", "s", "b"), THIN_OXIDE_V),
    "sg13_lv_pmos": Rating(("d", "g", "s", "b"), THIN_OXIDE_V),
    "cap_cmim": Rating(("plus", "minus"), MIM_V),
}

# kit devices for which the process specification states no voltage limit
UNRATED = {"rhigh", "rppd", "rsil"}

# plain SPICE elements of our own models and of the extraction: wiring capacitance, the lumped
# inductor, the extractor's tie-offs of floating nets
PLAIN_ELEMENTS = set("rclk")


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple
    size: str = ""

    @property
    def kind(self):
        return f"{self.model} {self.size}".strip()

    def describe(self):
        terminals = RATINGS[self.model].terminals
        nets = " ".join(f"{t}={n}" for t, n in zip(terminals, self.nodes))
        return f"{self.path} ({self.kind} {nets})"


def spice_lines(text):
    """Logical lines of a SPICE file: continuations joined, comments and blanks dropped,
    in lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def instance_call(words):
    """Nodes and subcircuit of an X line: the words before the first parameter."""
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 2:
        raise MeasureError(f"instance {words[0]} names no nodes and subcircuit")
    return positional[:-1], positional[-1]


def parse_subcircuits(text):
    """Every .subckt of a netlist with its ports and its instance lines."""
    found = {}
    current = None
    for line in spice_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            if current.name in found:
                raise MeasureError(f"subcircuit {current.name} is defined twice")
            found[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            current.instances.append(words)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return found


def flatten(subcircuits, top_line):
    """Rated devices under one top-level instance line, each with its nodes as ngspice names
    them (instance path and net inside a subcircuit, the parent's net on a port). A
    subcircuit that is neither defined nor a known kit device fails, and so does a
    device card that this module does not know."""
    words = re.sub(r"\s*=\s*", "=", top_line.lower()).split()
    nodes, name = instance_call(words)
    devices = []
    unrated = []

    def visit(path, subcircuit_name, connections, depth):
        if depth > 20:
            raise MeasureError(f"subcircuits nest deeper than 20 levels at {path}")
        subcircuit = subcircuits.get(subcircuit_name)
        if subcircuit is None:
            raise MeasureError(f"subcircuit {subcircuit_name} of {path} is not in the netlist")
        if len(connections) != len(subcircuit.ports):
            raise MeasureError(f"{path} connects {len(connections)} nodes to {subcircuit_name}, "
                               f"which has {len(subcircuit.ports)} ports")
        ports = dict(zip(subcircuit.ports, connections))

        def node(net):
            if net in ports:
                return ports[net]
            return "0" if net in ("0", "gnd") else f"{path}.{net}"

        for card in subcircuit.instances:
            letter = card[0][0]
            where = f"{path}.{card[0]}"
            if letter == "x":
                inner_nodes, model = instance_call(card)
                inner_nodes = [node(net) for net in inner_nodes]
                if model in RATINGS:
                    rating = RATINGS[model]
                    if len(inner_nodes) != len(rating.terminals):
                        raise MeasureError(f"{where}: {model} with {len(inner_nodes)} nodes")
                    values = dict(word.split("=", 1) for word in card if "=" in word)
                    size = " ".join(f"{key}={values[key]}" for key in ("w", "l") if key in values)
                    devices.append(Device(where, model, tuple(inner_nodes), size))
                elif model in UNRATED:
                    unrated.append(where)
                else:
                    visit(where, model, inner_nodes, depth + 1)
            elif letter not in PLAIN_ELEMENTS:
                raise MeasureError(f"{where}: no rating for a {card[0][0].upper()} element")

    visit(words[0], name, nodes, 0)
    if not devices:
        raise MeasureError(f"no rated device under {words[0]}")
    return devices, unrated


def plate_partners(devices, node):
    """Nodes across a MIM from `node`, which tell an unnamed net of an extraction apart."""
    partners = set()
    for device in devices:
        if device.model == "cap_cmim" and node in device.nodes:
            partners.update(other for other in device.nodes if other != node)
    return sorted(partners)


def probed_nodes(devices):
    """Nodes to save, ground left out."""
    return sorted({node for device in devices for node in device.nodes if node != "0"})


def peak_across(first, second):
    """Largest |first - second| over a run, from two node voltages on one time base."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise MeasureError(f"peak_across: waveforms of shapes {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("peak_across: non-finite voltage")
    return float(np.max(np.abs(first - second)))


@dataclass(frozen=True)
class PairPeak:
    device: Device
    pair: tuple
    peak: float
    rating: float

    @property
    def ratio(self):
        return self.peak / self.rating

    def describe(self):
        return (f"{self.device.describe()} {self.pair[0]}-{self.pair[1]} peak {self.peak:.3f} V "
                f"against {self.rating:g} V")


def device_peaks(devices, waveforms):
    """Peak across every rated pair of every device. `waveforms` maps a node to its voltage
    over the run; ground may be absent."""
    if not waveforms:
        raise MeasureError("device_peaks: no waveforms")
    ground = np.zeros_like(np.asarray(next(iter(waveforms.values())), dtype=float))
    peaks = []
    for device in devices:
        rating = RATINGS[device.model]
        voltage = {}
        for terminal, node in zip(rating.terminals, device.nodes):
            if node == "0":
                voltage[terminal] = ground
            elif node in waveforms:
                voltage[terminal] = waveforms[node]
            else:
                raise MeasureError(f"{device.path}: no waveform for node {node}")
        for pair in rating.pairs():
            peak = peak_across(voltage[pair[0]], voltage[pair[1]])
            peaks.append(PairPeak(device, pair, peak, rating.volts))
    return peaks


def worst_of_each_kind(peaks):
    """The worst pair of each kind of device (model and size), worst kind first."""
    kinds = {}
    for entry in peaks:
        kinds.setdefault(entry.device.kind, []).append(entry)
    return sorted((worst(group) for group in kinds.values()), key=lambda entry: -entry.ratio)


def worst(peaks):
    """The pair nearest to or furthest over its rating."""
    peaks = list(peaks)
    if not peaks:
        raise MeasureError("worst: no peaks")
    for entry in peaks:
        if not (np.isfinite(entry.peak) and entry.peak >= 0 and entry.rating > 0):
            raise MeasureError(f"worst: peak {entry.peak!r} against rating {entry.rating!r}")
    return max(peaks, key=lambda entry: entry.ratio)


@dataclass
class Bisection:
    passed: float | None
    failed: float | None
    tried: list

    def figure(self):
        """The highest level that passed, or where none did, the lowest that failed."""
        return self.passed if self.passed is not None else self.failed


def bisect_rating(passes, low, high, sessions):
    """Bisection on the level between `low` and `high`, neither of them tried, with exactly
    `sessions` calls of passes(level). Returns the highest level that passed and the lowest
    that failed."""
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasureError(f"bisect_rating: bracket {low!r} to {high!r}")
    if not isinstance(sessions, int) or sessions < 1:
        raise MeasureError(f"bisect_rating: {sessions!r} sessions")
    passed, failed, tried = None, None, []
    for _ in range(sessions):
        level = (low + high) / 2
        verdict = passes(level)
        if not isinstance(verdict, (bool, np.bool_)):
            raise MeasureError(f"bisect_rating: verdict {verdict!r} at {level:g}")
        tried.append((level, bool(verdict)))
        if verdict:
            passed, low = level, level
        else:
            failed, high = level, level
    return Bisection(passed, failed, tried)
