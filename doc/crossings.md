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
(30 for the DAC, 10 for the filter's loss and S11). The runs below were made with `make -j3
crossings` on 2026-12-23 on the core as it stands: the detector pair with its drain switches, the
bias DAC's 6-finger replica, the bank's off-state divider and M1's drain resistor. The first record,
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
| ff_hot_low | 11 / 15 | 17 | 1.23 at 10 GHz | 0.42 | 1.9e-8 | 100 % |
| ss_bcs_cold | 11 / 17 | 19 | 1.14 at 10 GHz | 0.35 | 1.2e-8 | 100 % |
| ss_bcs_hot | 11 / 17 | 19 | 1.27 at 10 GHz | 0.40 | 2.2e-8 | 100 % |
| ff_wcs_cold | 4 / 8 | 10 | 0.79 at 10 GHz | 0.26 | 1.8e-8 | 100 % |
| ff_wcs_hot | 4 / 8 | 10 | 0.86 at 10 GHz | 0.30 | 2.4e-8 | 100 % |

## The whole filter (filter bench, 10 mismatch samples)

| crossing | codes fc / bc | bc over samples | midpoint (MHz) | 3-dB BW (MHz) | loss (dB), worst sample | worst S11 (dB) | span (MHz) | NF (dB) | rejection at 1.5 GHz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 11 / 15 | 14 to 16 | 2444.7 | 763 | 2.42, 2.44 | -16.5 | 316.2 | 5.34 | 28.6 |
| ss_bcs_cold | 11 / 17 | 16 to 19 | 2449.8 | 768 | 2.50, 2.50 | -16.5 | 316.8 | 4.06 | 28.6 |
| ss_bcs_hot | 11 / 17 | 16 to 19 | 2445.7 | 764 | 2.44, 2.45 | -16.5 | 314.3 | 5.30 | 28.6 |
| ff_wcs_cold | 4 / 8 | 7 to 9 | 2448.8 | 941 | 2.20, 2.22 | -14.1 | 354.1 | 3.32 | 23.3 |
| ff_wcs_hot | 4 / 8 | 7 to 9 | 2444.7 | 937 | 2.17, 2.19 | -13.9 | 351.8 | 4.38 | 23.3 |

The passives set the frequency code more than the transistors do: with best-case MIMs the bank
needs code 11 whatever the transistors, and with worst-case MIMs code 4. Slow transistors with
best-case passives need the most bias current, and the DAC now holds them at code 17 (19 at most
over the samples), inside the limits of 20 nominal and 27 for every sample. The widest band and the
lowest rejection come with worst-case passives and fast transistors, where the low bias code
leaves the resonators with the least Q enhancement.
