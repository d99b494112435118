import numpy as np
import pytest

from benches.common import BenchError
from benches.resonators import loop_bound, raised_code
from benches.stability import far_supply, step_supply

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


def test_loop_bound_sums_split_loop_capacitors():
    split = CELL.replace("XC1 res loop cap_cmim w=60u l=60u m=1",
                         "\n".join(f"XC1{k} res loop cap_cmim w=30u l=30u m=1" for k in "abcd"))
    assert loop_bound(split, "typ") == pytest.approx(loop_bound(CELL, "typ"), rel=1e-9)


def test_loop_bound_reads_the_capacitor_whatever_its_lower_net():
    renamed = CELL.replace("XC1 res loop", "XC1 res gate")
    assert loop_bound(renamed, "typ") == pytest.approx(loop_bound(CELL, "typ"), rel=1e-9)


@pytest.mark.parametrize("text", ["", CELL.replace("XC1", "XC9"), CELL.replace("antq_qcell", "other")])
def test_loop_bound_without_the_loop_capacitor_fails(text):
    with pytest.raises(BenchError):
        loop_bound(text, "typ")


@pytest.mark.parametrize("vdd, far", [(1.2, 1.32), (1.08, 1.32), (1.32, 1.08)])
def test_supply_steps_to_the_far_end(vdd, far):
    assert far_supply(vdd) == far


def test_supply_step_times():
    points, steps, stop = step_supply(1.08)
    assert [volts for _, volts in points] == [1.08, 1.08, 1.32, 1.32, 1.08, 1.08]
    assert steps == pytest.approx([11e-9, 137e-9])
    assert stop == pytest.approx(262e-9)
    # the second step starts only after the first one's judged window ends
    assert points[3][0] >= steps[0] + 125e-9


def test_code_plus_two_is_never_clamped():
    assert raised_code(29) == 31
    assert raised_code(30) is None
