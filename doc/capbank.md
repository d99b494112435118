# antq_capbank: switched capacitor bank

The bank tunes one resonator of the filter. It holds a fixed MIM capacitor (CF) from res to vss and
15 identical switched units in binary groups: 1 unit for f0, 2 for f1, 4 for f2 and 8 for f3. Each
unit is a cap_cmim in series with its own sg13_lv_nmos switch to vss. A unit is connected when its
code pin is high. Both banks of the filter share the code fc[3:0], which the production trim sets
once at 27 C and 1.2 V.

| port | direction | function |
|---|---|---|
| res | inout | resonator node, top plates of every MIM |
| f0 to f3 | in | frequency code, f0 is the LSB, CMOS levels at vdd |
| vdd, vss | supply | supply and ground |

## Unit

```
           C            d
  res ────||─────────────┬──────────── RP ─── off<b>
                         │
                      M (drain)
             on<b> ─ RG ─ gate, source and bulk on vss
```

Each bit has two small inverters: the first makes off<b> (the inverted code), the second makes
on<b>. Both reach the units only through rhigh resistors, so their drive strength does not matter
at RF and every unit sees the same surroundings. The steps are therefore equal on the schematic.
The drawn bank's wiring spreads them a little (Layout).

| device | size | value at tt | reason |
|---|---|---|---|
| CF | cap_cmim 17.2 x 17.2 um | 0.44 pF | places the trimmed 3-dB midpoint at 2.44 GHz near the middle of the code range at tt on the extracted core |
| C | cap_cmim 5.0 x 5.0 um | 37.5 fF | sets the step of the drawn bank (Results) once the off switch's series capacitance is taken off |
| M | sg13_lv_nmos W 16 um, L 0.13 um, ng 2 | about 40 ohm on | see below; ng = 2 puts the drain on the shared inner diffusion, which nearly halves its junction area |
| RG | rhigh 0.5 x 40 um | 130 kohm | gate feed, lets the gate float at RF |
| RP | rhigh 0.5 x 100 um | 324 kohm | pull-up of the drain from off<b> |
| MPOFF, MNOFF, MPON, MNON | 1 um and 0.5 um at 0.13 um | | static logic that drives only rhigh |

Every MOS carries as, ad, ps and pd from its finger layout (0.34 um of diffusion at the outer
ends, 0.38 um shared between fingers). No instance has m other than 1.

### Off-state bias

With the code low, off<b> is at vdd and RP pulls the drain up to vdd, so the switch's drain
junction is reverse-biased by the full supply and its capacitance is lowest. With the code high,
off<b> and the drain both sit at 0 V, so no DC current flows in RP. The gate is fed through RG
because a gate held by the inverter alone (a few kohm) turns Cgd into a lossy path (design failures
note). With RG the gate follows the drain through Cgd, the off unit's Q is near 60 and the off
capacitance drops slightly.

RP is a compromise. A longer resistor raises the off unit's Q but adds capacitance at the drain
(about 5 fF at 100 um), which takes range away from every unit.

### Switch width

The switch width trades on-resistance (Q of a connected unit) against off capacitance (range per
unit area). The table gives one unit, sized as drawn, on its own at 2.44 GHz. It was taken with a
one-unit AC deck that the project does not keep.

| W (ng = 2) | on Q, tt | on Q, ss_hot | on Q, ff_cold | off C in series, tt |
|---|---|---|---|---|
| 8 um | 25 | 16 | 33 | 7.9 fF |
| 12 um | 38 | 25 | 50 | 8.9 fF |
| 16 um | 51 | 34 | 68 | 9.7 fF |
| 20 um | 65 | 43 | 85 | 10.5 fF |

Each micrometre of width costs about 0.2 fF of off capacitance, because the floating gate keeps
Cgd in series with Cgs and much of the drain node is RP and wiring. The switch is 16 um, the least
width that keeps a connected unit at Q 30 or more at the slow hot corner. The bank's own Q is much higher
than the unit's, because CF carries most of the capacitance.

### Layout

The bank is drawn by layout/antq_capbank.tcl, and its size is in the layout design note. Eight tiles
at a 7.2 um pitch hold two units each, and their MIMs form two rows at the top, over the switches
and the top ends of the RP resistors. The rows are interleaved by bit (3 2 3 1 3 2 3 0 above and 3 2
3 1 3 2 3 below, with the empty slot mirroring the LSB unit), all in one orientation. CF hangs below
the MIM rows, under the TopMetal2 plane of res, which ends in the res pin at the top edge. RP and RG
are straight rhigh bars in full-height columns, because the generator's bent form draws SalBlock
onto the end contacts.

A vss mesh on Metal5 around every bottom plate and vss Metal2 bars over the switch drains screen
neighbouring drains from each other (design failures note), which holds the spread of the steps to
0.23 fF at a cost of about 4 % of the range. The Metal5 and TopMetal1 sheets are cut into strips of
less than 30 um, which the kit's slit rule (Slt.c) needs.

The extraction puts about 7.1 fF on each drain (the first cut's schematic carried an estimate of
2 fF) and 23 fF on res (estimate 25 fF). The schematic no longer carries these estimates.

