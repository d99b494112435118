from benches.settle import switch_nodes

FLAT = """.subckt antq_resonators res1 tap1 res2 tap2 vdd vss
X0 res2 net_180_18 cap_cmim l=5u w=5u
X1 res1 xbank1_d0_0 cap_cmim l=5u w=5u
X2 res1 xq1_loop cap_cmim l=60u w=60u
X3 res1 vss cap_cmim l=17.2u w=17.2u
X4 net_180_18 g vss vss sg13_lv_nmos w=16u l=0.13u ng=2
.ends antq_resonators
"""

HIERARCHICAL = """.subckt antq_capbank res f0 f1 f2 f3 vdd vss
XCF res vss cap_cmim w=17.2u l=17.2u m=1
XC0_0 res d0_0 cap_cmim w=5.0u l=5.0u m=1
XC1_1 res d1_1 cap_cmim w=5.0u l=5.0u m=1
.ends
.subckt antq_resonators res1 tap1 res2 tap2 vdd vss
xbank1 res1 fc0 fc1 fc2 fc3 vdd vss antq_capbank
xbank2 res2 fc0 fc1 fc2 fc3 vdd vss antq_capbank
.ends antq_resonators
"""


def test_flat_extraction_gives_the_unit_plates_only():
    assert switch_nodes(FLAT) == ["v(xres.net_180_18)", "v(xres.xbank1_d0_0)"]


def test_schematic_gives_both_banks_by_name():
    assert switch_nodes(HIERARCHICAL) == ["v(xres.xbank1.d0_0)", "v(xres.xbank1.d1_1)",
                                          "v(xres.xbank2.d0_0)", "v(xres.xbank2.d1_1)"]


def test_no_resonators_gives_no_nodes():
    assert switch_nodes("* nothing here\n") == []
