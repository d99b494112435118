import numpy as np
import pytest

from benches.device_stress import (MIM_V, THIN_OXIDE_V, Device, PairPeak, bisect_rating,
                                   device_peaks, flatten, parse_subcircuits, peak_across,
                                   plate_partners, probed_nodes, worst, worst_of_each_kind)
from benches.measure import MeasureError
from benches.stress import tone_name

TIME = np.linspace(0, 1e-9, 401)
SINE = np.sin(2 * np.pi * 5e9 * TIME)

NETLIST = """* two levels and a flat cell
.subckt top rfin res vdd vss
xcell res vdd vss cell
xcap rfin res cap_cmim w=5u
+ l=5u
Cw res vss 1f
.ends top

.subckt cell res vdd vss
X0 vdd gate res vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X1 inner gate vdd vdd sg13_lv_pmos w=1u l=0.13u $ trailing comment
X2 gate res cap_cmim w=60u l=60u
X3 bias gate vss rhigh w=0.5u l=15u
Rfloat inner 0 1e15
.ends cell
"""


# the peak across a pair

def test_peak_across_known_answer():
    # 1 V sine on 0.5 V against a DC node at 1.2 V: the widest gap is 1.2 - (0.5 - 1) = 1.7 V
    assert peak_across(0.5 + SINE, np.full_like(TIME, 1.2)) == pytest.approx(1.7, abs=1e-3)
    assert peak_across(np.full_like(TIME, 1.2), 0.5 + SINE) == pytest.approx(1.7, abs=1e-3)


def test_peak_across_antiphase_adds_and_in_phase_cancels():
    assert peak_across(0.4 * SINE, -0.4 * SINE) == pytest.approx(0.8, abs=1e-3)
    assert peak_across(0.4 * SINE, 0.4 * SINE) == 0.0


@pytest.mark.parametrize("first, second", [
    (SINE, SINE[:-1]),
    (SINE[:1], SINE[:1]),
    (np.vstack([SINE, SINE]), np.vstack([SINE, SINE])),
    (np.where(TIME > 0.5e-9, np.nan, SINE), SINE),
    (SINE, np.where(TIME > 0.5e-9, np.inf, SINE)),
    (0.0, SINE),
])
def test_peak_across_garbled_fails(first, second):
    with pytest.raises(MeasureError):
        peak_across(first, second)


def test_device_peaks_of_every_pair_with_ground():
    nmos = Device("x1.m", "sg13_lv_nmos", ("vdd", "x1.gate", "x1.tap", "0"))
    waveforms = {"vdd": np.full_like(TIME, 1.2), "x1.gate": 0.45 + 0.5 * SINE,
                 "x1.tap": -0.3 * SINE}
    peaks = {entry.pair: entry.peak for entry in device_peaks([nmos], waveforms)}
    assert set(peaks) == {("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")}
    assert peaks[("d", "s")] == pytest.approx(1.5, abs=1e-3)
    assert peaks[("d", "b")] == pytest.approx(1.2)
    assert peaks[("g", "s")] == pytest.approx(1.25, abs=1e-3)
    assert peaks[("s", "b")] == pytest.approx(0.3, abs=1e-3)
    assert all(entry.rating == THIN_OXIDE_V for entry in device_peaks([nmos], waveforms))


def test_device_peaks_missing_node_fails():
    nmos = Device("x1.m", "sg13_lv_nmos", ("vdd", "x1.gate", "x1.tap", "0"))
    with pytest.raises(MeasureError, match="x1.tap"):
        device_peaks([nmos], {"vdd": TIME, "x1.gate": TIME})
    with pytest.raises(MeasureError):
        device_peaks([nmos], {})


# the worst of unequal values

def entry(peak, rating, name, size=""):
    model = "cap_cmim" if rating == MIM_V else "sg13_lv_nmos"
    nodes = ("a", "b") if model == "cap_cmim" else ("a", "b", "c", "0")
    return PairPeak(Device(name, model, nodes, size), ("a", "b"), peak, rating)


def test_worst_is_nearest_its_own_rating_in_either_order():
    # the MIM has the larger peak, the switch is nearer its rating
    mim = entry(3.0, MIM_V, "mim")
    switch = entry(1.5, THIN_OXIDE_V, "switch")
    assert worst([mim, switch]).device.path == "switch"
    assert worst([switch, mim]).device.path == "switch"


def test_worst_of_two_switches_in_either_order():
    low, high = entry(1.2, THIN_OXIDE_V, "low"), entry(1.7, THIN_OXIDE_V, "high")
    assert worst([low, high]).device.path == "high"
    assert worst([high, low]).device.path == "high"
    assert worst([high, low]).ratio == pytest.approx(1.7 / 1.6)


