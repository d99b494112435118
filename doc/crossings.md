# Crossings of the operating ranges

The four sign-off corners pair slow transistors with worst-case passives and fast ones with
best-case passives. The specification also asks for each block's shortest bench at the crossings
that the ranges allow, once, before the corners count as closed. These runs are that record.

| crossing | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs_cold | ss | 1.08 V | -20 C | bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs |
| ff_wcs_cold | ff | 1.32 V | -20 C | wcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | wcs |

Slow and cold with worst-case passives is the sign-off corner ss_cold, so it is not repeated here.
The crossings are defined in benches/crossings.toml, and `make crossings` runs every one of them as

    signoff sim benches/crossings.toml BENCH --corner CROSSING -j 2

on Magic's extraction of the drawn cells, with the mismatch samples of every row that has them
(30 for the DAC, 10 for the filter's loss and S11). The runs below were made on 2026-12-23 on the
core with the detector pair and the bias DAC's 6-finger replica, before the bank's off-state
divider and M1's drain resistor of the RF input rating design note were drawn. The first record,
on the schematic of the first cut and without samples, missed the trim's shortage of DAC codes at
the slow-transistor, best-case-passive crossing (design failures note). That crossing now has a
configuration of its own, signoff/antq_crossing.toml, which CI runs.

No row was missed at any crossing.

## DAC (dac deck, 30 mismatch samples)

| crossing | worst DNL (LSB) | DAC current at code 31 (uA) | cell current at code 31 (mA) | mirror headroom (V) |
|---|---|---|---|---|
| ff_hot_low | 0.073 | 84.0 to 88.8 | 0.443 to 0.518 | 0.659 to 0.670 |
| ss_bcs_cold | 0.100 | 55.4 to 60.4 | 0.252 to 0.314 | 0.512 to 0.524 |
| ss_bcs_hot | 0.079 | 79.2 to 83.7 | 0.375 to 0.444 | 0.552 to 0.563 |
| ff_wcs_cold | 0.094 | 64.1 to 69.8 | 0.365 to 0.441 | 0.852 to 0.864 |
| ff_wcs_hot | 0.071 | 88.7 to 93.6 | 0.519 to 0.603 | 0.895 to 0.907 |

The cell current at code 31 stays under its budget of 0.8 mA at every crossing, the highest being
fast transistors at 85 C and 1.32 V.

## Each resonator alone (stability bench)

The bench trims the whole filter, then drives each resonator alone at trim code + 2 and steps the
supply from the operating point to the far end of its range and back.

| crossing | codes fc / bc | bc tested | least Re(Zin) (ohm) at | gm over bound (schematic) | ringing (mV, limit 1) | gate settled |
|---|---|---|---|---|---|---|
| ff_hot_low | 11 / 14 | 16 | 1.23 at 10 GHz | 0.41 | 2.3e-8 | 100 % |
| ss_bcs_cold | 11 / 16 | 18 | 1.14 at 10 GHz | 0.35 | 1.8e-8 | 100 % |
| ss_bcs_hot | 11 / 16 | 18 | 1.27 at 10 GHz | 0.39 | 2.7e-8 | 100 % |
| ff_wcs_cold | 4 / 8 | 10 | 0.79 at 10 GHz | 0.27 | 6.4e-8 | 100 % |
| ff_wcs_hot | 4 / 8 | 10 | 0.87 at 10 GHz | 0.30 | 5.4e-8 | 100 % |

## The whole filter (filter bench, 10 mismatch samples)

| crossing | codes fc / bc | bc over samples | midpoint (MHz) | 3-dB BW (MHz) | loss (dB), worst sample | worst S11 (dB) | span (MHz) | NF (dB) | rejection at 1.5 GHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 11 / 14 | 13 to 17 | 2445.8 | 764 | 2.43, 2.44 | -16.6 | 319.4 | 5.31 | 28.6 |
| ss_bcs_cold | 11 / 16 | 15 to 19 | 2450.8 | 769 | 2.50, 2.51 | -16.6 | 319.9 | 4.05 | 28.6 |
| ss_bcs_hot | 11 / 16 | 15 to 19 | 2446.6 | 765 | 2.44, 2.45 | -16.6 | 317.5 | 5.29 | 28.6 |
| ff_wcs_cold | 4 / 8 | 7 to 9 | 2449.9 | 943 | 2.18, 2.22 | -14.3 | 356.7 | 3.35 | 23.4 |
| ff_wcs_hot | 4 / 8 | 7 to 9 | 2445.9 | 938 | 2.15, 2.18 | -14.2 | 354.7 | 4.41 | 23.4 |

The passives set the frequency code more than the transistors do: with best-case MIMs the bank
needs code 11 whatever the transistors, and with worst-case MIMs code 4. Slow transistors with
best-case passives need the most bias current, and the DAC now holds them at code 16 (19 at most
over the samples), inside the limits of 20 nominal and 27 for every sample. The widest band and the
lowest rejection come with worst-case passives and fast transistors, where the low bias code
leaves the resonators with the least Q enhancement.
