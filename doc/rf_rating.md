# RF input rating

The RF input rating is the highest available power from a 50 ohm source at rfin at which no device
of the filter sees more than its rated voltage. A wearable sits next to a phone, so out-of-band
blockers near 0 dBm are normal, and the filter must survive them as well as a strong in-band
signal. We rate the filter at three tones: 2.44 GHz in the band, 1.9 GHz below it and 5.5 GHz
above it. The rating is taken at the codes that the production trim holds (27 C, 1.2 V), at the
corner's supply and temperature, on the extracted core with the lumped inductors outside it. The
project's own row rf_input_rating (signoff/antq.toml) asks for 0 dBm or more at every corner.

## Rated voltages

The kit documents two sets of limits for the thin-oxide devices. "SG13G2 Process Specification"
Rev. 1.2 gives its NMOS and PMOS parameters under the condition VGS <= 1.65 V at 125 C
(Sections 2.1 and 2.2), with a drain breakdown BVDSS of at least 2.0 V for the NMOS (BVDSSN013)
and at least 2.2 V in magnitude for the PMOS (BVDSSP013), both measured with the gate and bulk at
the source and 10 nA/um of drain current. The kit's ngspice model library (SG13G2_dev, PSP 103.6,
revision 200310) carries safe-operating-area limits on every sg13_lv model card: VGS_MAX, VGD_MAX,
VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX are all 1.6 V. For the MIM, Section 2.12 of the process
specification gives a breakdown BVMIM of at least 15 V and no other limit.

| device | terminal pair | rating | reason |
|---|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | gate to source, drain and bulk | 1.6 V | the gate oxide: the process specification's 1.65 V condition, and the model cards' 1.6 V, which is lower |
| sg13_lv_nmos, sg13_lv_pmos | drain to source | 1.6 V | BVDSS is where the drain starts to break down, not a working voltage, so a rating must sit under it; the model cards give 1.6 V |
| sg13_lv_nmos, sg13_lv_pmos | drain and source to bulk | 1.6 V | the 12 V junction breakdown (BVNPW) is for a diode bounded by STI; next to a gate the junction breaks down at BVDSS, and the model cards give 1.6 V |
| cap_cmim | plate to plate | 15 V | the least breakdown of Section 2.12; no MIM here sees more than 3.02 V even at +10 dBm (C01 at ff_cold, 1.9 GHz), so the margin does not matter |
| rhigh, rppd | none | not rated | Sections 2.8 and 2.9 give a current density and no voltage; the bench counts these devices and does not judge them |

So every pair of a thin-oxide device is held to 1.6 V, in both polarities. Note also that the
model cards' header gives 1.5 V as the largest drain-source voltage of the data that the model was
fitted to, so a simulated peak between 1.5 and 1.6 V is already an extrapolation.

## The stress bench

`stress` is a command bench on antq_core (benches/stress.py, with its measurements in
benches/device_stress.py).

1. It reads the netlist that it will simulate ($SIGNOFF_NETLIST and the hand-written levels above
   it) and walks down from the deck's own instance of the macro to every device. Each sg13_lv_nmos,
   sg13_lv_pmos and cap_cmim becomes a rated device with the ngspice names of its nodes, a port
   taking its parent's net. Wiring capacitance, the inductor model and the extractor's tie-off
   resistors are plain elements and are skipped. rhigh and rppd are counted as unrated. Any other
   device fails the bench until its rating is added to the table in benches/device_stress.py, so
   the detector's devices come in by themselves when they are sg13_lv or MIM devices.
2. It runs the production trim at 27 C and 1.2 V in the filter deck and holds the codes.
3. For each level it loads a fresh ngspice session, since consecutive transients in one session
   drift, moves to the corner's supply and temperature, and runs a transient from the operating
   point. The tone is a sine behind the 50 ohm source resistor, ramped up over 2 ns, of the
   available power asked for. The run lasts 10 ns in 5 ps steps and saves every node of every
   rated device.
