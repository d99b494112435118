# The whole filter between 50 ohm ports, as the trim and the benches simulate it

import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .procedure import BIAS_CODES, FREQUENCY_CODES, Tester, check_code
from simulator.ngspice import NgspiceSession, SpiceError, analysis_temperatures

TRIM_TEMPERATURE_C = 27.0
TRIM_SUPPLY_V = 1.2
DETECTOR_READINGS = ("vdet_in", "vdet_out", "vdet_ref")
MACRO_LEVELS = ("spice/ind_tapped.spice", "spice/antq_resonators.spice", "spice/antq_core.spice",
                "spice/antq.spice")


def reference_current(temperature_c):
    """The bench's PTAT reference, 10 uA at 27 C."""
    return 10e-6 * (temperature_c + 273.15) / 300.15


def _existing(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"missing {path}")
    return path


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def macro_levels(netlist, root):
    """The hand-written levels above the cells, less those that the netlist already holds.
    A drawn level comes as its extraction, which must stand in for the SPICE one."""
    drawn = defined_subcircuits(_existing(netlist).read_text())
    levels = []
    for level in MACRO_LEVELS:
        path = _existing(Path(root) / level)
        own = defined_subcircuits(path.read_text())
        if not own:
            raise FileNotFoundError(f"{path} defines no subcircuit")
        if own & drawn and own - drawn:
            raise ValueError(f"{path} is only partly drawn: {sorted(own & drawn)}")
        if not own & drawn:
            levels.append(path)
    return levels


def filter_deck(header, netlist, root, save=("v(rfin)", "v(rfout)"), klu=False):
    """The filter between 50 ohm ports. KLU solves AC and transient runs of the extraction
    several times faster than Sparse, but breaks .noise, so a deck that runs .noise keeps Sparse."""
    includes = [_existing(netlist)] + macro_levels(netlist, root)
    lines = [
        "* antq filter between 50 ohm ports",
        f'.include "{_existing(header)}"',
        # the last .temp card wins, so the trim runs at 27 C whatever the corner's header says
        f".temp {TRIM_TEMPERATURE_C:g}",
        *(f'.include "{path}"' for path in includes),
        "",
        "* supply, ports and PTAT reference",
        f"Vsup vdd 0 {TRIM_SUPPLY_V:g}",
        "Vsrc src 0 dc 0 ac 1",
        "Rsrc src rfin 50",
        "Rload rfout 0 50",
        f"Iref 0 iref dc {reference_current(TRIM_TEMPERATURE_C):.9g}",
        "Rref iref 0 1meg",
        "Cref iref 0 0.2p",
        "",
        "* code pins at CMOS levels, trim mode off, the detector readings into a voltmeter",
        *(f"Vfc{bit} fc{bit} 0 0" for bit in range(4)),
        *(f"Vbc{bit} bc{bit} 0 0" for bit in range(5)),
        "Vden den 0 0",
        *(f"Rm{pin} {pin} 0 10meg" for pin in DETECTOR_READINGS),
        "",
        "xdut rfin rfout iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 den vdet_in vdet_out vdet_ref vdd 0 antq",
        "",
        spice_options(klu),
    ]
    if save:
        lines.append(".save " + " ".join(save))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def spice_options(klu=False):
    return ".option method=gear reltol=1e-4" + " klu" * bool(klu)


def hold_codes(session, fc, bc, vdd):
    """Set the supply and drive the code pins to 0 or to that supply."""
    fc = check_code(fc, FREQUENCY_CODES, "frequency code")
    bc = check_code(bc, BIAS_CODES, "bias code")
    session.command(f"alter vsup dc = {vdd:.6g}")
    for bit in range(4):
        session.command(f"alter vfc{bit} dc = {(vdd if fc >> bit & 1 else 0):.6g}")
    for bit in range(5):
        session.command(f"alter vbc{bit} dc = {(vdd if bc >> bit & 1 else 0):.6g}")


def set_temperature(session, temperature_c):
    """Move the circuit and its PTAT reference to a new temperature."""
    session.command(f"option temp={temperature_c:g}")
    session.command(f"alter iref dc = {reference_current(temperature_c):.9g}")


def ac_tones(session, tones_hz):
    """One AC analysis per evenly spaced run of tones, checked against the tones asked for."""
    tones = np.asarray(tones_hz, dtype=float)
    if tones.ndim != 1 or tones.size == 0 or not np.all(np.isfinite(tones)) or np.any(tones <= 0):
        raise MeasurementError("tones must be a non-empty list of positive frequencies")
    if np.any(np.diff(tones) <= 0):
        raise MeasurementError("tones must increase")

    if tones.size == 1 or np.allclose(np.diff(tones), tones[1] - tones[0], rtol=1e-9, atol=1e-3):
        runs = [tones]
    else:
        runs = [tones[i:i + 1] for i in range(tones.size)]

    for run in runs:
        lines = session.command(f"ac lin {run.size} {run[0]:.12g} {run[-1]:.12g}")
        frequency = np.real(session.vector("frequency"))
        if frequency.shape != run.shape or not np.allclose(frequency, run, rtol=1e-9, atol=0.0):
            raise SpiceError(f"ngspice returned {frequency.size} frequencies unlike the tones")
        yield lines, run


def s_parameters(session):
    """S21 and S11 of the current AC plot, from the 1 V source behind 50 ohm."""
    rfout = session.vector("v(rfout)")
    rfin = session.vector("v(rfin)")
    if not (np.iscomplexobj(rfout) and np.iscomplexobj(rfin)) or rfout.shape != rfin.shape:
        raise SpiceError("v(rfin) and v(rfout) are not complex AC vectors of one sweep")
    return 2 * rfout, 2 * rfin - 1


class FilterTester(Tester):
    """The trim's tester on an ngspice session of filter_deck's circuit."""

    def __init__(self, session: NgspiceSession, vdd=TRIM_SUPPLY_V,
                 temperature_c=TRIM_TEMPERATURE_C):
        self.session = session
        self.vdd = vdd
        self.temperature_c = temperature_c

    def set_codes(self, fc, bc):
        hold_codes(self.session, fc, bc, self.vdd)

    def measure_s21_db(self, tones_hz):
        values = []
        for lines, run in ac_tones(self.session, tones_hz):
            temperatures = analysis_temperatures(lines)
            if not temperatures or any(abs(t - self.temperature_c) > 1e-6 for t in temperatures):
                raise SpiceError(f"analysis ran at TEMP {temperatures or 'unknown'}, "
                                 f"not {self.temperature_c:g} C")
            s21, _ = s_parameters(self.session)
            if s21.shape != run.shape:
                raise SpiceError(f"{s21.size} values of S21 for {run.size} tones")
            values.append(20 * np.log10(np.abs(s21)))
            self.session.command("destroy all")
        return np.concatenate(values)
