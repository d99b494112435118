# Design failures and their fixes

Short notes on what went wrong while the first cut was built, kept so that the same mistakes are
not made again.

## Negative resistance above the band

The first cell had the loop capacitor alone. The resonator-alone Zin sweep (`make rolloff`) showed
Re(Zin) negative above the band at the bias that gives the target loss. The cause is that the
negative conductance of the loop is nearly flat with frequency while the inductor's loss
conductance falls as 1/f^2. A gate resistor (R2) was added, which rolls the loop off with the gate
capacitance. The Q-enhancement cell design note (The roll-off) has the comparison and its figures.

## Bias DAC too coarse after M1 was widened

M1 went from 8 to 24 fingers to get more gm per unit current under the roll-off. The DAC's replica
was still one finger, so each cell drew 48 uA a code, 1.2 to 2.1 mA at code 31 against the cell's
current budget (Q-enhancement cell design note), and the trim landed at code 2 with a step of over
30 % of the current. On the schematic that replica gave a worst DNL of 0.053 to 0.069 LSB at
ss_hot, ss_cold and ff_cold, with 0.378 V of headroom at ss_cold. The replica is now 8 fingers of
M1, so a cell draws 3 times the DAC current (bias DAC design note). The bias codes held with it are
in the generated results tables (datasheet, Results).

## Bias DAC out of codes at a crossing

With the 8-finger replica each M1 carried 3 times the DAC current. On the extracted core, at the
crossing of slow transistors with best-case passives, the trim held bias code 26, and one of ten
fixed-seed mismatch samples needed code 30, where the trim reports failure; at ff_cold sample 9
needed 26. The mismatch rows ran at tt alone and the crossings had run on the schematic without
samples, so no run had shown it. The replica is now 6 fingers, so each M1 carries 4 times the DAC
current. `signoff sim signoff/antq_crossing.toml filter --corner ss_bcs_cold` (extracted, before
the detector was drawn in) then held code 19, and 17 to 22 over the ten samples; the same run at
ff_cold held 17, and 15 to 19 over its samples. The crossing is a configuration of its own now
(signoff/antq_crossing.toml).

## Bank centred on the unbiased filter

With the fixed bank capacitor CF set for 0.94 pF of bank capacitance at the middle code, the
trimmed filter sat at 2.39 GHz, because the cell's bias adds inductance and pulls the band down by
about 40 MHz. CF was cut from 0.58 to 0.52 pF (18.53 um a side), which moved every bank
capacitance down by about 60 fF (688.8, 880.8 and 1048.9 fF at codes 0, 8 and 15 at tt, least Q
104, schematic) and put the trimmed midpoint at 2.44 GHz near the middle of the code range at tt,
with two codes spare at ff_cold. The units then grew from 4.69 to 5.0 um a side for more span, with
CF at 17.95 um, and the drawn bank needed a smaller CF again (see below).

## Noise analysis aborted

The filter bench first ran `.noise` on the trim's deck, which saves only the port voltages. ngspice
then has no noise vectors to keep and aborts the analysis. The filter bench now loads the deck with
every vector saved. The load resistor is also made noiseless, so the noise figure is that of the
filter alone.

## Off bank units with low Q

With the switch gates driven straight from the local inverters, an off unit's Q dropped to about
15, because the RF current through the off switch's gate capacitance returns through the
inverter. An rhigh resistor in each gate feed (RG) lets the gate follow the drain and restores the
Q (capacitor bank design note, Off-state bias).

## Drift between transients in one session

The tone bench first ran its -30 dBm and -15 dBm tones one after the other in the trim's libngspice
session. Three identical -30 dBm tones in one session at tt gave 7.68, 7.30 and 7.10 mV at rfout, and
a `reset` between them gave yet another value, so most of the 0.43 dB (tt) and 0.67 dB (ff_cold)
compression figures of the first cut was this drift and not the filter. AC runs in one session agree
with a fresh deck, so the trim is not affected. Every transient now runs in a session of its own with
the held codes: the tone bench loads a fresh deck for each tone, and repeats the -30 dBm tone at the
end and fails when the two differ by more than 0.02 dB (`repeat_diff_db`). At tt the three tones now
give -2.377, -2.377 and -2.377 dB, a drop of -0.0005 dB (`signoff sim signoff/antq.toml tone --corner tt`,
schematic). The stability bench already ran each transient in its own session, and the filter bench
runs only AC and noise.