4. The peak of each pair is the largest |v(a) - v(b)| over the whole run, ramp included. A level
   passes when every pair stays at or under its rating.
5. At each tone, four levels are tried by bisection between -10 and +10 dBm (0, then +-5, +-2.5
   and +-1.25 dBm steps), so the rating at a tone is known to 1.25 dB. The bench prints the
   highest level that passed as `rating_2g44_dbm`, `rating_1g9_dbm` and `rating_5g5_dbm`. When no
   level passes it prints the lowest that failed and says so, and when every level passes it says
   that the rating is at least the level printed.
6. `rating_dbm`, the least of the three, is what the row reads. The bench also prints the device,
   pair and peak that fail at the first failing level (`limit_peak_v`), the nets across a MIM from
   its nodes (the extraction leaves most nets unnamed), and the next three kinds of device.

The envelope settles within 4 ns. At ff_cold, 40 ns runs gave the same peaks as 10 ns runs to
0.1 mV at all three tones (-2.5 dBm at 2.44 GHz, -1.25 dBm at 1.9 GHz, +6.25 dBm at 5.5 GHz), so
no node pumps up within 40 ns. Slower drifts were not looked for. At 5 ps a sampled peak reads at
most 0.4 % low at 5.5 GHz. A corner takes about 170 s on one core (the trim and 12 tone sessions of
10 to 17 s).

The measurements have unit tests in benches/tests/test_stress.py: a known peak across a pair and
every pair of an NMOS with one terminal on ground, bisection on a known threshold (and one read the
wrong way round), the worst of unequal values in both orders, the devices of a small two-level
netlist, and garbled or missing input.

## Results

Run: `signoff sim signoff/antq.toml stress --corner CORNER -j 1` on 2026-12-23, extracted. These
runs predate the mends below and the detector pair. The figures of the present core are in The
detector's input follower.

| corner | codes fc / bc | 2.44 GHz | 1.9 GHz | 5.5 GHz | rating_dbm | row |
|---|---|---|---|---|---|---|
| tt | 7 / 14 | 0 | 0 | +7.5 | 0 | met |
| ss_hot | 5 / 11 | +1.25 | +1.25 | at least +8.75 | +1.25 | met |
| ss_cold | 5 / 11 | +1.25 | +1.25 | at least +8.75 | +1.25 | met |
| ff_cold | 11 / 22 | -3.75 | -2.5 | +5 | -3.75 | missed by 2.5 to 3.75 dB |

At every corner and tone the rating is set by the same device: a finger of an off switch of bank 1
(sg13_lv_nmos, 8 um of the 16 um switch), drain to source. The first failing level and its peak:

| corner | 2.44 GHz | 1.9 GHz | 5.5 GHz |
|---|---|---|---|
| tt | 1.655 V at +1.25 dBm | 1.620 V at +1.25 dBm | 1.632 V at +8.75 dBm |
| ss_hot | 1.606 V at +2.5 dBm | 1.603 V at +2.5 dBm | none up to +8.75 dBm |
| ss_cold | 1.612 V at +2.5 dBm | 1.611 V at +2.5 dBm | none up to +8.75 dBm |
| ff_cold | 1.617 V at -2.5 dBm | 1.606 V at -1.25 dBm | 1.625 V at +6.25 dBm |

At 0 dBm and 2.44 GHz the switch sees 1.592 V at tt (8 mV under its rating) and 1.719 V at
ff_cold. The next device is M1, the Q-enhancement NMOS, drain to source: 1.537 V at +1.25 dBm
at tt and 1.626 V at 0 dBm at ff_cold, so M1 also misses 0 dBm at ff_cold, by 26 mV.

