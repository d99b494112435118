# Bias DAC (antq_bias)

antq_bias turns the PTAT reference current into the gate bias of both Q-enhancement cells. It copies
iref into a PMOS gate line, switches 31 equal PMOS unit sources onto the `bias` net in binary groups, and
sinks the sum in a diode-connected NMOS made of 6 of the 24 fingers of the qcell's M1. Each qcell gate sits at
V(bias) through its own gate resistor, so M1 carries 4 times the DAC current (times a DIBL factor,
because M1 works at Vds = vdd and the replica at Vds = Vgs).

| port | direction | function |
|---|---|---|
| iref | in | reference current into the cell, proportional to absolute temperature (datasheet, Operating conditions) |
| b0 to b4 | in | bias code, b0 is the LSB, CMOS levels at vdd, high switches a group on |
| bias | out | gate bias of both qcells |
| vdd, vss | supply | supply and ground |

## Circuit

The reference source pushes its current into the pin, so the input is an NMOS diode (MN1). MN2 copies it
1:1 into a PMOS diode made of five unit sources (MR1 to MR5), and every output unit then carries iref/5,
which is 2 uA at 27 C. We built the diode from the same unit device so that the ratio is set by a count of
identical devices, which the layout can place inside the common-centroid array. MN1 and MN2 are
W=4u L=2u. The long L keeps their currents equal although MN1 sits at Vds = Vgs and MN2 at 0.4 to
0.55 V, and the wide W holds the iref pin low, so the reference source's own output resistance
(datasheet, Operating conditions) takes only about 4 % of iref. This only scales the full scale,
which the trim absorbs.

Each of the 31 output units is a PMOS source (MUb_k, W=2u L=4u) with its own series PMOS switch (MSb_k,
W=1u L=0.13u) to `bias`. Bit b drives 2^b units. The switch gates take the inverted bit from a small local
inverter per bit (MIPb, MINb). A unit that is off carries no current, so the cell's supply current follows
the code, and that is the current the testbench measures. Current steering to a dump node would hold
the supply current at full scale, so it was not used. The reference diode has always-on copies of the
unit switch (MT1 to MT5), so reference and output units see the same series drop.

The replica MD is sg13_lv_nmos W=12u L=0.13u in 6 fingers, a quarter of M1, so each cell draws
about 8 uA a code. The ratio is set by the crossing of slow transistors with best-case passives,
where the trim needs the most current: there the nominal trim must hold bias code 20 or less and
every mismatch sample 27 or less (signoff/antq_crossing.toml), so that trim code + 2 stays inside
the DAC with margin. At code 31 a cell then draws about 0.41 mA at ff_cold (`signoff sim
signoff/antq.toml dac --corner ff_cold --samples 0`, extracted) against its budget of 0.8 mA. The bias code that the trim holds at each corner is in the generated results tables
(datasheet, Results). At code 0 nothing flows into the replica except the leakage of the 31 off
switches, and `bias` rests near 0.16 V, well below threshold, so M1 is off.

There is no cascode. At ss_cold and 1.08 V the code-31 headroom is about 0.39 V, the switch takes about
20 mV, and the unit source keeps about 0.37 V of Vsd, which is enough for one saturated device and not
for two.

The first cut carried estimated wire loads of 10 fF on `bias` and 5 fF on `pgate`. The drawn cell
replaces them by its extraction.

## Layout

layout/antq_bias.tcl draws the cell, whose size is in the layout design note. The 31 output units
and the 5 reference units stand in one row of 38 columns, each unit above its own switch, in
common-centroid order with a dummy at each end (by bit, D 4 3 4 R 4 2 4 3 1 3 4 2 4 R 4 3 4 0 R 4 3 4 R 4 2 4 3 1 3 4 2 4 R 4 3 4 D,
where R is a reference unit). The dummies have every terminal on vdd. The replica of M1 sits at the
right end of the row, the input mirror and the five bit inverters at the left. The switch drains
and gates drop to Metal2 tracks under the row, and `bias` leaves along the top edge on Metal3. The
layout design note gives the wiring capacitance that the extraction puts on the cell.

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
vdd on their own sources. It steps the code from 0 to 31 as a transient staircase with 100 ps edges
through 1 kohm. Codes 0 to 2 get 1 us each and their current is averaged over the last 0.4 us, since
codes 1 and 2 settle slowly at so little current. Every code above gets 0.5 us, averaged over its last
0.1 us, because it settles to 0.0005 LSB within 320 ns at every corner (see the note on CI time). The bench
prints the worst |DNL| (each step over the mean step, minus one). It also prints `headroom_v` and
`cell_ma_code31` (one qcell's current at code 31). Any measure that finds nothing fails the run, and the
DNL arithmetic is checked on two staircases with known answers before the measured one.

On the schematic, with 30 fixed-seed mismatch samples and the first 8-finger replica,
`signoff sim signoff/antq.toml dac --corner tt` gave this before the cell was drawn:

| corner | worst DNL (LSB) | headroom at code 31 (V) | one qcell at code 31 (mA) |
|---|---|---|---|
| tt | 0.057 | 0.727 | 0.29 to 0.36 |

The other corners were not run on the schematic with this replica (the first replica's runs are in
the design failures note). The extracted cell is judged at every corner by the sign-off, whose
figures are in the datasheet's results, and signoff/antq_bias.toml judges the same row on the drawn
cell alone, loaded by both extracted qcells.
