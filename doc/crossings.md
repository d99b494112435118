# Crossings of the operating ranges

The four sign-off corners pair slow transistors with worst-case passives and fast ones with
best-case passives. The specification also asks for each block's shortest bench at the crossings
that the ranges allow, once, before the corners count as closed. These runs are that record. No
block stopped working and no row was missed, so no crossing became a corner of the project's own
configuration.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -20 C | bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs |
| ff_wcs_cold | ff | 1.32 V | -20 C | wcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | wcs |

Slow and cold with worst-case passives is the sign-off corner ss_cold, so it is not repeated here.
The crossings are defined in benches/crossings.toml, and `make crossings` runs every one of them as

    signoff sim benches/crossings.toml BENCH --corner CROSSING [--samples 0]

with `--samples 0` on every bench but the DAC's, which runs its 30 mismatch samples. They ran on
the schematic with the estimated wire loads of the first cut (the netlists of the commit that
widened the bank), before the core was drawn. The bank's own crossings are in its design note.

## DAC (dac deck, 30 mismatch samples)

| crossing | worst DNL (LSB) | DAC current at code 31 (uA) | cell current at code 31 (mA) | mirror headroom (V) |
|---|---|---|---|---|
| ff_hot_low | 0.048 | 83.4 to 89.5 | 0.351 to 0.417 | 0.676 to 0.688 |
| ss_bcs_cold | 0.066 | 54.6 to 61.3 | 0.198 to 0.250 | 0.525 to 0.537 |
| ss_bcs_hot | 0.052 | 78.7 to 84.4 | 0.294 to 0.356 | 0.567 to 0.580 |
| ff_wcs_cold | 0.064 | 63.2 to 70.8 | 0.291 to 0.357 | 0.866 to 0.878 |
| ff_wcs_hot | 0.048 | 88.0 to 94.4 | 0.414 to 0.489 | 0.912 to 0.924 |

## Each resonator alone (stability bench)

The bench trims the whole filter, then drives each resonator alone at trim code + 2 and steps the
supply from the operating point to the far end of its range and back.

| crossing | codes fc / bc | bc tested | least Re(Zin) (ohm) at | gm over bound (schematic) | ringing (mV) | gate settled |
|---|---|---|---|---|---|---|
| ff_hot_low | 12 / 19 | 21 | 1.22 at 10 GHz | 0.41 | 2.9e-8 | 100 % |
| ss_bcs_cold | 12 / 22 | 24 | 1.13 at 10 GHz | 0.35 | 2.2e-8 | 100 % |
| ss_bcs_hot | 12 / 22 | 24 | 1.26 at 10 GHz | 0.39 | 3.3e-8 | 100 % |
| ff_wcs_cold | 5 / 8 | 10 | 0.81 at 10 GHz | 0.23 | 5.5e-8 | 100 % |
| ff_wcs_hot | 5 / 8 | 10 | 0.90 at 10 GHz | 0.25 | 4.4e-8 | 100 % |

## The J-inverter inside the whole filter (filter bench)

| crossing | codes fc / bc | midpoint (MHz) | 3-dB BW (MHz) | loss (dB) | worst S11 (dB) | span (MHz) | NF (dB) | rejection at 1.5 GHz (dB) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 12 / 19 | 2437.9 | 748 | 2.41 | -15.7 | 350.9 | 4.76 | 28.7 |
| ss_bcs_cold | 12 / 22 | 2442.9 | 753 | 2.48 | -15.8 | 351.7 | 4.49 | 28.7 |
| ss_bcs_hot | 12 / 22 | 2439.0 | 749 | 2.41 | -15.7 | 349.0 | 4.74 | 28.7 |
| ff_wcs_cold | 5 / 8 | 2447.1 | 934 | 2.30 | -13.4 | 391.4 | 3.49 | 23.3 |
| ff_wcs_hot | 5 / 8 | 2444.0 | 930 | 2.28 | -13.3 | 389.5 | 3.63 | 23.3 |

The passives set the code more than the transistors do. With best-case MIMs the bank needs code
12 whatever the transistors, and with worst-case MIMs code 5. The widest band and the lowest
rejection come with worst-case passives and fast transistors, where the low bias code (8) leaves
the resonators with the least Q enhancement. Every figure keeps a wide margin to its row.