The bank switch limits because of its off-state bias. An off unit's drain is pulled to vdd through
RP so that its junction capacitance is low (capacitor bank design note). The RF on res reaches
that drain through the unit's 37.5 fF MIM and divides against the drain's own capacitance, so the
drain swings by about 0.68 of res around vdd. At tt and 0 dBm res1 peaks at 0.58 V and the drain
reaches 1.2 + 0.39 = 1.59 V. At ff_cold vdd is 1.32 V, which leaves only 0.28 V for the swing.
The slow corners run at 1.08 V and pass. A thick-oxide switch would not help, because the kit's
sg13_hv model cards hold drain to bulk to 1.6 V as well.

## Mends

Both were tried on a copy of the extracted ff_cold netlist, with the new resistors as schematic
devices (no wiring of their own), and run with the stress and filter benches at ff_cold. Neither
is in the committed cells, because the bank and the cell are drawn and their layouts would need
the same change. The design failures note keeps both attempts.

| netlist (ff_cold, extracted copy) | trim fc / bc | span (MHz) | IL at 2.44 GHz (dB) | rating at 2.44 / 1.9 / 5.5 GHz (dBm) | first failure |
|---|---|---|---|---|---|
| as drawn | 11 / 22 | 320.8 | 2.185 | -3.75 / -2.5 / +5 | bank switch drain to source |
| bank off bias from a divider | 11 / 22 | 317.8 | 2.187 | -1.25 / 0 / +7.5 | M1 drain to source, 1.626 V at 0 dBm |
| divider and 300 ohm in M1's drain | 11 / 26 | 317.8 | 2.182 | +5 / +7.5 / not run | bank switch, 1.600 V at +6.25 dBm |
| divider and 1 kohm in M1's drain | trim fails, 2.52 dB at code 31 | | | | |

1. Bank off bias from a divider. In each bank the RP resistors of bit b are fed from a new node
   mid<b>, which two rhigh resistors (0.5 x 60 um from off<b>, 0.5 x 90 um to vss) hold at 0.6 of
   off<b>. An off drain then sits at 0.6 vdd (0.79 V at ff_cold), and by the 0 dBm swing scaled
   up, its junction stays reverse-biased to about +5 dBm. An on unit sees 0 V as before. It costs
   3 MHz of span at ff_cold, no trim code, 8 resistors a bank and about 3 to 4 uA for each off bit
   in each bank (about 40 uW at ff_cold with every bit off). It moves the ff_cold rating from
   -3.75 to -1.25 dBm and leaves M1 as the limit.
2. A resistor between vdd and M1's drain, with the cell's own 2 pF decoupling MIM moved onto the
   drain. It lowers M1's drain-source voltage by the drop across it. With 300 ohm (rppd 1 x
   1.15 um) the ff_cold rating rises to +5 dBm, but the trim needs 4 more bias codes (26 against
   22), which the DAC budget of code 27 for every mismatch sample cannot take today. With 1 kohm
   the trim fails. The 66 mV drop alone is worth only a few mV of VGS through DIBL, so we think the
   cost comes from the drain no longer being an AC ground (about 33 ohm of the 2 pF at 2.44 GHz).
   A run with a larger decoupling capacitor on that node was not made.

The divider is the mend we propose for the bank. For M1, the resistor is only worth taking with a
larger capacitor on its drain, or once the DAC has the extra current per code that is being added.
No stability bench was run on either copy.

## The detector's input follower

Both mends were later drawn in the cells: the bank's off-state divider, and R3 (rppd, about
120 ohm) between vdd and M1's drain with a 6 pF NMOS decoupling device on the drain. Before the
detector pair was in the core they took ff_cold to +1.25 dBm. With the pair drawn in, the
clean-clone CI run of 2026-12-23 gave -1.25 dBm at tt, -3.75 dBm at ff_cold and +1.25 dBm at
ss_hot and ss_cold, and the detector's input follower MFIN set the rating at every corner and
tone. With den low its gate rested at vss behind CC (through RG to nbias, which MNB pulls to vss)
while its drain sat at vdd, so the tone coupled onto the gate added to the whole supply across gate
and drain: 1.62 V at 0 dBm and 5.5 GHz at tt, and 1.64 V at -2.5 dBm at ff_cold. At 5.5 GHz the
filter passes only -15 to -16 dB of the tone, so rfin swings highest there. M1 came next, 1.52 V
drain to source at -1.25 dBm and 2.44 GHz at ff_cold.

