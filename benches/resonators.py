"""Both resonators alone, coupling capacitors absent: decks, Re(Zin) and the loop's gm."""

import re

import numpy as np

from benches.common import ROOT, BenchError, code_levels, includes
from benches.curves import RE_ZIN, write_curve
from benches.measure import least_real
from trim.fixture import defined_subcircuits, macro_levels, reference_current, spice_options
from simulator.ngspice import NgspiceSession

CMIM_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
SCHEMATIC_CELLS = ("antq_qcell", "antq_capbank", "antq_bias", "antq_jinv")
INSTANCE = "xres res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd 0 antq_resonators"


def raised_code(bc):
    """Trim code + 2, or None where it lies beyond the DAC (never clamped)."""
    return bc + 2 if bc + 2 <= 31 else None


def resonators_deck(corner, fc, bc, supply=None, netlist_lines=None, ac=False, klu=True):
    """Both resonators with their inductors. `supply` is a PWL list of (time, volts) for the
    supply, which the high code pins follow as a CMOS driver on that supply would; without it
    the supply is DC at the corner's value. KLU is the solver unless `klu` is false, which a
    deck that runs .noise needs."""
    lines = ["* antq resonators alone", *(netlist_lines or includes(corner)),
             spice_options(klu)]
    if supply:
        points = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in supply)
        lines.append(f"Vsup vdd 0 pwl({points})")
        for pin, level in code_levels(fc, bc, corner.vdd).items():
            lines.append(f"V{pin} {pin} 0 pwl({points})" if level else f"V{pin} {pin} 0 0")
    else:
        lines.append(f"Vsup vdd 0 dc {corner.vdd:.6g}")
        lines += [f"V{pin} {pin} 0 dc {level:.6g}" for pin, level in code_levels(fc, bc, corner.vdd).items()]
    lines += [
        f"Iref 0 iref dc {reference_current(corner.temp):.6g}",
        "Rref iref 0 1meg",
        "Cref iref 0 0.2p",
        INSTANCE,
        "xind1 res1 tap1 0 ind_tapped",
        "xind2 res2 tap2 0 ind_tapped",
    ]
    if ac:
        lines += ["Iin1 0 res1 dc 0 ac 1", "Iin2 0 res2 dc 0 ac 0"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def loop_gates(corner):
    """Probe names of the two loop gates: hierarchical on the schematic, flattened on an
    extraction of antq_resonators."""
    if "antq_resonators" in defined_subcircuits(corner.netlist.read_text()):
        return ("v(xres.xq1_gate)", "v(xres.xq2_gate)")
    return ("v(xres.xq1.gate)", "v(xres.xq2.gate)")


def each_driven_alone(session):
    """Drive res1 and then res2 alone with 1 A in the deck of `resonators_deck(..., ac=True)`,
    yielding the driven node; each analysis's vectors are dropped once the caller has read them."""
    for drive, quiet, node in (("Iin1", "Iin2", "res1"), ("Iin2", "Iin1", "res2")):
        session.command(f"alter {drive} acmag=1")
        session.command(f"alter {quiet} acmag=0")
        yield node
        session.command("destroy all")


def least_re_zin(corner, fc, bc, stop_hz=10e9):
    """Least Re(Zin) from 0.1 GHz to `stop_hz` at res1 and at res2, each driven alone, and the
    loop gates' operating point, from one session with every analysis in AC or OP. Both curves
    are left in the run folder."""
    with NgspiceSession(resonators_deck(corner, fc, bc, ac=True), corner.workdir,
                        corner.workdir / "zin.log") as session:
        worst = []
        curves = {}
        for node in each_driven_alone(session):
            session.command(f"ac dec 400 0.1g {stop_hz:.6g}")
            freq = session.vector("frequency").real
            zin = session.vector(f"v({node})")
            worst.append(least_real(freq, zin))
            curves[node] = (freq, zin.real)
        session.command("op")
        gates = [float(session.vector(probe).real[0]) for probe in loop_gates(corner)]
    value, where = min(worst)

    (freq, res1), (freq2, res2) = curves["res1"], curves["res2"]
    if freq.shape != freq2.shape or not np.array_equal(freq, freq2):
        raise BenchError("the two Re(Zin) sweeps have different frequencies")
    write_curve(corner.workdir, RE_ZIN, frequency_hz=freq, re_zin_res1_ohm=res1, re_zin_res2_ohm=res2)
    return value, where, gates


def schematic_netlist_lines(corner):
    """The header and the leaf cells' schematic netlists, for figures that need device names."""
    cells = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in SCHEMATIC_CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise BenchError(f"schematic netlists missing ({', '.join(missing)}): run make netlists")
    schematic = corner.workdir / "schematic_cells.spice"
    schematic.write_text("".join(path.read_text() for path in cells))
    return [f".include {corner.header}", f".include {schematic}",
            *(f".include {path}" for path in macro_levels(schematic, ROOT))]


def loop_bound(netlist_text, cap_corner):
    """C(R1+R2)/(M+L2) of the stability bound, from the cell's loop capacitors and the
    inductor model's own parameters."""
    cell = re.search(r"^\.subckt antq_qcell .*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    loops = cell and re.findall(r"^XC1\w* res \w+ cap_cmim w=([\d.]+)u l=([\d.]+)u", cell.group(0), flags=re.M)
    inductor = (ROOT / "spice/ind_tapped.spice").read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+[a-z]*)", re.search(r"^\.param (.*)$", inductor, flags=re.M).group(1)))
    if not loops or not {"lhalf", "qhalf", "fq", "kcouple"} <= params.keys():
        raise BenchError("loop capacitor or inductor parameters not found")
    scale = {"n": 1e-9, "g": 1e9, "": 1.0}
    number = lambda text: float(re.match(r"[\d.]+", text).group(0)) * scale[re.sub(r"[\d.]", "", text)]
    capacitance = sum(float(w) * float(l) for w, l in loops) * CMIM_F_PER_UM2[cap_corner]
    half = number(params["lhalf"])
    resistance = 2 * (2 * np.pi * number(params["fq"]) * half / number(params["qhalf"]))
    mutual = number(params["kcouple"]) * half
    return capacitance * resistance / (mutual + half)


def schematic_gm_over_bound(corner, fc, bc):
    """M1's gm of each cell over the bound, on the schematic at the corner and codes. An
    extraction is flat and renames its devices, so this figure is always the schematic's."""
    lines = schematic_netlist_lines(corner)
    with NgspiceSession(resonators_deck(corner, fc, bc, netlist_lines=lines), corner.workdir,
                        corner.workdir / "gm.log") as session:
        session.command("op")
        gm = max(float(session.vector(f"@n.xres.xq{k}.xm1.nsg13_lv_nmos[gm]").real[0]) for k in (1, 2))
    cap_corner = re.search(r"cornerCAP\.lib cap_(typ|bcs|wcs)", corner.header.read_text())
    if not cap_corner:
        raise BenchError("no capacitor corner in the header")
    qcell = (ROOT / "build" / "xschem" / "antq_qcell.spice").read_text()
    return gm, gm / loop_bound(qcell, cap_corner.group(1))
