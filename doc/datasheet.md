# antq datasheet

antq is a trimmed 2.4 GHz preselect bandpass filter for IHP SG13G2, built to replace the external
ceramic filter in front of the radio. It is a 2-pole Chebyshev filter with series-C (J-inverter)
coupling between two shunt resonators. Each resonator is a tapped inductor whose loss is partly
cancelled by a Q-enhancement cell: an sg13_lv NMOS whose source drives the tap, with a cap_cmim and
an rhigh/rppd network closing the loop from the resonator to its gate. A 4-bit MIM bank in each
resonator sets the frequency and a 5-bit current DAC sets the cells' bias. Both codes are static
pins, set once by a production trim at 27 C and 1.2 V and then held.

The macro is the drawn core (layout design note) and two tapped inductors outside it. In this release the
inductors are the project's lumped model (L1 = L2 = 0.8 nH, k = 0.5, Q = 10 at 2.44 GHz, 30 fF at
each terminal), which the integrator replaces with the real spirals.

```
              C01                 C12                 C23
  rfin ──┬────||────┬── res1 ─────||───── res2 ──┬────||────┬── rfout     50 ohm ports
                    │                            │
              ind1 ─┤ qcell1  bank1        ind2 ─┤ qcell2  bank2
          tap1 ─────┘    │      │      tap2 ─────┘    │      │
                         └──────┼─── bias ────────────┘      │
  iref (PTAT), bc[4:0] ──> [ bias DAC + mirror ]             │
  fc[3:0] ──────────────────────┴────────────────────────────┘   (both banks share fc)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin | in | RF, no DC path inside | filter input, 50 ohm |
| rfout | out | RF, no DC path inside | filter output into 50 ohm |
| iref | in | current into the pin, with the pin near 0.4 V | reference of the bias DAC |
| fc0 to fc3 | in | CMOS, 0 or vdd, static | frequency code, fc0 is the LSB, code 15 gives the lowest band |
| bc0 to bc4 | in | CMOS, 0 or vdd, static | bias code of both Q-enhancement cells, bc0 is the LSB, code 0 turns the cells off |
| den | in | CMOS, 0 or vdd | trim mode: high powers the detector pair, low (normal operation) turns it off |
| vdet_in, vdet_out | out | DC, into a voltmeter of 10 Mohm or more | readings of the detectors at rfin and rfout, taken against vdet_ref |
| vdet_ref | out | DC, as above | the detectors' replica, the zero of both readings |
| vdd | supply | 1.2 V | supply of the cells, the DAC and the bank drivers |
| vss | ground | 0 V | ground, the inductors' far ends (p3) and the RF ground |

The core (antq_core) has four more pins for the inductors: res1 and res2 go to each inductor's end
(p1) and tap1 and tap2 to its tap (p2). Each inductor's other end (p3) goes to vss.

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| source and load | 50 ohm |
| reference current | 10 uA at 27 C, proportional to absolute temperature, from a source of 1 Mohm or more |
| code pins | driven to 0 or vdd before the filter is used and held |

## Trim

The trim runs once in production at 27 C and 1.2 V on a tester that sets the codes and measures
|S21| at a list of tones. At bias code 0 it sweeps 1.6 to 3.4 GHz in 10 MHz steps for every
frequency code and picks the code whose 3-dB midpoint lies nearest 2.44 GHz. It then steps the bias
code up to the lowest code with 2.5 dB of loss or better at 2.44 GHz, sweeps the frequency codes
once more at that bias code, and holds both codes. A trim that needs a bias code above 29 reports
failure. The held codes are then kept at every supply and temperature. The procedure is
trim/procedure.py, and the trim path plots below show it on the extracted core at each corner.

## Trim mode

In the product rfout drives the radio's own LNA, so a production tester cannot measure |S21|. It
has its own source on rfin, the S11 it measures at the pad, the code pins, den, and a DC voltmeter
on vdet_in, vdet_out and vdet_ref. With den high the two detectors are powered, and the same
procedure runs on their readings:

1. Hold den high and the codes of the step. Take a zero reading of vdet_out - vdet_ref and
   vdet_in - vdet_ref with the tone off.
2. For the frequency sweep, play each tone at -20 dBm of available power and read vdet_out alone.
   The calibrated law of the output detector turns each reading, less its zero, into the squared
   voltage at rfout, which against the source's incident wave gives |S21| up to a constant. Only
   the shape matters for the 3-dB midpoints.
3. For the loss at 2.44 GHz, read both detectors, turn each into its squared port voltage and take
   the ratio. Because the input detector sees the pad's voltage and not the incident wave, the
   ratio is corrected by |1 + S11|^2, with S11 measured by the tester at the codes of that reading.
4. Lower every loss reading by the guard band E, so that the procedure aims at 2.5 dB + E.

E is the sum of the detector's own terms on the loss reading (law, match of the pair under
mismatch, loading between den low and high, and reading noise), budgeted at 0.054 dB, and the
tester's S11 residual, 0.08 dB at a -40 dB calibration residual. So E = 0.134 dB, and the detector
trim holds the bias code of an |S21| trim at the same frequency code or up to 2N codes below it,
where N = E / 0.027 dB rounded up (5). It must never hold a code above the |S21| trim's, so that
the stability rows, run at the |S21| trim's code + 2, cover it. The frequency code is the one an
|S21| sweep picks at the detector trim's own bias code, or its neighbour where the two |S21|
midpoints lie within 10 MHz of equal distance from 2.44 GHz, and the detector sweep's midpoints
stay within 5 MHz of the |S21| sweep's. The procedure takes about 5,800 readings (two sweeps of 16 codes by 181 tones, their
zero readings, and the bias steps), printed by the dettrim bench as `readings`.

The tester's side lives in trim/detector.py behind the same tester interface as the |S21| trim.
The detector design note gives the law, the flatness, the zero, the step response, the current
and each term of E as measured.

## Results

The table gives each row of the specification at the four corners: tt (1.2 V, 27 C), ss_hot and
ss_cold (1.08 V, 85 C and -20 C, worst-case passives) and ff_cold (1.32 V, -20 C, best-case
passives). Every figure is taken after the trim with the codes held. "Extracted" figures simulate
Magic's extraction of the drawn core (capacitance only) with the lumped inductors. The table is
written by `make results-tables` from a whole sign-off run and must not be edited by hand.

<!-- generated by benches/results_tables.py: not generated yet; the table below was copied by hand from the whole run of signoff/antq.toml of 2026-12-23 -->
Copied by hand from the whole run of `signoff run signoff/antq.toml` of 2026-12-23, which ended in
SIGNOFF PASS, before the generator existed and before the trim search's rows were added to the
limits. The next whole run and `make results-tables` replace it.

| figure | tt | ss_hot | ss_cold | ff_cold | specification | source |
|---|---|---|---|---|---|---|
| held codes fc / bc | 7 / 14 | 5 / 11 | 5 / 11 | 11 / 22 | | extracted |
| centre frequency (MHz) | 2449.1 | 2430.1 | 2433.7 | 2443.8 | 2410 to 2470 | extracted |
| 3-dB bandwidth (MHz) | 858.7 | 926.2 | 930.0 | 762.7 | 450 or more | extracted |
| insertion loss at 2.44 GHz (dB) | 2.29 | 2.42 | 2.45 | 2.19 | 3.5 or less | extracted |
| worst S11, 2.40 to 2.48 GHz (dB) | -15.1 | -12.6 | -12.7 | -16.7 | -9 or less | extracted |
| span of the midpoint, code 0 to 15 (MHz) | 341.2 | 358.8 | 361.0 | 320.8 | 300 or more | extracted |
| least Re(Zin) of each resonator alone at trim code + 2, 0.1 to 10 GHz (ohm) | 0.97 | 1.03 | 0.94 | 0.95 | above 0 | extracted |
| ringing beyond 100 ns after a supply step (mV) | 1.5e-8 | 4.9e-8 | 5.7e-8 | 1.8e-8 | 1 or less | extracted |
| tone gain at 2.44 GHz, -30 dBm, transient (dB) | -2.29 | -2.42 | -2.45 | -2.19 | -3.5 or more | extracted |
| gain change at -15 dBm against -30 dBm, transient (dB) | +0.000 | +0.002 | +0.002 | +0.003 | a drop of 1 or less | extracted |
| supply power, vdd and iref (mW) | 0.47 | 0.35 | 0.24 | 0.74 | 3 or less at tt | extracted |
| worst bias-DAC DNL, 30 mismatch samples (LSB) | 0.072 | 0.063 | 0.085 | 0.080 | 0.5 or less | extracted |
| noise figure at 2.44 GHz, 290 K source (dB) | 4.12 | 4.16 | 3.15 | 4.45 | 9 or less (stretch) | extracted |
| rejection at 1.5 GHz (dB) | 25.8 | 22.9 | 22.9 | 28.7 | 15 or more (stretch) | extracted |
| model against transistors, abs. error of \|S21\| at 2.44 GHz (dB) | 0.007 | 0.005 | 0.005 | 0.009 | 0.5 or less | model |

Ten mismatch samples at tt gave an insertion loss of 2.26 to 2.29 dB and a worst S11 of -15.2 to
-15.0 dB.
<!-- end of the generated part -->

The supply power is the tone bench's, and the specification holds it at tt alone. The noise figure
is referred to a 290 K source (RF views design note, Noise figure). The bias DAC was also run at
the crossings of the ranges on the schematic (crossings design note).

Three records made outside the sign-off describe the filter beyond its rows, all on the extracted
core at the held codes. `make touchstone` writes a Touchstone file for each corner, `make
compression` sweeps a 2.44 GHz tone from small signal upwards, and `make fom` gives the
reference paper's figure of merit (Wang and Wang, Section 4, eq. 18). Their figures are in the RF
views design note. In short, the gain does not fall by 1 dB anywhere in the compression sweep, so
the figure of merit is a lower bound.

## Curves

Every curve is drawn by `make datasheet-plots` (benches/datasheet_plots.py) from the run named in
its caption. All are extracted unless marked model.

![|S21| and S11](img/sparameters.png)

|S21| (solid) and S11 (dashed) at the held codes at each corner, from the filter bench of the
sign-off run. The shaded band is 2.40 to 2.48 GHz.

![3-dB midpoint against frequency code](img/trim_frequency.png)

The trim's frequency sweeps at 27 C and 1.2 V: 3-dB midpoint against frequency code at bias code 0
(dotted) and at the held bias code (solid), with the picked codes circled. Codes with an edge
outside the sweep have no point. From the filter bench of the sign-off run.

![loss against bias code](img/trim_bias.png)

The trim's bias search at 27 C and 1.2 V: loss at 2.44 GHz against bias code at the first picked
frequency code, up to the held code (circled). From the same runs.

![Re(Zin) of each resonator alone](img/re_zin.png)

Re(Zin) of each resonator alone, its coupling capacitors open, at trim code + 2, from 0.1 to 10 GHz
(stability bench of the sign-off run). The axis is linear near zero and logarithmic beyond.

![output power against input power](img/compression.png)

Output power into 50 ohm against available input power at 2.44 GHz, from the transient tones of
`make compression` on 2026-12-23, with the 1-dB point marked where the sweep reaches it.

![DAC current and DNL](img/dac.png)

Supply current of the bias DAC and its DNL against code, the mean of the 30 mismatch samples at
each corner with their range shaded (dac bench of the sign-off run).

![model against transistors](img/model.png)

|S21| of the transistors (solid) and of the Verilog-A model fitted at the same corner (dashed) at
the held codes, from the model bench of the sign-off run.

![code map](img/code_map.png)

Model: loss at 2.44 GHz over every pair of codes at tt, from `make model-map` on 2026-12-23. The
white line encloses the pairs whose centre frequency, bandwidth and loss meet the specification, and
the circle marks the held codes.

![temperature sweep](img/temperature.png)

Model: 3-dB midpoint and loss at 2.44 GHz from -20 to 85 C at tt and 1.2 V with the codes trimmed
at 27 C held, the model fitted afresh at each temperature, from `make model-temperature` on
2026-12-23.

## Model and views

The Verilog-A model (model/, Verilog-A model design note) gives each resonator's equivalent
inductance, loss and negative resistance per bias code, the bank's capacitance per frequency code
and the J-inverters' capacitances, fitted to block runs of the extracted core at a corner. `python3
-m model.card RUN_FOLDER FC BC` writes it as a subcircuit with the pins rfin, rfout and vss.
`make touchstone` writes a Touchstone file of the extracted filter at the held codes for each corner
into build/touchstone.

Outside CI the model makes two records, a map of every pair of codes at each corner (`make
model-map`) and the held codes from -20 to 85 C at tt (`make model-temperature`). Their figures are
in the Verilog-A model design note.

## Layout

![antq core layout](img/antq_core.png)

The two resonators are mirror images about the vertical centre line, each with its qcell at the
outside and its bank towards the centre. The bias DAC and the supply decoupling sit along the
bottom edge, and the coupling capacitors and the pins along the top. The layout design note gives
the core's size and floorplan. The drawn cells passed the kit's DRC and matched their schematics by
LVS in the CI run of their own configurations on 2026-12-23.
