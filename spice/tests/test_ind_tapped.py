"""The tapped inductor model holds Q = 10 in each half and k = 0.5 at 2.44 GHz."""

import numpy as np
import pytest

from simulator.ngspice import NgspiceSession

ROOT = __import__("pathlib").Path(__file__).resolve().parents[2]
FREQUENCY = 2.44e9


def half(tmp_path, driven, grounded, open_end):
    """Drive one half with 1 A, ground its other end, leave the third terminal open."""
    deck = "\n".join([
        "* one half of the tapped inductor",
        f".include {ROOT / 'spice/ind_tapped.spice'}",
        "xind p1 p2 p3 ind_tapped",
        f"Iin 0 {driven} dc 0 ac 1",
        f"Vgnd {grounded} 0 0",
        f"Ropen {open_end} 0 1e12",
        ".end",
    ]) + "\n"
    with NgspiceSession(deck, tmp_path, tmp_path / f"{driven}.log", osdi=[]) as session:
        session.command(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        return complex(session.vector(f"v({driven})")[0]), complex(session.vector(f"v({open_end})")[0])


@pytest.mark.parametrize("driven, grounded, open_end", [("p1", "p2", "p3"), ("p3", "p2", "p1")])
def test_each_half_has_q_of_ten(tmp_path, driven, grounded, open_end):
    impedance, _ = half(tmp_path, driven, grounded, open_end)
    # the 30 fF terminal capacitance moves Q by under 1 %
    assert impedance.imag / impedance.real == pytest.approx(10.0, rel=0.02)
    assert impedance.imag / (2 * np.pi * FREQUENCY) == pytest.approx(0.8e-9, rel=0.02)


def test_halves_couple_with_k_of_one_half(tmp_path):
    impedance, coupled = half(tmp_path, "p1", "p2", "p3")
    # The open half carries no current, so p2 sits jwM above p3. The sign checks that the
    # halves aid, which gives Leq = L1 + L2 + 2M.
    mutual = -coupled.imag / (2 * np.pi * FREQUENCY)
    self_inductance = impedance.imag / (2 * np.pi * FREQUENCY)
    assert mutual / self_inductance == pytest.approx(0.5, rel=0.02)
