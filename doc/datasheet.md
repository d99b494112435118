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
| res1, res2 | inout | RF, at vss through the inductor | resonator node, to the end (p1) of inductor 1 or 2 |
| tap1, tap2 | inout | RF, at vss through the inductor | source of the Q-enhancement cell, to the tap (p2) of inductor 1 or 2 |

The last four pins belong to the core (antq_core) alone. They carry the inductors, whose other
ends (p3) go to vss, and the macro with its inductors has none of them.

The limits at each pin are gathered below from this datasheet's own tables, and each row names the
table it comes from. The temperature range is -20 to 85 C (Operating conditions), and every voltage
is taken against vss. The Results rows are from `signoff run signoff/antq.toml` of 2026-12-23.

| pin | quantity | min | typical | max | unit | from |
|---|---|---|---|---|---|---|
| rfin | source impedance | | 50 | | ohm | Operating conditions |
| rfin | DC level, driven from outside | 0 | | 0 | V | Absolute maximum ratings, which rate rfin at 0 V DC alone |
| rfin | available power from 50 ohm at 2.44 GHz | | | +1.25 | dBm | Absolute maximum ratings |
| rfin | available power from 50 ohm at 1.9 GHz | | | +2.5 | dBm | Absolute maximum ratings |
| rfin | available power from 50 ohm at 5.5 GHz | | | +8.75 | dBm | Absolute maximum ratings, the highest level tried |
| rfin | tester tone in trim mode | | -20 | | dBm | Trim mode |
| rfout | load impedance | | 50 | | ohm | Operating conditions |
| rfout | DC level, driven from outside | 0 | | 0 | V | Absolute maximum ratings |
| rfout | RF power driven into the pin | | | not rated | | Absolute maximum ratings, rfout was never driven |
| res1, tap1, res2, tap2 | load | | | | | the integrator's inductors and nothing else (Absolute maximum ratings) |
| res1, tap1, res2, tap2 | voltage swing | | | | | no figure of its own, since at rfin's rating every device on these nodes stays inside 1.6 V and every MIM inside 15 V (Absolute maximum ratings) |
| iref | current into the pin | | 10 at 27 C, PTAT | | uA | Operating conditions |
| iref | resistance of the source | 1 | | | Mohm | Operating conditions |
| iref | voltage in operation | | 0.4 | | V | Pins |
| iref | voltage | -0.3 | | 1.6 | V | Absolute maximum ratings |
| fc0 to fc3, bc0 to bc4 | level, driven before use and held | 0 | | vdd | V | Operating conditions (0 or vdd) |
| den | level | 0 | | vdd | V | Pins (0 or vdd) |
| fc0 to fc3, bc0 to bc4, den | voltage | vdd - 1.6 | | 1.6 | V | Absolute maximum ratings |
| fc0 to fc3, bc0 to bc4, den | DC current | | 0 | | | Absolute maximum ratings, the pins drive only gates |
| vdet_in, vdet_out, vdet_ref | load resistance | 10 | | | Mohm | Pins, the tester's voltmeter |
| vdet_in, vdet_out, vdet_ref | load capacitance | | 1 | | pF | the voltmeter of the detector benches (detector design note) |
| vdet_in, vdet_out, vdet_ref | driven from outside | | | never | | Absolute maximum ratings |
| vdd | voltage in operation | 1.08 | 1.2 | 1.32 | V | Operating conditions, 1.2 V at the trim |
| vdd | voltage | -0.3 | | 1.6 | V | Absolute maximum ratings |
| vdd | supply power after trim | | 0.51 at tt | 3 | mW | Results (supply power after trim) |
| vdd | detector pair's current, den high | | 9.19 at tt | 50 | uA | Results (14.6 uA at ff_cold) |
| vdd | detector pair's current, den low | | 0.69 at tt | 10 at the four corners of Results, above 10 at fast transistors and 85 C (failing) | nA | Results (0.98 nA at ff_cold) |
| vss | level | | 0 | | V | the reference of every voltage |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| source and load | 50 ohm |
| reference current | 10 uA at 27 C, proportional to absolute temperature, from a source of 1 Mohm or more |
| code pins | driven to 0 or vdd before the filter is used and held |

