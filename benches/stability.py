"""Stability bench: each resonator alone at trim code + 2, Re(Zin) and supply-step ringing."""

import re
import sys

import numpy as np

from benches.common import (ROOT, BenchError, Corner, code_levels, figure, includes, run,
                            trimmed_codes)
from benches.measure import least_real, ringing
from trim.fixture import reference_current
from trim.spice import NgspiceSession

CMIM_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
RING_FROM = 100e-9
RING_TO = 300e-9
RING_SMOOTH = 2e-9
RAMP = 1e-9


def resonators_deck(corner, fc, bc, transient):
    """Both resonators with their own wiring and inductors, the coupling capacitors absent."""
    vdd = corner.vdd
    lines = ["* antq resonators alone", *includes(corner), ".option method=gear reltol=1e-4"]
    ramp = f"pwl(0 0 {RAMP:g} {{level}})" if transient else "dc {level}"
    lines.append("Vsup vdd 0 " + ramp.format(level=vdd))
    for pin, level in code_levels(fc, bc, vdd).items():
        lines.append(f"V{pin} {pin} 0 " + ramp.format(level=level))
    lines += [
        f"Iref 0 iref dc {reference_current(corner.temp):.6g}",
        "Rref iref 0 1meg",
        "Cref iref 0 0.2p",
        "xres res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd 0 antq_resonators",
        "xind1 res1 tap1 0 ind_tapped",
        "xind2 res2 tap2 0 ind_tapped",
    ]
    if not transient:
        lines += ["Iin1 0 res1 dc 0 ac 1", "Iin2 0 res2 dc 0 ac 0"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def loop_bound(netlist_text, cap_corner):
    """C(R1+R2)/(M+L2) of the stability bound, from the cell's loop capacitor and the
    inductor model's own parameters."""
    cell = re.search(r"^\.subckt antq_qcell .*?^\.ends", netlist_text, flags=re.M | re.S | re.I)
    loop = cell and re.search(r"^XC1 res \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", cell.group(0), flags=re.M)
    inductor = (ROOT / "spice/ind_tapped.spice").read_text()
    params = dict(re.findall(r"(\w+)=([\d.]+[a-z]*)", re.search(r"^\.param (.*)$", inductor, flags=re.M).group(1)))
    if not loop or not {"lhalf", "qhalf", "fq", "kcouple"} <= params.keys():
        raise BenchError("loop capacitor or inductor parameters not found")
    scale = {"n": 1e-9, "g": 1e9, "": 1.0}
    number = lambda text: float(re.match(r"[\d.]+", text).group(0)) * scale[re.sub(r"[\d.]", "", text)]
    capacitance = float(loop.group(1)) * float(loop.group(2)) * CMIM_F_PER_UM2[cap_corner]
    half = number(params["lhalf"])
    resistance = 2 * (2 * np.pi * number(params["fq"]) * half / number(params["qhalf"]))
    mutual = number(params["kcouple"]) * half
    return capacitance * resistance / (mutual + half)


def main():
    corner = Corner.from_environment()
    fc, bc = trimmed_codes(corner)
    raised = bc + 2
    if raised > 31:
        print(f"stability: trim code + 2 = {raised} lies beyond the DAC, so both rows are unmet "
              "and no figure is printed")
        return 0
    figure("bc_code_tested", raised)

    # Re(Zin) at res1, then at res2
    with NgspiceSession(resonators_deck(corner, fc, raised, transient=False), corner.workdir,
                        corner.workdir / "zin.log") as session:
        worst = []
        for drive, quiet in (("Iin1", "Iin2"), ("Iin2", "Iin1")):
            session.command(f"alter {drive} acmag=1")
            session.command(f"alter {quiet} acmag=0")
            session.command("ac dec 400 0.1g 10g")
            node = "res1" if drive == "Iin1" else "res2"
            worst.append(least_real(session.vector("frequency").real, session.vector(f"v({node})")))
        session.command("op")
        gm = max(float(session.vector(f"@n.xres.xq{k}.xm1.nsg13_lv_nmos[gm]")[0]) for k in (1, 2))
    value, where = min(worst)
    figure("re_zin_min_ohm", value)
    figure("re_zin_min_ghz", where / 1e9)
    cap_corner = re.search(r"cornerCAP\.lib cap_(typ|bcs|wcs)", corner.header.read_text())
    bound = loop_bound(corner.netlist.read_text(), cap_corner.group(1) if cap_corner else "typ")
    figure("gm_ms", gm * 1e3)
    figure("gm_over_bound", gm / bound)

    # supply step from zero, ringing after 100 ns
    with NgspiceSession(resonators_deck(corner, fc, raised, transient=True), corner.workdir,
                        corner.workdir / "step.log") as session:
        session.command("save v(res1) v(res2)")
        session.command(f"tran 5p {RING_TO:g} 0 5p uic")
        time = session.vector("time").real
        ring = max(ringing(time, session.vector(f"v({node})").real, RING_FROM, RING_SMOOTH)
                   for node in ("res1", "res2"))
    figure("ring_mv", ring * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(run("stability", main))