Up to three attempts were allowed on the follower. Two other ways were weighed and not tried: a
gate held at vdd with den low puts gate to bulk over 1.6 V, and a gate at mid-rail needs about
150 Mohm of bias to stay inside the 10 nA den-low budget.

Attempt 1, drain switches. Each follower's drain (MFIN, MFOUT and, for matching, MFREF) now reaches
vdd through a 2 um PMOS switch of its own, MPD, and with den low a minimum NMOS, MND, pulls it to
vss (detector design note). Every terminal of a follower then rests at vss, and the follower sees
only the swing coupled through CC. The pdet rows stay met at tt, and antq_core passes DRC, LVS and
its row.

| corner | codes fc / bc | 2.44 GHz | 1.9 GHz | 5.5 GHz | rating_dbm | row | first failure at 2.44 GHz |
|---|---|---|---|---|---|---|---|
| tt | 7 / 12 | +3.75 | +5 | at least +8.75 | +3.75 | met | M1 gate to drain, 1.620 V at +5 dBm |
| ff_cold | 11 / 15 | +1.25 | +2.5 | at least +8.75 | +1.25 | met | M1 drain to source, 1.629 V at +2.5 dBm |

Run: `signoff sim signoff/antq.toml stress --corner CORNER -j 1` on 2026-12-23, extracted, ff_cold
first. ss_hot and ss_cold were not rerun. M1 of resonator 1 now limits at every tone of both
corners. At 1.9 GHz it fails at +6.25 dBm at tt (1.669 V gate to drain) and at +3.75 dBm at
ff_cold (1.605 V drain to source). At 0 dBm and 2.44 GHz it sees 1.553 V drain to source at
ff_cold, 47 mV under its rating, so the row holds without work on M1, and R3 stays as drawn. Next
at the first failing level come an off bank switch at tt (1.418 V drain to source) and the new
MPD at ff_cold (1.351 V drain to source, vdd and the few tens of mV that reach its drain through
MFIN's gate-drain capacitance).

The follower's own peaks come from single levels run with the bench's functions at the same held
codes. At 0 dBm MFIN sees 0.42 V at 5.5 GHz and 0.34 V at 2.44 GHz at both corners, against the
1.62 V of its earlier gate to drain at tt. MPDIN sees 1.383 V drain to source at 0 dBm and 5.5 GHz
at ff_cold and 1.272 V at tt. The second and third attempts were not needed.

The CI run of commit e3a0ce8 on a clean clone (2026-12-23, extracted) then ran the stress bench at
all four corners with the drain switches. The row is met at every corner, and a finger of M1 in
resonator 1 sets every rating. The extraction names M1's drain net xq1_drain and its source tap1,
and the pairs below are given in those terms.

| corner | codes fc / bc | 2.44 GHz | 1.9 GHz | 5.5 GHz | rating_dbm | first failure at the limiting tone |
|---|---|---|---|---|---|---|
| tt | 7 / 12 | +3.75 | +5 | at least +8.75 | +3.75 | gate to drain, 1.620 V at +5 dBm, 2.44 GHz |
| ss_hot | 4 / 9 | +6.25 | +6.25 | at least +8.75 | +6.25 | gate to drain, 1.730 V at +7.5 dBm, 2.44 GHz |
| ss_cold | 4 / 9 | +6.25 | +5 | at least +8.75 | +5 | gate to bulk, 1.618 V at +6.25 dBm, 1.9 GHz |
| ff_cold | 11 / 15 | +1.25 | +2.5 | at least +8.75 | +1.25 | drain to source, 1.629 V at +2.5 dBm, 2.44 GHz |

So the datasheet's RF input rating is +1.25 dBm at 2.44 GHz, +2.5 dBm at 1.9 GHz and at least
+8.75 dBm at 5.5 GHz, each the least over the corners.

## Full sweep

`make stress-sweep` runs the bench's sweep mode (`python3 -m benches.stress --sweep`, the
stress_sweep bench) at each corner: every tone at every level from -20 to +10 dBm in 2 dB steps,
each level in a fresh session. It writes build/stress_sweep/CORNER.csv with the worst pair of each
kind of device (model and size) at each level, and prints the highest level of each tone up to
which every level stayed within every rating.

