# Detector pair (antq_pdet)

antq_pdet lets a tester trim the filter from DC readings alone. In the product rfout feeds the
radio's own LNA, so no instrument reaches it; in trim mode (den high) two matched power detectors,
one on each port, turn the tone at rfin and at rfout into DC voltages. The frequency sweep reads
vdet_out alone, and the loss at 2.44 GHz is the ratio of the two readings. A replica without RF
gives vdet_ref, and every reading is taken against it. With den low the cell draws only leakage and
every terminal of each follower rests at vss, so the ports see a small linear capacitance and a
strong tone at a port reaches a follower only as the swing coupled onto its gate.

| port | direction | function |
|---|---|---|
| rfin, rfout | inout | filter ports, each coupled to its detector's gate through CC |
| den | in | trim mode, CMOS level at vdd, high powers the pair |
| vdet_in, vdet_out | out | readings of the input and the output detector |
| vdet_ref | out | the replica's output, the reference of both readings |
| vdd, vss | supply | 1.2 V +-10 % |

## Circuit

Each detector is an sg13_lv_nmos source follower in weak inversion. CC couples the port's tone onto
the gate, RG holds the gate's DC level at nbias, and the source sits on a long-channel sink with CF
to vss, which keeps the source at RF ground. The follower's current is exponential in its gate
voltage and the sink holds the mean current constant, so a gate swing v raises the mean source
voltage by Vt ln I0(v / (n Vt)), about v^2 / (4 n^2 Vt) for small v (the bulk is on vss). The
threshold only sets the DC level, which the zero reading removes. RI, a small rppd, takes the
source voltage out to the pin.

```
  rfin ──||── gin ──┬── MFIN (drain din)          vdet_in
         CC         │      source sin ──┬── RI ──
                   RG                   CF       nsink ── MSINA/MSINB ── vss
                    │
  nbias ────────────┴──── (RG of out and ref; CB to vss)
  ntop ── RB1 ── RB2 ── nbias ── MBF (diode) ── nsink ── MBSA/MBSB (diode)
  vdd ── MPDIN ── din ── MNDIN ── vss                  (dout and dref alike)
```

The bias stack is one follower (MBF) on one sink (MBSA, MBSB), both diode connected and fed from
vdd through RB1 and RB2. nbias therefore sits one follower's Vgs above nsink, and every branch's
source settles close to nsink, which leaves each sink at Vds = Vgs and in saturation. The branch
sinks are 0.8 times the stack's, so at tt and 1.2 V each branch carries about 2.2 uA and the stack
2.7 uA, 9.2 uA in all. den drives a local inverter: with den low, MPE cuts RB's feed and MNB pulls nbias to
vss, every gate follows through its RG, and nsink falls through MBS.

Each follower's drain reaches vdd through a switch of its own (MPD), and with den low MND pulls
it to vss instead. Gate, drain, source and bulk of every follower then rest at vss, so a tone at
the port appears across MFIN or MFOUT only as the swing that CC couples onto the gate, about 0.9 of
the port's voltage. With the drain on vdd that swing added to the whole supply across gate and
drain, and MFIN set the RF input rating (RF input rating design note). The replica has the same
switch, so the three branches stay alike, and no drain node is shared, so a tone at one port cannot
reach the other detector through it. MPD's on-resistance, about 1 kohm, leaves the drain slightly
off RF ground: on the schematic at tt it lowers the gain by 0.8 % and adds 0.2 fF to the port's
load with den high. With den low the drain at vss adds 0.45 fF, because the gate's overlap
capacitance to a drain at its own level is higher.

The replica is the same branch with CC to vss. CB decouples nbias, because the three RGs meet there:
without it a tone at one port reached the other detector's gate and moved its reading.