## Ringing judged on a loop that was still off

The first stability bench powered the resonators up from 0 V and judged the ringing from 100 to
300 ns. The loop gate settles through R1 and C1 with a time constant of 0.27 us at tt and 0.43 us
at ss_cold, so in that window M1 was nearly off (0.05 V at 100 ns against 0.44 V settled at tt) and
the row saw an unenhanced resonator. The bench now starts its transient from the operating point,
steps the supply from the corner's value to the far end of the 1.08 to 1.32 V range and back, and
judges 100 to 125 ns after each step. It prints both loop gates at the first step against their
operating point and fails below 99 %, so an operating point that silently fell back to a
transient is caught. A short power-up from 0 V stays as the start-up check of the bias: V(bias)
must reach 90 % of its operating point within 1 us. The first try of that check allowed 50 ns and
failed at 18 %, because the PMOS gate line of the DAC (36 gates of 2 x 4 um) charges from the reference
mirror in about 150 ns.

## Ringing read off the end of the run

The ringing measure compares each node with its own 2 ns moving average. numpy's convolution pads
the ends of the grid with zeros, and the measure kept points up to half an average before the last
sample, so whether one padded sample entered the average depended on the rounding of the grid. When
the judged window was cut from 50 to 25 ns, the second step's window ended on the run's last sample
and a flat 0.15 mV node read 0.0029 mV of ringing at ss_cold (1.7e-8 mV before). The measure now keeps
only points whose whole average lies on the grid, and a unit test holds a flat level to zero for
runs that end at 136, 161, 262 and 312 ns.

## Resistors lost in the assembled core

Each leaf passed LVS on its own, but antq_resonators first extracted with no rhigh and no rppd at
all. When Magic writes a resistor cell as part of a larger hierarchy it leaves out the cell's pSD,
which it does write when the leaf is the top cell, and without pSD the GDS reader no longer sees a
resistor. layout/fix_gds.py already added the EXTBlock and rhigh's nSD that Magic never writes. It
now also draws the pSD itself, as the kit's PCell does (body and heads grown by 0.18 um), and takes
EXTBlock and nSD from that. On the qcell written alone the redrawn layers equal Magic's own.

## Metal2 notch between the bank and the qcell

The bank's ring via at its edge sat 0.15 um from the qcell's Metal2 vss strap where the two cells
abut, which failed M2.b. Both shapes are vss, so the core fills the gap with Metal2.

## Drain coupling in the bank

In the first drawn bank neighbouring drains coupled by about 0.35 fF each, so a unit's step
depended on which neighbours were on (27.0 to 28.5 fF). A vss mesh on Metal5 around every bottom
plate and vss Metal2 bars over the switch drains took most of that coupling away, at a small cost
in range (capacitor bank design note, Layout). The full-width vss sheets then failed the slit rule
(Slt.c), so they are cut into strips.

## Lost net names in the extracted bank

The capacitor bank bench probes a unit's drain and gate by name, and the extraction of
interchangeable units first gave them generated names, so the probes failed. The d, g, on and off
nets carry labels in the layout, so the extraction keeps the schematic's names.

## Band low on the extracted core

On the first extraction the trim held frequency code 6 at tt and 3 at both slow corners (8 and 5
on the schematic), and the span at ff_cold fell to 307 MHz against the 300 MHz row. The drawn
wiring adds capacitance to each bank at code 0 (capacitor bank design note, Results), mostly on the
switch drains, which lowers the whole band and shrinks the bank's share of the resonator's
capacitance. CF was cut from 17.95 um to its present size, about 40 fF less, which brought the
trimmed frequency code back near the middle of its range and the span at ff_cold back above the
row (`signoff sim signoff/antq.toml filter --corner CORNER --samples 0`, extracted). The held codes
and the span are in the generated results tables (datasheet, Results).

## Code map that ignored the bias code

The first code map made with the model showed the loss at 2.44 GHz hardly moving with the bias code
(2.280 to 2.284 dB over codes 0 to 31 at frequency code 7, tt), although the same fit gives 2.98 dB
at code 0 and 1.94 dB at code 31 in a fresh deck. ngspice's `altermod` took only the first parameter
on each line (l_eq of a resonator, c_bank of a bank) and dropped the rest without a message. The
code map now alters one parameter a line, and it runs the held pair once more in a fresh deck and
fails when the two differ.

## Bank switches over their rating under a 0 dBm tone

