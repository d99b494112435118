# Bias DAC (antq_bias)

antq_bias turns the PTAT reference current into the gate bias of both Q-enhancement cells. It copies
iref into a PMOS gate line, switches 31 equal PMOS unit sources onto the `bias` net in binary groups, and
sinks the sum in a diode-connected NMOS that is one finger of the qcell's M1. Each qcell gate sits at
V(bias) through its own gate resistor, so M1 carries the DAC current once per finger (times a DIBL factor,
because M1 works at Vds = vdd and the replica at Vds = Vgs).

| port | direction | function |
|---|---|---|
| iref | in | reference current into the cell, 10 uA at 27 C, proportional to absolute temperature |
| b0 to b4 | in | bias code, b0 is the LSB, CMOS levels at vdd, high switches a group on |
| bias | out | gate bias of both qcells |
| vdd, vss | supply | 1.2 V +-10 % |

## Circuit

The reference source pushes its current into the pin, so the input is an NMOS diode (MN1). MN2 copies it
1:1 into a PMOS diode made of five unit sources (MR1 to MR5), and every output unit then carries iref/5,
which is 2 uA at 27 C. We built the diode from the same unit device so that the ratio is set by a count of
identical devices, which the layout can place inside the common-centroid array. MN1 and MN2 are
W=4u L=2u. The long L keeps their currents equal although MN1 sits at Vds = Vgs and MN2 at 0.4 to
0.55 V, and the wide W holds the iref pin near 0.4 V, so the source's 1 Mohm output resistance takes
about 4 % of iref. This only scales the full scale, which the trim absorbs.

Each of the 31 output units is a PMOS source (MUb_k, W=2u L=4u) with its own series PMOS switch (MSb_k,
W=1u L=0.13u) to `bias`. Bit b drives 2^b units. The switch gates take the inverted bit from a small local
inverter per bit (MIPb, MINb). A unit that is off carries no current, so the cell's supply current follows
the code, and that is the current the testbench measures. Current steering to a dump node would hold
the supply current at full scale, so it was not used. The reference diode has always-on copies of the
unit switch (MT1 to MT5), so reference and output units see the same series drop.

The replica MD is sg13_lv_nmos W=2u L=0.13u, one finger of M1. At code 0 nothing flows into it except
the leakage of the 31 off switches, and `bias` rests near 0.16 V, well below threshold, so M1 is off.

There is no cascode. At ss_cold and 1.08 V the code-31 headroom is about 0.39 V, the switch takes about
20 mV, and the unit source keeps about 0.37 V of Vsd, which is enough for one saturated device and not
for two.

Estimated wire loads are 10 fF on `bias` (the summing bus along the array and the run to the replica) and
5 fF on the PMOS gate line `pgate`.

## Unit size

DNL is worst at the mid-scale step from code 15 to code 16, where 16 units replace 15 others. With a unit
current sigma of s, that step has a sigma of about sqrt(31) s in LSB. We measured s with the kit's
mismatch models on 100 units at 2 uA (tt, 27 C):

| unit W/L | sigma of unit current | Vsg at 2 uA |
|---|---|---|
| 1u / 1u | 1.9 % | 0.55 V |
| 2u / 2u | 0.96 % | 0.55 V |
| 2u / 4u | 0.52 % | 0.64 V |
| 3u / 6u | 0.34 % | 0.65 V |

We chose W=2u L=4u. It gives about 0.03 LSB of sigma at mid-scale, so the worst of 30 samples should stay
near 0.1 LSB and leave margin for layout gradients. The long L also makes the unit current nearly
independent of V(bias), which moves by about 0.3 V over the code range. A 1u/1u unit would still meet the
limit on paper (about 0.3 LSB for the worst of 30 samples), but with no margin.

## Results

The dac testbench (benches/dac.sp) loads the cell with both qcells, their res and tap on vss and their
vdd on their own sources. It steps the code from 0 to 31 as a transient staircase (1 us a code, 100 ps
edges through 1 kohm), averages the cell's own supply current over the last 0.4 us of each code, and
prints the worst |DNL| (each step over the mean step, minus one). It also prints `headroom_v` and
`cell_ma_code31` (one qcell's current at code 31). Any measure that finds nothing fails the run, and the
DNL arithmetic is checked on two staircases with known answers before the measured one.

Figures are from the schematic, 30 fixed-seed mismatch samples per corner, made with
`signoff sim signoff/antq.toml dac --corner CORNER -j 1`. The cell currents were measured with the qcell's
M1 at 24 fingers of 2 um.

| corner | worst DNL (LSB) | headroom at code 31 (V) | DAC supply at code 0 / 31 (uA) | one qcell at code 31 (mA) |
|---|---|---|---|---|
| tt | 0.057 | 0.548 to 0.570 | 9.7 to 10.6 / 69.8 to 76.4 | 1.66 to 2.04 |
| ss_hot | 0.053 | 0.386 to 0.408 | 10.9 to 11.7 / 78.3 to 83.7 | 1.74 to 2.09 |
| ss_cold | 0.069 | 0.378 to 0.402 | 7.6 to 8.5 / 54.5 to 61.1 | 1.20 to 1.54 |
| ff_cold | 0.065 | 0.710 to 0.734 | 8.7 to 9.8 / 63.2 to 70.7 | 1.59 to 1.99 |

DNL stays within the specification's 0.5 LSB at every corner with a wide margin, and the headroom
stays above 0.35 V at ss_cold. The code-0 supply current is the reference branch.

The cell current misses the 0.8 mA budget in the Budgets section of the antq architecture. The M1 that
was measured has 24 fingers, so it carries about 24 times the DAC current plus DIBL, while the budget
was set for 8 fingers. With the earlier 8-finger M1 (W=16u) the same deck gave 0.62 mA at tt and 0.58
to 0.70 mA at ss_hot over the 30 samples, inside the budget. For a 24-finger M1, cutting the unit to
iref/15 is not enough. With a 15-unit reference diode the same deck gave 0.75 mA at tt, but 0.62 to
0.91 mA over 10 samples at ss_hot, because the replica's own mismatch moves the cell current by about
6 %. Something near iref/20 would be needed, which changes the DAC step and must first be checked
against the trim range.
