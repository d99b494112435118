"""Resonator-alone Zin of the Q-enhancement cell with candidate roll-off networks.

A design sweep, run by `make rolloff`: each candidate is the cell's netlist with one change,
driven from a bias voltage in place of the DAC, in a resonator of the tapped inductor and an
ideal 0.94 pF bank. For each we find the bias that cancels 0.9 mS of the resonator's
conductance at 2.44 GHz, then raise the cell current by 13 % (two DAC steps near the trim code)
and report the least Re(Zin) and Re(Yin) from 0.1 to 10 GHz.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CANCEL = 0.9e-3
STEP_RATIO = 1.13


def cell_variant(base, change):
    text = base.replace(".subckt antq_qcell", ".subckt qcell_variant")
    if change.get("no_gate_resistor"):
        text = re.sub(r"^XR2 loop gate .*$", "VR2 loop gate 0", text, flags=re.M)
    if "gate_resistor_l" in change:
        text = re.sub(r"(^XR2 loop gate vss rppd w=1u l=)\S+", rf"\g<1>{change['gate_resistor_l']}", text, flags=re.M)
    if "m1" in change:
        width, fingers = change["m1"]
        text = re.sub(r"(^XM1 .* sg13_lv_nmos) w=\S+ l=0.13u ng=\d+ m=1 .*$",
                      rf"\1 w={width}u l=0.13u ng={fingers} m=1", text, flags=re.M)
    extra = change.get("extra", "")
    return text.replace(".ends", extra + "\n.ends")


def zin(workdir, cell, bias):
    deck = f"""* resonator alone, roll-off candidate
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
{cell}
.include {ROOT}/spice/ind_tapped.spice
xcell res tap bias vdd 0 qcell_variant
xind res tap 0 ind_tapped
Cbank res 0 0.94p
Vdd vdd 0 1.2
Vbias bias 0 {bias}
Iin 0 res dc 0 ac 1
.control
set num_threads=1
op
print -i(vdd)
ac dec 100 0.1g 10g
wrdata zin.txt v(res)
.endc
.end
"""
    (workdir / "zin.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "zin.sp"], cwd=workdir, capture_output=True, text=True, env=env)
    found = re.search(r"^-i\(vdd\) = (\S+)", run.stdout, flags=re.M)
    if run.returncode or not found:
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    data = np.loadtxt(workdir / "zin.txt")
    return float(found.group(1)), data[:, 0], data[:, 1] + 1j * data[:, 2]


def conductance_at(freq, impedance, at=2.44e9):
    return float(np.interp(at, freq, (1 / impedance).real))


def evaluate(workdir, cell):
    _, freq, z = zin(workdir, cell, 0.0)
    passive = conductance_at(freq, z)
    low, high = 0.3, 0.9
    for _ in range(12):
        bias = (low + high) / 2
        current, freq, z = zin(workdir, cell, bias)
        if passive - conductance_at(freq, z) < CANCEL:
            low = bias
        else:
            high = bias
    trim_current = current
    low, high = bias, bias + 0.1
    for _ in range(10):
        raised = (low + high) / 2
        current, freq, z = zin(workdir, cell, raised)
        if current < trim_current * STEP_RATIO:
            low = raised
        else:
            high = raised
    index = int(np.argmin(z.real))
    return dict(passive_ms=passive * 1e3, current_ua=trim_current * 1e6,
                re_zin_min_ohm=float(z.real[index]), at_ghz=freq[index] / 1e9,
                re_yin_min_ms=float(np.min((1 / z).real)) * 1e3)


CANDIDATES = [
    ("loop capacitor alone", {"no_gate_resistor": True}),
    ("gate rppd 350 ohm (chosen)", {}),
    ("gate rppd 600 ohm", {"gate_resistor_l": "2.1u"}),
    ("16 um M1, gate 1.2 kohm", {"m1": (16, 8), "gate_resistor_l": "4.3u"}),
    ("snubber 500 ohm + 50 fF, no gate R", {"no_gate_resistor": True, "extra": "Rsnub res snub 500\nCsnub snub vss 50f"}),
    ("tap cap 1.2 pF, no gate R", {"no_gate_resistor": True, "extra": "Ctap tap vss 1.2p"}),
]


def main():
    base = (ROOT / "build/xschem/antq_qcell.spice").read_text()
    print("| candidate | passive G at 2.44 GHz (mS) | cell current for 0.9 mS (uA) | least Re(Zin) at +13 % (ohm) | at (GHz) | least Re(Yin) (mS) |")
    print("|---|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as scratch:
        workdir = Path(scratch)
        (workdir / ".spiceinit").write_text(
            (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
        for name, change in CANDIDATES:
            r = evaluate(workdir, cell_variant(base, change))
            print(f"| {name} | {r['passive_ms']:.2f} | {r['current_ua']:.0f} | {r['re_zin_min_ohm']:.2f} "
                  f"| {r['at_ghz']:.2f} | {r['re_yin_min_ms']:.3f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