## Absolute maximum ratings

Every voltage is with respect to vss. The RF ratings are the available power from a 50 ohm source
at rfin, with rfin at 0 V DC, at the trimmed codes, the least over the four corners (RF input rating
design note, from the CI run of commit e3a0ce8 on a clean clone, extracted). They keep every terminal
pair of every sg13_lv device within 1.6 V, the safe-operating-area limit of the kit's model cards,
and every MIM within 15 V ("SG13G2 Process Specification", Sections 2.1, 2.2 and 2.12).

| parameter | min | max | unit | condition |
|---|---|---|---|---|
| supply vdd | -0.3 | 1.6 | V | the minimum keeps the n-well junctions off |
| fc0 to fc3, bc0 to bc4, den | vdd - 1.6 | 1.6 | V | the pins drive only gates |
| iref | -0.3 | 1.6 | V | the minimum keeps the mirror's drain junction off |
| RF input at rfin, 2.44 GHz | | +1.25 | dBm | set by M1 of resonator 1, drain to source, at ff_cold |
| RF input at rfin, 1.9 GHz | | +2.5 | dBm | set by M1, drain to source, at ff_cold |
| RF input at rfin, 5.5 GHz | | +8.75 | dBm | the highest level tried; no device reached its rating |

rfout was never driven. The filter is symmetric, so rfout should rate like rfin, but no run shows
it. A DC level on rfin or rfout other than 0 V is not rated, vdet_in, vdet_out and vdet_ref must not
be driven from outside, and res1, tap1, res2 and tap2 connect only to the integrator's inductors.
The trim mode's tester tone (-20 dBm) stays 21 dB below the rating.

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

On a production tester the procedure runs as logic, rtl/antq_trim_search.sv, on the tester's
50 MHz clock. It drives fc, bc, den and the tone, takes the voltmeter's 16-bit words with a
threshold word for the loss at the current codes, and holds the procedure's codes in about 200
readings (at most 282 over its test cases) by bisection on the tones and on both codes. It waits
5 us after a bias-code change and 1 us after any other change before a reading (trim search
design note).

The tester's side lives in trim/detector.py behind the same tester interface as the |S21| trim.
The detector design note gives the law, the flatness, the zero, the step response, the current
and each term of E as measured.

## Results

The table gives each row of the specification at the four corners: tt (1.2 V, 27 C), ss_hot and
ss_cold (1.08 V, 85 C and -20 C, worst-case passives) and ff_cold (1.32 V, -20 C, best-case
passives). Every figure is taken after the trim with the codes held. "Extracted" figures simulate
Magic's extraction of the drawn core (capacitance only) with the lumped inductors. The table is
written by `make results-tables` from a whole sign-off run and must not be edited by hand.

The centre frequency is the arithmetic midpoint of the 3-dB edges of |S21|, (f_low + f_high)/2.
The passband is wide, so the geometric mean of the edges lies lower and is not what the row holds.

<!-- generated by benches/results_tables.py (make results-tables) from `signoff run signoff/antq.toml` of 2026-12-24 (build/signoff/antq); the generator replaces everything down to the end marker -->
Generated by `make results-tables` from `signoff run signoff/antq.toml` of 2026-12-24 (build/signoff/antq).