| device | size | value at tt | reason |
|---|---|---|---|
| CC | cap_cmim 8 x 8 um | 96 fF | against about 13 fF at the gate it passes 0.88 of the port's swing, while the port sees 14 fF |
| RG | rhigh 0.5 x 18 um | about 50 kohm | high-pass corner near 30 MHz, so the reading is flat over the band; its white noise is far below MF's flicker noise |
| MF, MBF | 8 um, L 0.13 um, one finger | 2.2 uA | weak inversion for a threshold-free law; the widest gate that 15 fF of port loading allows, since MF's flicker noise sets the reading noise; one finger, because two fingers with unlike thresholds split the current and moved the gain |
| MSA, MSB | 2 x 6 um each, in series | | a 2 x 12 um sink deep in strong inversion, so its threshold spread moves the branch current little; the reading moves about 0.5 % for 1 % of branch current |
| MBSA, MBSB | 2.5 x 6 um each, in series | | 1.25 times a branch sink |
| CF | two cap_cmim 8 x 8 um | 192 fF | holds the source at RF ground; the 2f current into CF sets the tilt from 1.6 to 3.4 GHz |
| RI | rppd 0.5 x 3.5 um | about 2 kohm | keeps the pin's load off CF at RF, so the voltmeter's wiring hardly changes the reading |
| RB1, RB2 | rhigh 0.5 x 18 um each | about 100 kohm | set the stack's current |
| CB | cap_cmim 8 x 8 um | 96 fF | nbias at RF ground |
| MPI, MNI, MPE, MNB | minimum | | den inverter, RB's switch, nbias pull-down |
| MPD (MPDIN, MPDOUT, MPDREF) | sg13_lv_pmos 2 um, L 0.13 um | about 1 kohm on | the drain stays close to RF ground, so the gain falls by under 1 %; a wider switch leaks more with den low and moves the port's admittance more between den states |
| MND (MNDIN, MNDOUT, MNDREF) | minimum | | holds the drain at vss with den low against MPD's leakage and the swing coupled through MF's gate-drain capacitance |

## Reading the detectors

A reading is vdet_out - vdet_ref (or vdet_in - vdet_ref) with the tone on, less the same with the
tone off. It rises with the square of the port's peak voltage and compresses slightly at the top
of the range, by 8.5 % at -15 dBm against -35 dBm (extracted, tt). The tester converts a reading
into a squared port voltage with each detector's own law, three powers of p fitted by relative
error. The calibration runs are at -35, -30, -25, -22.5, -20 and -15 dBm of available power at
2.44 GHz, one port driven at a time. The law is fitted to five of them and checked at the sixth,
-22.5 dBm, so the law row sees the error between calibration points as well as at them.

There is one law. The dettrim bench makes the calibration and flatness runs with the functions of
benches/pdet.py (`law_points`, `flatness_points`, `detector_laws`), and the trim through the
detectors uses the law that `fit_law` of benches/pdet_measure.py returns, the tester's own
`DetectorLaw`. The law and flatness rows read the dettrim bench's figures. Each run is a fresh
session at 27 C and 1.2 V at the corner's process and passives, with 64 steps a tone period and
reltol 1e-6. A run starts at the operating point with the tone off, so its first point is the zero
(within 0.2 nV of a 300 ns quiet run at ss_cold), and no separate zero run is made.

The bench takes the tester's voltmeter as 1 pF on each vdet pin (a pad, its protection and short
wiring) with a high input resistance behind it, integrating each reading over 1 ms with the zero in
the 1 ms before it. RI keeps the pin's load out of the reading: in a one-off run of the bench's own
tone function with 2 pF on each pin in place of 1 pF (extracted, tt), the -20 dBm reading at rfin
moved by 0.02 %.

## Error terms of the loss reading

The loss at 2.44 GHz is read from vdet_out and vdet_in at the tester's tone of -20 dBm at rfin, with
rfout about 2.5 dB lower. Four error terms in dB bound that ratio. The dettrim bench prints the law
term, and the pdet bench the other three. The sum of the four is held to 0.054 dB, shared as the
project's own rows: law 0.004, match 0.025, loading 0.004 and noise 0.021 dB.