The stress bench found the off switches of the banks at 1.719 V drain to source with a 0 dBm tone
at 2.44 GHz at ff_cold, against their 1.6 V rating, so the RF input rating there is -3.75 dBm and
the row's 0 dBm is missed (`signoff sim signoff/antq.toml stress --corner ff_cold`, extracted). An
off drain is held at vdd through RP for a low junction capacitance, and the RF on res adds about
0.68 of its swing on top. M1 comes next, at 1.626 V drain to source at 0 dBm. Three attempts were
run on a copy of the extracted ff_cold netlist, none of them drawn or committed:

- RP of each bit fed from a divider at 0.6 of off<b> (two rhigh a bit and bank): the rating rises
  to -1.25 dBm, limited by M1, for 3 MHz of span and no trim code.
- The divider and 300 ohm between vdd and M1's drain, with the cell's decoupling MIM on the drain:
  +5 dBm at 2.44 GHz, but the trim needs bias code 26 instead of 22.
- The divider and 1 kohm there: the trim fails, 2.52 dB at code 31.

The RF input rating design note has the figures and the mends we propose. The row stays missed at
ff_cold.

## Detector trim judged at the wrong bias code

In the clean-clone CI run the frequency-code row of the trim through the detectors missed at ss_hot
and ss_cold, where the detector trim held frequency code 5 and the |S21| trim code 4. The detectors
were not at fault. The detector trim holds a lower bias code (7 against 9) because of its guard
band, the band moves with the bias, and at bias code 7 the |S21| sweep itself picks code 5. The row
had compared with the |S21| trim's pick at bias code 9, and its near-tie window, twice the measured
midpoint error, grew with the very error it was meant to bound. The row now compares with an |S21|
sweep at the detector trim's own bias code, with a fixed 10 MHz window. Two rows were added: the
detector sweep's midpoint error at that code (5 MHz at most), and the held bias code at or below the
|S21| trim's, since the stability rows run at the |S21| trim's code + 2. The detector design note
(The detector trim's rows) has the figures.

## Two detector laws

The trim through the detectors used a law fitted to its own short runs (20 ps steps, reltol 1e-4,
five levels, 10 Mohm on each pin), while the law and flatness rows judged the pdet bench's runs of
64 steps a period and reltol 1e-6. At ss_cold the short runs gave a law error of 0.0067 dB against
the law term's 0.004 dB and a flatness of 0.064 dB, and the rows read 0.0005 and 0.022 dB. The
detector trim now calibrates with the pdet bench's own runs and fit, and the two rows read the
dettrim bench's figures. With the more accurate law the detector sweep's midpoint error at ss_cold
fell from 3.2 to 0.36 MHz and the loss reading's error from 0.071 to 0.047 dB (`signoff sim
signoff/antq.toml dettrim --corner ss_cold`, extracted, 2026-12-23).

## Detector follower over its rating with den low

Once the bank's divider and M1's drain resistor were drawn and the detector pair was in the core,
the clean-clone CI run put the RF input rating at -1.25 dBm at tt and -3.75 dBm at ff_cold, under
the row's 0 dBm, and the detector's input follower MFIN set it at every corner and tone. With den
low its gate rested at vss behind CC while its drain stayed on vdd, so the tone coupled onto the
gate added to the whole supply across gate and drain (1.64 V at -2.5 dBm and 5.5 GHz at ff_cold).
The stress runs of the mends had been made before the pair was in the core, so none had seen it.
Each follower's drain now has a switch of its own to vdd, which den low opens, and a pull-down to
vss, so every terminal rests at vss and MFIN sees only the coupled swing, 0.42 V at 0 dBm. The
rating is now +3.75 dBm at tt and +1.25 dBm at ff_cold, set by M1 (RF input rating design note,
The detector's input follower), and the CI run on a clean clone met it at all four corners.

## Trim search lost its upper edges

The first run of the trim search in Icarus held fc 9 and bc 12 at tt where the procedure holds fc 8
and bc 6, after only one reading of each upper edge. The tone bisection kept its bounds in 9 signed
bits, which hold -1 to 181, but it added them in 9 bits too: from the peak at tone 84 to the
stand-in 181 the sum of 265 wrapped negative. The bisection asked for tone 132 and then, its
bounds wrapped too, stopped with the edge taken as off the sweep, so the sweeps compared the
wrong codes. The sum is now 10 bits wide, and all cases hold the procedure's
codes (trim search design note, Results).
