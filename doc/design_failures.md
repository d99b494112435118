# Design failures and their fixes

Short notes on what went wrong while the first cut was built, kept so that the same mistakes are
not made again.

## Negative resistance above the band

The first cell had the loop capacitor alone. The resonator-alone Zin sweep showed Re(Zin) negative
from about 3.5 GHz up at the bias that gives the target loss (-4.6 ohm least at tt, `make rolloff`).
The cause is that the negative conductance of the loop is nearly flat with frequency while the
inductor's loss conductance falls as 1/f^2. A 350 ohm gate resistor was added, which rolls the loop
off with the gate capacitance. The Q-enhancement cell design note has the comparison.

## Bias DAC too coarse after M1 was widened

M1 went from 8 to 24 fingers to get more gm per unit current under the roll-off. The DAC's replica
was still one finger, so each cell drew 48 uA a code, 1.2 to 2.1 mA at code 31 against the 0.8 mA
budget, and the trim landed at code 2 with a step of over 30 % of the current. The replica is now 8
fingers of M1, so a cell draws 3 times the DAC current. The trim lands at code 13 at tt and 17 at
ff_cold.

## Bank centred on the unbiased filter

With the fixed bank capacitor set for 0.94 pF at code 8, the trimmed filter sat at 2.39 GHz,
because the cell's bias adds inductance (the gm R2 / wC term) and pulls the band down by about
40 MHz. The fixed capacitor was cut from 0.58 to 0.52 pF, so the trimmed midpoint is at 2.44 GHz
near code 8 at tt, with two codes spare at ff_cold.

## Noise analysis aborted

The filter bench first ran `.noise` on the trim's deck, which saves only the port voltages. ngspice
then has no noise vectors to keep and aborts the analysis. The filter bench now loads the deck with
every vector saved. The load resistor is also made noiseless, so the noise figure is that of the
filter alone.

## Off bank units with low Q

With the switch gates driven straight from the local inverters, an off unit's Q dropped to about
15, because the RF current through the off switch's gate capacitance returns through the
inverter. A 130 kohm rhigh resistor in each gate feed brings it to about 60 (capacitor bank design
note).