| row | limit | tt | ss_hot | ss_cold | ff_cold | netlist | status |
|---|---|---|---|---|---|---|---|
| Held bias code, at most 27 so that trim code + 2 stays inside the DAC | at most 27 | 12 | 9 | 9 | 15 | extracted | met |
| Held bias code, mismatch samples | at most 27 | 11 to 13 (10 samples) |  |  |  | extracted | met |
| Change of \|S21\| at 2.44 GHz between den low and den high | at most 0.01 dB | 0.001 | 0.00091 | 0.00085 | 0.0015 | extracted | met |
| Change of the worst S11, 2.40-2.48 GHz, between den low and den high | at most 0.3 dB | 0.0019 | 0.00051 | 0.00037 | 0.0067 | extracted | met |
| Trim through the detectors reaches 2.5 dB + E at a bias code of 29 or less | at least 1 | 1 | 1 | 1 | 1 | extracted | met |
| Frequency code of an \|S21\| sweep at the detector trim's bias code, or adjacent where its two midpoints lie within 10 MHz of a tie | at least 1 | 1 | 1 | 1 | 1 | extracted | met |
| Midpoint error of the detector sweep against \|S21\| at the detector trim's bias code, as the 0.1 dB flatness budget allows | at most 5 MHz | 0.73 | 0.64 | 0.64 | 0.85 | extracted | met |
| Held bias code at or below the \|S21\| trim's, whose code + 2 the stability rows run | at least 0 | 2 | 2 | 2 | 2 | extracted | met |
| Bias codes below the \|S21\| search at the same frequency code, never above it | at least 0 | 2 | 2 | 2 | 2 | extracted | met |
| 2N less the bias codes below the \|S21\| search, N = E / 0.027 dB rounded up | at least 0 | 8 | 8 | 8 | 8 | extracted | met |
| Error of the loss reading at the held codes, within the guard band E | at most 0.134 dB | 0.059 | 0.047 | 0.047 | 0.063 | extracted | met |
| Centre frequency at the detector trim's codes | 2410 to 2470 MHz | 2446.6 | 2428.1 | 2431.2 | 2446.8 | extracted | met |
| 3-dB bandwidth at the detector trim's codes | at least 450 MHz | 853.2 | 920.4 | 923.6 | 764.0 | extracted | met |
| Insertion loss at 2.44 GHz at the detector trim's codes | at most 3.5 dB | 2.34 | 2.50 | 2.51 | 2.34 | extracted | met |
| Worst S11, 2.40-2.48 GHz, at the detector trim's codes | at most -9 dB | -15.3 | -12.8 | -12.9 | -16.8 | extracted | met |
| \|S21\| error of a reading 5 us after a bias-code step, from the loop gates | at most 0.01 dB | 9.3e-8 | 1.4e-6 | 3.3e-5 | 7.1e-9 | extracted | met |
| \|S21\| error of a reading 1 us after a frequency-code step, from the bank switch nodes | at most 0.01 dB | 1.9e-6 | 1.6e-5 | 0.00019 | 3e-8 | extracted | met |
| RF input rating after trim, held codes: the highest available power from 50 ohm at 2.44, 1.9 and 5.5 GHz at which no device exceeds its rated voltage | at least 0 dBm | 3.75 | 6.25 | 5 | 1.25 | extracted | met |
| Detector pair's supply current with den high, transient, antq_pdet alone | at most 50 uA | 9.19 | 5.90 | 3.94 | 14.6 | extracted | met |
| Detector pair's supply current with den low, transient, antq_pdet alone | at most 10 nA | 0.69 | 0.73 | 0.2 | 0.98 | extracted | met |
| Capacitance the pair puts on rfin or rfout, worst of both ports and den states | at most 15 fF | 14.3 | 14.3 | 14.3 | 14.3 | extracted | met |
| Loss reading's error from each detector's fitted law, -35 to -15 dBm at each port alone, 27 C and 1.2 V | at most 0.004 dB | 0.00042 | 0.00054 | 0.00054 | 0.00047 | extracted | met |
| vdet_out - vdet_ref per squared port voltage, spread from 1.6 to 3.4 GHz | at most 0.1 dB | 0.048 | 0.033 | 0.033 | 0.077 | extracted | met |
| Reading within 0.01 dB of its final value after a tone step | at most 200 ns | 119.1 | 154.5 | 154.5 | 87.8 | extracted | met |
| Loss reading's error from the pair's mismatch, the same tone at both ports | at most 0.025 dB | 0.00036 to 0.02 (30 samples) |  |  |  | extracted | met |
| Bound on the \|S21\| change from den low to den high, port reflection up to -9 dB | at most 0.004 dB | 0.0016 | 0.0014 | 0.0014 | 0.0021 | extracted | met |
| Rms reading noise on the loss reading, estimated from .noise over the voltmeter's aperture | at most 0.021 dB | 0.018 | 0.016 | 0.016 | 0.02 | extracted | met |
| Centre frequency after trim, held codes | 2410 to 2470 MHz | 2443.1 | 2449.2 | 2453.0 | 2444.1 | extracted | met |
| 3-dB bandwidth after trim | at least 450 MHz | 849.1 | 943.2 | 947.4 | 761.2 | extracted | met |
| Insertion loss at 2.44 GHz after trim | at most 3.5 dB | 2.27 | 2.30 | 2.33 | 2.28 | extracted | met |
| Worst S11, 2.40-2.48 GHz, after trim | at most -9 dB | -15.2 | -14.1 | -14.2 | -16.9 | extracted | met |
| 3-dB midpoint span from frequency code 0 to 15, held bias code | at least 300 MHz | 334.3 | 351.3 | 353.6 | 317.2 | extracted | met |
| Insertion loss at 2.44 GHz after trim, mismatch samples | at most 3.5 dB | 2.26 to 2.29 (10 samples) |  |  |  | extracted | met |
| Worst S11, 2.40-2.48 GHz, after trim, mismatch samples | at most -9 dB | -15.3 to -15.2 (10 samples) |  |  |  | extracted | met |
| Least Re(Zin), 0.1-10 GHz, each resonator alone at trim code + 2 | at least 0 ohm | 0.96 | 0.97 | 0.89 | 0.94 | extracted | met |
| Oscillation beyond 100 ns after a supply step, each resonator alone at trim code + 2 | at most 1 mV | 8.1e-9 | 2.3e-8 | 1.7e-8 | 1.3e-8 | extracted | met |
| Gain drop at -15 dBm input against small signal, transient | at most 1 dB | 0.001 | -0.00071 | -0.00076 | -0.00081 | extracted | met |
| Bias-DAC worst \|DNL\|, mismatch samples | at most 0.5 LSB | 0.0075 to 0.086 (30 samples) | 0.0071 to 0.079 (30 samples) | 0.0093 to 0.1 (30 samples) | 0.0084 to 0.094 (30 samples) | extracted | met |
| Supply power after trim | at most 3 mW | 0.51 |  |  |  | extracted | met |
| Small-signal tone gain at 2.44 GHz, transient, typical | at least -3.5 dB | -2.28 |  |  |  | extracted | met |
| Small-signal tone gain at 2.44 GHz, transient | at least -3.5 dB | -2.28 | -2.31 | -2.33 | -2.28 | extracted | met |
| \|S21\| at 2.44 GHz, model against transistors, at the trimmed codes | at most 0.5 dB | 0.016 | 0.015 | 0.013 | 0.018 | model against extracted | met |
| Noise figure at 2.44 GHz, estimated from .noise | at most 9 dB | 4.23 | 4.13 | 3.12 | 4.32 | extracted | met (stretch) |
| Rejection at 1.5 GHz relative to 2.44 GHz | at least 15 dB | 25.8 | 23.2 | 23.2 | 28.7 | extracted | met (stretch) |
| Self-checking bench of the trim search around the model, failed checks | at most 0 | 0 |  |  |  | RTL in Icarus | met |
| Cases the self-checking bench ran | at least 4 | 11 |  |  |  | RTL in Icarus | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  |  |  | RTL in Icarus | met |
| Routing, DRC and antenna violations after the stock OpenROAD flow | at most 0 | 0 |  |  |  | routed block in OpenROAD | met |
| Worst setup slack, slow corner, 5 % derate | at least 0 | 11.2 |  |  |  | routed block in OpenROAD | met |
| Worst setup slack, fast corner, 5 % derate | at least 0 | 13.4 |  |  |  | routed block in OpenROAD | met |
| Worst hold slack, slow corner, 5 % derate | at least 0 | 0.36 |  |  |  | routed block in OpenROAD | met |
| Worst hold slack, fast corner, 5 % derate | at least 0 | 0.12 |  |  |  | routed block in OpenROAD | met |

