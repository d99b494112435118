"""The DAC staircase read on a stand-in DAC whose current per code is known."""

import os
import re
import subprocess

import numpy as np
import pytest

from benches.common import ROOT

VDD = 1.2
UNIT = 1e-6


# bits that set every code from k up: code >= k holds when any of them is high
FROM_CODE = {1: (0, 1, 2, 3, 4), 4: (2, 3, 4), 16: (4,)}


def standin(step_at, extra):
    """A DAC drawing UNIT * (1 + code) from its supply, and `extra` units more from code `step_at`
    up, each bit behind 10 pF, so the staircase sees a 10 ns settling through the deck's 1 kohm;
    qcells that draw 0.12 mA each."""
    code = " + ".join(f"{2 ** bit} * v(b{bit}) / {VDD:g}" for bit in range(5))
    above = "1 - " + " * ".join(f"(1 - v(b{bit}) / {VDD:g})" for bit in FROM_CODE[step_at])
    return "\n".join([
        ".subckt antq_bias iref b0 b1 b2 b3 b4 bias vdd vss",
        f"Bdac vdd vss i = {UNIT:g} * (1 + {code} + {extra:g} * ({above}))",
        *(f"Cb{bit} b{bit} vss 10p" for bit in range(5)),
        "Rref iref vss 1meg",
        "Ibias vss bias 1u",
        "Rbias bias vss 100k",
        ".ends",
        ".subckt antq_qcell res tap bias vdd vss",
        "Rcell vdd vss 10k",
        ".ends",
    ])


def run_staircase(tmp_path, step_at, extra):
    deck = (ROOT / "benches/dac.sp").read_text().split("\n", 1)
    text = "\n".join([deck[0], f".param vdd={VDD:g}", standin(step_at, extra), deck[1]])
    (tmp_path / "dac.sp").write_text(text)
    # no start-up file of the user's or of signoff's
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    environment["HOME"] = str(tmp_path)
    done = subprocess.run(["ngspice", "-b", "dac.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=environment, timeout=120)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, flags=re.M))
    current = np.loadtxt(tmp_path / "dac_current.csv", delimiter=",", skiprows=1)[:, 1] \
        if (tmp_path / "dac_current.csv").exists() else None
    return done.stdout, figures, current


@pytest.mark.parametrize("step_at", [16, 4, 1])
def test_staircase_reads_every_code_settled(tmp_path, step_at):
    # half an LSB too much from one code up: into code 16 on the top bit, into 4 among the 0.5 us
    # codes, into 1 among the 1 us codes
    log, figures, current = run_staircase(tmp_path, step_at, 0.5)
    assert current is not None, log[-2000:]

    # every code's current within 1e-5 LSB, so no window straddles an edge or reads a neighbour
    codes = np.arange(32)
    expected = UNIT * (1 + codes + 0.5 * (codes >= step_at))
    lsb = (expected[31] - expected[0]) / 31
    np.testing.assert_allclose(current, expected, rtol=0, atol=1e-5 * lsb)

    assert float(figures["dnl_max_lsb"]) == pytest.approx(1.5 / (31.5 / 31) - 1, abs=1e-4)
    assert f"worst step: into code {step_at}" in log
    assert float(figures["cell_ma_code31"]) == pytest.approx(0.12, rel=1e-3)
