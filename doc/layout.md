# antq core layout

The core is everything of the filter but its two tapped inductors: both Q-enhancement cells, both
banks, the bias DAC, the supply decoupling, the J-inverter's coupling capacitors and the detector
pair. It measures 263.4 x 201.2 um (0.0530 mm^2, against a budget of 0.06 mm^2) and is drawn in Magic by
layout/antq_core.tcl, which places the kit's own device generators and paints the wires between
them. It sources one script per leaf and layout/draw.tcl, the few drawing procedures that every
cell shares (a rectangle, a via stack, a placed cell, the ports). `make layout` runs it and writes
one GDS per cell into build/gds. A plot of it is in
doc/img/antq_core.png, made by layout/plot.py.

![antq core](img/antq_core.png)

## Cells

| cell | drawn by | size (um) | contents |
|---|---|---|---|
| antq_qcell | layout/antq_qcell.tcl | 72 x 109 | M1 (24 fingers), C1 (one MIM), C2, R1, R2 |
| antq_capbank | layout/antq_capbank.tcl | 59.7 x 109 | CF, 15 units in two interleaved rows, 8 inverters |
| antq_bias | layout/antq_bias.tcl | 124 x 24.2 | 31 DAC units and 5 reference units in one row, the mirror, the replica of M1 |
| antq_pdet | layout/antq_pdet.tcl | 60 x 22 | both detectors and their replica in one row, with a dummy column at each end (detector design note) |
| antq_resonators | layout/antq_core.tcl | 263.4 x 201.2 | two qcells, two banks, the DAC, the decoupling, every route |
| antq_core | layout/antq_core.tcl | 263.4 x 201.2 | antq_resonators with C01, C12A, C12B and C23, and antq_pdet |

antq_resonators is the core with only the three coupling capacitors and the detector pair left
out and all of its own routing kept, so that each resonator can be tested alone with its own
wiring. Its res and tap columns run up to the core's top edge.

## Floorplan

The two resonators are mirror images about the vertical centre line. Each half holds a qcell at
the outside and its bank towards the centre, and the banks abut on the centre line. In the qcell
the tap column runs up the outer edge and res comes out of C1's top plate 22 um further in, so the
tap and res routes never cross.

| band (y, um) | contents |
|---|---|
| 0 to 24.2 | the DAC at the centre, a 55 x 23.6 um decoupling MIM on either side, the vss strap along the bottom edge |
| 24.2 to 31.2 | channel: the frequency code on four Metal2 tracks, the bias route on Metal5 |
| 31.2 to 140.2 | the row: qcell1, bank1, bank2, qcell2, sharing a vss strap (Metal1 to Metal3) and a vdd strap (Metal2, Metal3) along its bottom |
| 140.2 to 172.2 | the strip: res bars on TopMetal2, C01 and C23 at the ports, the two halves of C12 at the centre |
| 172.2 to 201.2 | the detector band: antq_pdet at the centre over a vss rail (Metal3), a vdd rail (Metal3) along the top edge, the pins |

res runs on TopMetal2 from the qcell's column over the bank (whose own TopMetal2 plane meets it
at the bank's top edge) to a short spur at the centre. The halves of C12 sit between the two
spurs, one above the other. C12A has its top plate on res1's spur and its bottom plate (Metal5)
stacked up to res2's spur, and C12B is the same turned round, so each resonator carries exactly
one bottom plate. C01 and C23 hang their top plates from the res bars, and their bottom plates
rise to the rfin and rfout pins, on the port side.

The DAC's bias output leaves the middle of its top strap and runs on Metal5 to both qcells, with
equal lengths either way. Each decoupling MIM has a vdd column on Metal4 at the core's edge that
lands on the qcell's vdd strap, and a vss riser on Metal3 that joins the bottom strap to the
row's vss strap. The DAC takes vdd from the end of its rail to the left column on Metal2.

The detector pair sits in its own band above the strip, centred between the ports, so that its
two inputs are mirror images. Each port reaches it on a 0.6 um Metal5 run of about 49 um from the
port's stack. Its vss comes up Metal2 from the top edge of each qcell's substrate ring to a Metal3
rail under the cell, and its vdd up a Metal4 riser at each edge of the core (an extension of the
decoupling's vdd columns) to a Metal3 rail along the top. Both rails span the core, so rfin and
rfout cross the same wiring. The readings and den leave the cell's top edge on Metal2 straight to
the core's top edge.

## Pins

| pin | layer | edge |
|---|---|---|
| res1, tap1, res2, tap2 | TopMetal2, 10 and 6 um wide | top |
| rfin, rfout | TopMetal2, 10 um wide | top |
| iref, bc0 to bc4 | Metal2 | bottom, at the DAC |
| fc0 to fc3 | Metal2 | left |
| den, vdet_in, vdet_out, vdet_ref | Metal2, 0.3 um wide | top, above the detector pair |
| vdd, vss | Metal3 | left, on the row's straps; vss also along the bottom |

## Checks

Each cell passes the kit's KLayout DRC and LVS against its schematic in its own configuration:
antq_core (signoff/antq_core.toml), antq_resonators (signoff/antq_resonators.toml), antq_bias and
antq_qcell (signoff/antq_bias.toml). The bank is checked where it is used, inside the two levels
above. The kit's deck reports no violation of the space rules beside wide lines (M1.e, M1.f, Mn.e
and Mn.f) where both lines are wide, such as a via island beside a MIM's bottom plate, so
`make wide-space` checks those rules on every drawn cell with a space check of its own
(layout/wide_space.py), and `make test` runs it.
Every bench of signoff/antq.toml simulates Magic's extraction with capacitance only, so
the metal's resistance is not in any figure. The extraction puts this much wiring capacitance on
each cell (the `wiring_fF` figures of the sign-off runs):

| cell | wiring |
|---|---|
| antq_core | 1775 fF |
| antq_resonators | 1737 fF |
| antq_bias | 234 fF |
| antq_qcell | 124 fF |

The run folders show what the benches simulate. In build/signoff/antq/spec/filter/tt/cells.spice,
and likewise for the tone bench, the netlist is the one subcircuit `antq_core, extracted by Magic`,
with nets such as `xres_xq1_gate`. The stability bench's holds the extractions of antq_core and
antq_resonators, and its resonators-alone deck instantiates the latter, whose flattened loop-gate
nets (`xres.xq1_gate`) it probes at the operating point.

Magic leaves three things out of the GDS of a resistor that layout/fix_gds.py puts back: the
EXTBlock of rppd and rhigh, rhigh's nSD, and, where a resistor cell is written as part of a larger
hierarchy, its pSD. The last one is described in the design failures note.