A blank cell is a corner at which the row is not held. The trim held these codes (filter bench):

| corner | frequency code | bias code | mismatch samples, frequency / bias code |
|---|---|---|---|
| tt | 7 | 12 | 10 samples: 7 / 11 to 13 |
| ss_hot | 4 | 9 |  |
| ss_cold | 4 | 9 |  |
| ff_cold | 11 | 15 |  |
<!-- end of the generated part -->

The supply power is the tone bench's, and the specification holds it at tt alone. The detector
pair's den-low current is at most 10 nA at the four corners of this table. At fast transistors and
85 C it is above 10 nA (failing), from the sub-threshold leakage of the minimum-length devices that
are off between vdd and vss with den low. The noise figure is referred to a 290 K source (RF views
design note, Noise figure). The bias DAC was also run at the crossings of the ranges on the
extraction, with its mismatch samples, together with the stability and filter benches (crossings
design note).

Three records made outside the sign-off describe the filter beyond its rows, all on the extracted
core at the held codes. `make touchstone` writes a Touchstone file for each corner, `make
compression` sweeps a 2.44 GHz tone from small signal upwards, and `make fom` gives the
reference paper's figure of merit (Wang and Wang, Section 4, eq. 18). Their figures are in the RF
views design note. In short, the compression sweep stops at the RF input rating, the gain moves
less than 1 dB up to it at every corner (+0.11 to +0.25 dB at 0 dBm), and so the figure of merit
is a lower bound.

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