| term | what the bench takes |
|---|---|
| law | each detector's residuals against its own law fitted without -22.5 dBm, the worst spread over every pairing of an input level with an output level, -22.5 dBm included (dettrim bench) |
| match | the ratio of the two detectors' gains with the same -20 dBm tone at both ports, for each of 30 mismatch samples at tt |
| loading | a bound on the change of \|S21\| from den low to den high, from the change of each port's admittance at 2.44 GHz, with S11 anywhere within the specification's -9 dB |
| noise | the rms error of the ratio from .noise of vdet_out - vdet_ref, vdet_in - vdet_ref and vdet_out - vdet_in, weighted by the reading's transfer 4 sin^2(pi f T) sinc^2(f T), T = 1 ms, on the readings of one run with the tester's two tones; an estimate, since ngspice has no noise in transient and the tone is off |

Flicker noise of the followers dominates. With the zero taken one aperture before the reading, a
1/f density K/f gives a variance of 4 ln 2 K whatever the aperture, so a longer aperture does not
help; averaging several tone-on and tone-off pairs would.

## The detector trim's rows

The dettrim bench trims one extracted part twice at 27 C and 1.2 V: once through |S21| with den
low, as the product trim does, and once through the detectors with den high. Its rows judge the
second trim.

The detector trim aims at 2.5 dB + E, so it holds a lower bias code than the |S21| trim, 2 to 3
codes lower at the corners run. The passband moves with the bias code, and at ss the |S21| sweep
at bias code 7 picks frequency code 5 while the |S21| trim, at bias code 9, picks code 4. The
frequency pick is therefore compared with an |S21| sweep at the detector trim's own held bias code.
A neighbouring code passes only where the two |S21| midpoints lie within 10 MHz of equal distance
from 2.44 GHz. The window is fixed, so a one-code slip on a clear pick fails. Near the centre one
frequency code moves the midpoint by about 26 MHz.

The detectors' own error shows as the midpoint error of the detector sweep against the |S21| sweep
at the same codes. Its limit, 5 MHz, is what the flatness row's 0.1 dB allows: the earlier short
calibration runs read 0.064 dB of flatness and gave 3.2 MHz. The held bias code must not lie above
the |S21| trim's, because the stability rows run at the |S21| trim's code + 2. The older pair of
bias rows stays, which compares the held code with an |S21| bias search at the detector trim's
first frequency pick (at most 2N codes below it, never above).

| row | figure | limit |
|---|---|---|
| dettrim_frequency_code | fc_code_ok: the pick of an \|S21\| sweep at the held bias code, or a neighbour within 10 MHz of a tie | 1 |
| dettrim_midpoint_error | midpoint_error_mhz: detector sweep against \|S21\|, held bias code, both compared codes | 5 MHz |
| dettrim_bias_not_above_trim | held_bias_codes_below: \|S21\| trim's held bias code less the detector trim's | at least 0 |
| dettrim_bias_not_above, dettrim_bias_within_guard | the held bias code against an \|S21\| search at the first frequency pick | 0 to 2N below |
| dettrim_centre_frequency and the other loss rows | the filter in normal operation at the detector trim's codes | as the locked rows |

From `signoff sim signoff/antq.toml dettrim --corner CORNER` on the extracted core and detector
pair, 2026-12-23. ss_hot and ss_cold trim at the same process and passives, so only the loss rows
differ.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| \|S21\| trim: first frequency code, held frequency and bias codes | 9, 7, 12 | 6, 4, 9 | 6, 4, 9 | 13, 11, 15 |
| detector trim: first frequency code, held frequency and bias codes | 9, 7, 9 | 6, 5, 7 | 6, 5, 7 | 13, 11, 13 |
| pick of the \|S21\| sweep at the detector trim's bias code | 7 | 5 | 5 | 11 |
| midpoint error | 0.52 MHz | 0.36 MHz | 0.36 MHz | 0.73 MHz |
| error of the loss reading at the held codes | 0.059 dB | 0.047 dB | 0.047 dB | 0.063 dB |
| centre frequency at the detector trim's codes | 2448.7 MHz | 2428.2 MHz | 2431.4 MHz | 2446.8 MHz |
| law error | 0.0004 dB | 0.0005 dB | 0.0005 dB | 0.0005 dB |
| flatness of vdet_out, 1.6 to 3.4 GHz | 0.038 dB | 0.022 dB | 0.022 dB | 0.070 dB |