Run: `make stress-sweep` on 2026-12-23, extracted, 1233 s for the four corners two at a time. The
highest level of each tone below the first that failed, on the sweep's 2 dB grid, agrees with the
bisection above:

| corner | 2.44 GHz | 1.9 GHz | 5.5 GHz |
|---|---|---|---|
| tt | 0 | 0 | +8 |
| ss_hot | +2 | +2 | +10 (the top of the sweep) |
| ss_cold | +2 | +2 | +10 (the top of the sweep) |
| ff_cold | -4 | -2 | +4 |

At 2.44 GHz the peaks of the two devices that limit grow as follows (bank switch drain to source,
M1 drain to source, and at +10 dBm M1 gate to source, which overtakes its drain there):

| corner | -20 dBm, switch / M1 | 0 dBm, switch / M1 | +10 dBm, switch / M1 gate | gain at -20, 0 and +10 dBm (dB) |
|---|---|---|---|---|
| tt | 1.239 / 1.228 V | 1.592 / 1.491 V | 2.317 / 2.560 V | -2.31, -2.13, -1.61 |
| ss_hot | 1.119 / 1.108 V | 1.472 / 1.363 V | 2.201 / 2.309 V | -2.44, -2.32, -2.21 |
| ss_cold | 1.119 / 1.108 V | 1.475 / 1.364 V | 2.318 / 2.336 V | -2.47, -2.28, -1.74 |
| ff_cold | 1.359 / 1.350 V | 1.719 / 1.625 V | 2.427 / 2.830 V | -2.20, -1.91, -1.14 |

At -20 dBm, the level of the trim mode's tester tone, every device keeps at least 0.24 V under its
rating at every corner. At +10 dBm, where the datasheet's compression sweep and the figure of merit
used to go, M1's gate sees up to 2.83 V against its source.

## Compression and the figure of merit

The datasheet's compression sweep used to run past 0 dBm up to +10 dBm, and the figure of merit
took +10 dBm as P1dB, where M1 sees 2.3 to 2.8 V gate to source (full sweep above). The compression bench now stops at the
datasheet's RF input rating at 2.44 GHz (`RATED_INPUT_DBM` in benches/stress.py, +1.25 dBm, the
ff_cold figure with the detector's drain switches, so the last level is 0 dBm). `make fom` reads each corner's rf_input_rating from
the sign-off run's values and uses no level above the lower of that and the datasheet's rating.
The 1-dB point is now the level at which the gain has moved 1 dB from small signal either way,
because the filter's gain rises with level (at tt, -2.13 dB at 0 dBm and -1.74 dB at +5 dBm in
the stress runs above). Where no level reaches 1 dB, the rating stands in for P1dB and the figure
of merit is a lower bound.

`make compression` and `make fom` were rerun at the four corners on 2026-12-23 with the rating at
+1.25 dBm, so each sweep ends at 0 dBm. The gain moved +0.11 to +0.25 dB by then, so no corner
reaches a 1-dB point under the rating and each figure of merit is a lower bound (RF views design
note).

## Absolute maximum ratings

The datasheet's table of absolute maximum ratings takes its RF ratings from the four-corner run
above and its voltage ratings from the table of rated voltages. rfout was never driven. The filter
is symmetric, so rfout should rate like rfin, but no run shows it.