Output power into 50 ohm against available input power at 2.44 GHz up to the RF input rating,
from the transient tones of `make compression` on 2026-12-23, with the 1-dB point marked where the
sweep reaches it.

![detector law and flatness](img/detector.png)

The detector pair at 27 C and 1.2 V at each corner's process and passives: each detector's reading
above its zero against the available power at its own port, the other port quiet (left), and
vdet_out per squared port voltage from 1.6 to 3.4 GHz against its value at 2.44 GHz, at -22.5 dBm
(right). From the dettrim bench's detector runs of the sign-off run, on the extracted antq_pdet.
ss_hot and ss_cold share their process and passives, so their curves lie on each other.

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

The SoC places the core as a hard macro with three more views, each with the subcircuit's ports in
the order of spice/antq_core.spice. `make lef` (part of `make`) writes the LEF abstract
build/lef/antq_core.lef from the core's GDS with layout/lef.py. It is a CLASS BLOCK of 263.36 by
201.2 um in the kit's layer names (sg13g2_tech.lef), whose pins are the port boxes drawn at the
core's edges (layout design note, Pins). Every metal from Metal1 to TopMetal2 is obstructed over the
whole core except one spacing around each pin, because a SoC wire over the resonators would couple
into them. The LEF gives no antenna figures. The `lef` check of signoff/antq_core.toml compares it
with the layout (size, pins on their own nets, all metal covered), and it passed in `signoff run
signoff/antq_core.toml` of 2026-12-23. The Verilog stub views/antq_core.v is an empty black-box
module for the SoC netlist, supplies included, and xschem/antq_core.sym is a symbol for schematics
above the core. The symbol is a primitive, so xschem writes only the instance line and the deck
must include the core's netlist (build/schematic/antq_core.spice, or its extraction). Both are
written by hand, and layout/tests/test_views.py checks that the stub, the symbol and the built LEF
have the subcircuit's ports.

## Layout

![antq core layout](img/antq_core.png)

The two resonators are mirror images about the vertical centre line, each with its qcell at the
outside and its bank towards the centre. The bias DAC and the supply decoupling sit along the
bottom edge, and the coupling capacitors and the pins along the top. The layout design note gives
the core's size and floorplan. The drawn cells passed the kit's DRC and matched their schematics by
LVS in the CI run of their own configurations on 2026-12-23.