## Results

From the CI run of commit e3a0ce8 on a clean clone (2026-12-23, extracted cell, Magic, capacitance
only): the pdet bench at the four corners with its 30 mismatch samples at tt, and the law error,
the flatness and the gain from the dettrim bench of the same run, which makes the law's runs. Every
figure is taken at 27 C and 1.2 V at the corner's process and passives, except the currents, which
are at the corner's supply and temperature. So ss_hot and ss_cold share every figure but the
currents. Every tone run lasts 300 ns.

| figure | row limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply current, den high | 50 uA | 9.19 uA | 5.90 uA | 3.94 uA | 14.6 uA |
| supply current, den low | 10 nA | 0.69 nA | 0.73 nA | 0.20 nA | 0.98 nA |
| port loading, worst port and den state | 15 fF | 14.29 fF | 14.26 fF | 14.26 fF | 14.29 fF |
| law error, fitted without -22.5 dBm (dettrim) | 0.004 dB | 0.0004 dB | 0.0005 dB | 0.0005 dB | 0.0005 dB |
| flatness of vdet_out, 1.6 to 3.4 GHz (dettrim) | 0.1 dB | 0.048 dB | 0.033 dB | 0.033 dB | 0.077 dB |
| tone step, within 0.01 dB | 200 ns | 119 ns | 155 ns | 155 ns | 88 ns |
| den rise, within 0.01 dB (no row) | | 297 ns | 383 ns | 383 ns | 231 ns |
| match, nominal (the layout's own asymmetry) | | 0.0010 dB | 0.0010 dB | 0.0010 dB | 0.0011 dB |
| match, worst of 30 samples | 0.025 dB | 0.0203 dB (sample 13) | | | |
| loading error | 0.004 dB | 0.0016 dB | 0.0014 dB | 0.0014 dB | 0.0021 dB |
| reading noise, rms (estimate) | 0.021 dB | 0.0183 dB | 0.0164 dB | 0.0164 dB | 0.0200 dB |
| sum with the worst sample's match | 0.054 dB | 0.041 dB | | | |
| gain of vdet_in per squared port voltage (dettrim) | | 4.28 /V | 4.94 /V | 4.94 /V | 3.87 /V |
| vdet_out reading at -22.5 dBm, both tones on | | 2.36 mV | 2.71 mV | 2.71 mV | 2.14 mV |

The drain switches (MPD and MND) halved the den-low current at tt (1.38 nA before them), because
the followers no longer leak from vdd with their gates at 0 V. They raised the port loading by
0.15 fF and the flatness by 0.01 dB at tt, and left the law, the step and the noise as they were.
The den rise plays both tones at the tester's levels while den rises and takes the time until both
readings stay within 0.01 dB of their final values. The tester waits 1 us after den rises, and the
run lasts 1.1 us after the edge so that a figure up to that wait can be read.

## Layout

layout/antq_pdet.tcl draws the cell in 60 x 22 um with the kit's device generators. It stands in
six columns of 9.6 um: a dummy column at each end, then in, ref, the bias stack and out. Each column
holds its two sinks at the bottom, the follower above them, an rhigh bar along one side (RG, or RB in
the end and bias columns) and RI on the other. ref and out are mirror images of the bias column and
in, so the pair is symmetric about the centre line. The dummy columns hold a dummy sink pair and a
4 um dummy follower with every terminal on vss; the den inverter, MPE and MNB sit in the left one.
In the in, ref and out columns the drain switch MPD and the pull-down MND stand between the rhigh
bar and the follower, above the vdd bus. MPD has an n-well of its own with the tap below it, and
MND sits above it with its source running up to the ring. denb reaches both gates from a Metal3 bar
that runs along the row from the den inverter at y = 17.1 um.

Two rows of 8 um MIMs cover the devices. CC of in and out sit in the lower row at the side edges with
no plate beside them, because a neighbouring plate on TopMetal1 or Metal5 loads the gate or the port.
Their bottom plates are the ports, and they run out to the side edges on Metal5. CF of each branch is
two plates, joined on TopMetal1, and every top plate drops through a Metal5 island between the rows
to Metal2. A substrate ring with a Metal1 to Metal3 strap along the bottom carries vss.

| pin | layer | box (um) |
|---|---|---|
| rfin | Metal5 | 0, 4.3 to 1.0, 6.3 |
| rfout | Metal5 | 59.0, 4.3 to 60.0, 6.3 |
| den | Metal2 | 3.25, 21.0 to 3.55, 22.0 |
| vdet_in | Metal2 | 19.19, 21.0 to 19.49, 22.0 |
| vdet_out | Metal2 | 40.51, 21.0 to 40.81, 22.0 |
| vdet_ref | Metal2 | 21.31, 21.0 to 21.61, 22.0 |
| vdd | Metal3 | 54.3, 21.0 to 55.3, 22.0 |
| vss | Metal3 | 24.0, 0 to 28.0, 1.0 |

The cell passes the kit's KLayout DRC and the LVS match (`signoff extract`), both checked with a
configuration of kind analog kept under build/ and not committed. antq_core.tcl draws and writes the
cell but does not place it yet. The core should put it between its two ports along its top edge,
with rfin and rfout running to the filter's ports on Metal5 or above.

## Design failures

- Two-finger followers. The first drawn pair had followers of two 4 um fingers at 3.9 uA, and one
  of 30 mismatch samples read a 0.056 dB ratio error. The two fingers of one follower drew thresholds
  20 mV apart, so one finger carried most of the current, nearer moderate inversion, and the gain
  moved. The followers became one 8 um finger at 2.6 uA, and the worst sample fell to 0.031 dB.
- Port loading over 15 fF. The first drawn pair loaded each port with 16.9 fF against 8.6 fF on the
  schematic. CC's bottom plate lay over the den logic and the bias lines, and its top plate stood
  next to CF's plates on TopMetal1. CC moved to the side edges with no plate beside it, which brought
  the loading to 14 fF.
- Mismatch of the sink current. A 1 mV threshold step in one sink moved the ratio by 0.007 dB, and
  in the 0.031 dB sample the two 4 x 6 um sinks stood 3.4 mV apart. Each sink is now two 2 x 6 um
  devices in series, deep in strong inversion, at 2.2 uA, and the worst sample reads 0.018 dB.
- Crosstalk counted as law error. With both ports driven in each law run, a -15 dBm tone at one port
  moved the other detector's -35 dBm reading by 0.9 % through nbias (schematic). CB brought that to
  0.16 %, and the law runs now drive one port at a time; the match run drives both.
- Transient accuracy. At 32 steps a tone period a second, stronger tone changed a reading by 0.52 %
  where 64 and 128 steps agreed on 0.16 %, and reltol of 1e-4 moved readings by 1 %. The bench runs
  64 steps a period with reltol 1e-6.
- Reading not settled at ss. 250 ns runs left a reading moving by 1.1e-4 of its step at the slow
  corners, which the bench's settling check caught. The runs are now 300 ns.
- Follower over its rating with den low. With its drain on vdd and its gate at vss, MFIN held the
  whole supply from gate to drain, and the tone coupled through CC came on top: 1.62 V at 0 dBm
  and 5.5 GHz at tt, and 1.64 V at -2.5 dBm at ff_cold, so MFIN set the RF input rating at every
  corner. The drain switches MPD and MND now rest every terminal at vss with den low, and MFIN
  sees 0.42 V at 0 dBm and 5.5 GHz (RF input rating design note).
