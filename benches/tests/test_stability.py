import numpy as np
import pytest

from benches.common import BenchError
from benches.stability import loop_bound

CELL = """.subckt antq_qcell res tap bias vdd vss
XM1 vdd gate tap vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XC1 res loop cap_cmim w=60u l=60u m=1
.ends
"""


def test_loop_bound_known_answer():
    # 5.4 pF, R1 + R2 = 2 * w L / 10 at 2.44 GHz, M + L2 = 1.2 nH
    expected = 5.4e-12 * (2 * 2 * np.pi * 2.44e9 * 0.8e-9 / 10) / 1.2e-9
    assert loop_bound(CELL, "typ") == pytest.approx(expected, rel=1e-6)


def test_loop_bound_follows_the_capacitor_corner():
    assert loop_bound(CELL, "wcs") / loop_bound(CELL, "bcs") == pytest.approx(1.1 / 0.9)


@pytest.mark.parametrize("text", ["", CELL.replace("XC1", "XC9"), CELL.replace("antq_qcell", "other")])
def test_loop_bound_without_the_loop_capacitor_fails(text):
    with pytest.raises(BenchError):
        loop_bound(text, "typ")