def test_worst_of_each_kind_in_either_order():
    peaks = [entry(1.1, THIN_OXIDE_V, "m1a", "w=2u"), entry(1.3, THIN_OXIDE_V, "m1b", "w=2u"),
             entry(1.5, THIN_OXIDE_V, "switch", "w=8u"), entry(2.0, MIM_V, "mim", "w=5u")]
    for order in (peaks, peaks[::-1]):
        assert [e.device.path for e in worst_of_each_kind(order)] == ["switch", "m1b", "mim"]


@pytest.mark.parametrize("peaks", [
    [],
    [entry(float("nan"), THIN_OXIDE_V, "nan")],
    [entry(1.0, 0.0, "unrated")],
    [entry(-0.1, THIN_OXIDE_V, "negative")],
])
def test_worst_garbled_fails(peaks):
    with pytest.raises(MeasureError):
        worst(peaks)


# bisection

def counted(threshold):
    calls = []

    def passes(level):
        calls.append(level)
        return level <= threshold

    return passes, calls


def test_bisection_brackets_a_known_threshold():
    passes, calls = counted(3.1)
    result = bisect_rating(passes, -10, 10, 4)
    assert calls == [0, 5, 2.5, 3.75]
    assert result.passed == 2.5 and result.failed == 3.75
    assert result.figure() == 2.5


def test_bisection_below_zero_catches_a_swapped_verdict():
    passes, calls = counted(-6.0)
    result = bisect_rating(passes, -10, 10, 4)
    assert calls == [0, -5, -7.5, -6.25]
    assert result.passed == -6.25 and result.failed == -5
    # a verdict read the wrong way round walks up, not down
    inverted = bisect_rating(lambda level: not passes(level), -10, 10, 4)
    assert inverted.passed is not None and inverted.passed > 0


def test_bisection_with_nothing_passing_or_failing():
    nothing = bisect_rating(lambda level: False, -10, 10, 3)
    assert nothing.passed is None and nothing.failed == -7.5 and nothing.figure() == -7.5
    everything = bisect_rating(lambda level: True, -10, 10, 3)
    assert everything.failed is None and everything.passed == 7.5


@pytest.mark.parametrize("low, high, sessions", [
    (10, -10, 4), (0, 0, 4), (float("nan"), 10, 4), (-10, 10, 0), (-10, 10, 2.5)])
def test_bisection_bad_bracket_fails(low, high, sessions):
    with pytest.raises(MeasureError):
        bisect_rating(lambda level: True, low, high, sessions)


def test_bisection_needs_a_verdict():
    with pytest.raises(MeasureError):
        bisect_rating(lambda level: 1.3, -10, 10, 2)


# the devices of a netlist

def test_flatten_finds_rated_devices_with_ngspice_names():
    devices, unrated = flatten(parse_subcircuits(NETLIST), "xdut rfin res1 vdd 0 top")
    found = {device.path: device for device in devices}
    assert set(found) == {"xdut.xcap", "xdut.xcell.x0", "xdut.xcell.x1", "xdut.xcell.x2"}
    assert found["xdut.xcell.x0"].nodes == ("vdd", "xdut.xcell.gate", "res1", "0")
    assert found["xdut.xcell.x1"].nodes == ("xdut.xcell.inner", "xdut.xcell.gate", "vdd", "vdd")
    assert found["xdut.xcap"].nodes == ("rfin", "res1")
    assert found["xdut.xcap"].kind == "cap_cmim w=5u l=5u"
    assert found["xdut.xcell.x0"].kind == "sg13_lv_nmos w=2u l=0.13u"
    assert unrated == ["xdut.xcell.x3"]
    assert probed_nodes(devices) == ["res1", "rfin", "vdd", "xdut.xcell.gate", "xdut.xcell.inner"]
    assert plate_partners(devices, "xdut.xcell.gate") == ["res1"]


@pytest.mark.parametrize("netlist, top", [
    (NETLIST, "xdut rfin res1 vdd top"),
    (NETLIST, "xdut rfin res1 vdd 0 nothere"),
    (NETLIST.replace("sg13_lv_pmos", "sg13_hv_pmos"), "xdut rfin res1 vdd 0 top"),
    (NETLIST.replace("Cw res vss 1f", "Bx res vss v=1"), "xdut rfin res1 vdd 0 top"),
    (NETLIST.replace("X0 vdd gate res vss", "X0 vdd gate res"), "xdut rfin res1 vdd 0 top"),
    (NETLIST.replace(".ends cell", ""), "xdut rfin res1 vdd 0 top"),
    (NETLIST + NETLIST, "xdut rfin res1 vdd 0 top"),
    ("+ w=1u\n" + NETLIST, "xdut rfin res1 vdd 0 top"),
])
def test_flatten_garbled_netlist_fails(netlist, top):
    with pytest.raises(MeasureError):
        flatten(parse_subcircuits(netlist), top)


def test_tone_names():
    assert [tone_name(f) for f in (2.44e9, 1.9e9, 5.5e9, 3e9)] == ["2g44", "1g9", "5g5", "3g"]