## Results

The testbench benches/capbank.sp drives res from a 50 ohm AC source and reads Y = I/V(res) at
2.44 GHz, with C = Im(Y)/w and Q = Im(Y)/Re(Y). One ngspice session steps the code from 0 to 15 by
altering the code sources. It prints the capacitance at codes 0, 8 and 15, the least and largest
step, Q at codes 0, 8 and 15, and q_min, the least Q over all 16 codes. Before it prints, it
measures a known branch (1 pF in series with 1.6 ohm must read 0.99940 pF and Q = 40.767) and
checks its step picking on a rising and a reversed sequence. It exits with an error if either check
fails, if any code gives no positive C and Q, or if the transient swing at res is not 300 mV.

The bench is a design bench and no locked row reads it. It is declared in the project
configuration, so `signoff sim signoff/antq.toml capbank --corner CORNER` runs it.

The bank has not been run at the corners since its units were widened. The first sizing (4.69 um
units and a larger CF, design failures note) gave these schematic figures with that command, and
they show how the steps and Q move with the corner. The least Q is always at code 15.

| corner | C code 0 | C code 8 | C code 15 | step min to max | Q code 0 | Q code 8 | Q code 15 | q_min |
|---|---|---|---|---|---|---|---|---|
| tt | 749.0 fF | 941.0 fF | 1109.1 fF | 23.99 to 24.01 fF | 274 | 140 | 109 | 109 |
| ss_cold | 811.8 fF | 1027.2 fF | 1215.7 fF | 26.91 to 26.92 fF | 341 | 119 | 86 | 86 |
| ff_cold | 685.3 fF | 854.2 fF | 1002.1 fF | 21.10 to 21.12 fF | 231 | 167 | 144 | 144 |
| ss_hot | 812.5 fF | 1027.7 fF | 1215.9 fF | 26.88 to 26.90 fF | 303 | 101 | 73 | 73 |

The bank as built now, schematic against extracted at tt, from
`signoff sim signoff/antq.toml capbank --corner tt --schematic` and the same command without
`--schematic`:

| netlist | C code 0 | C code 8 | C code 15 | step min to max | q_min |
|---|---|---|---|---|---|
| schematic, no wire loads | 580.5 fF | 815.2 fF | 1020.6 fF | 29.32 to 29.34 fF | 79.1 |
| extracted | 646.6 fF | 858.7 fF | 1043.9 fF | 26.35 to 26.58 fF | 78.8 |

The wiring adds 66 fF at code 0 and takes the range from 440 to 397 fF. How that moved the band of
the whole filter, and how CF was resized for it, is in the design failures note. The extraction
holds capacitance only, so the metal's resistance in the res and vss paths is not in q_min.

Crossings of the first sizing, run once:

| case | command | C code 8 | step min to max | q_min |
|---|---|---|---|---|
| ff, 1.08 V, 85 C, cap bcs | `signoff sim signoff/antq.toml capbank --corner ff_cold --at temp=85 --at vdd=1.08` | 855.3 fF | 20.96 to 21.00 fF | 96 |
| ss, 1.08 V, -20 C, cap and res bcs | plain ngspice, see below | 855.6 fF | 20.87 to 20.90 fF | 105 |
| ff, 1.32 V, -20 C, cap and res wcs | plain ngspice, see below | 1025.7 fF | 27.16 to 27.17 fF | 118 |

The two plain runs use the bench with the PDK's `.lib` lines for the chosen corners, `.temp -20`,
`.param vdd`, `.option method=gear reltol=1e-4` and `.include build/xschem/antq_capbank.spice`
prepended, with the PDK's .spiceinit beside the deck.

The step follows the MIM corner and moves a little more than the MIM's own +-10 %, from 20.9 to
27.2 fF. The step is C^2/(C + Cx), where Cx is the drain node's off capacitance, and most of Cx
does not scale with the MIM.

### Off switches under RF swing

After the AC sweep, the bench sets code 0 (every switch off, every drain at vdd), scales the
source to 300 mV peak at res and runs 8 ns at 2.44 GHz, keeping the last 4 ns. It prints the peak
at res, the lowest drain voltage and the highest gate voltage of the LSB unit and the last MSB
unit. The off switch is safe when the drain stays well above 0 V (junction reverse-biased, and the
drain never acts as a source) and the gate stays well below threshold.

| corner | res_peak_v | off_drain_min_v | off_gate_max_v |
|---|---|---|---|
| ff_cold | 0.300 | 1.111 | 0.076 |
| tt | 0.300 | 0.985 | 0.080 |
| ss_cold | 0.300 | 0.861 | 0.083 |
| ss_hot | 0.300 | 0.861 | 0.083 |

## Not done

- No mismatch runs of the bank alone.
- No corner or crossing runs of the bank as drawn. Those above are of the first sizing.
- The bench is not a locked row, and its swing check prints figures without a limit.
- The switch-width table comes from a one-unit deck that is not kept in the project.
- Only the off switches are checked in transient. A connected unit's drain swings by a few tens
  of millivolts around 0 V by hand estimate, which was not simulated.
