# RF views of the filter

An RF designer who places antq in a receiver chain wants the filter as a two-port: S-parameters
to cascade, the compression point, the noise figure and a figure of merit to compare it with
published filters. We make all of them on the extracted core (Magic, capacitance only, with the
lumped inductors outside it), at the codes that the production trim holds. Each bench first runs
the trim at 27 C and 1.2 V in the usual filter deck, then moves to the corner's supply and
temperature with the codes held, as the filter bench does.

The benches live in their own configuration, benches/views.toml, which includes
signoff/antq.toml and adds two command benches on antq_core. They run outside CI:

| target | bench | writes | time on this machine |
|---|---|---|---|
| `make touchstone` | touchstone | build/touchstone/antq_CORNER.s2p | 36 s for all four corners |
| `make compression` | compression | build/compression/CORNER.csv and .log | 49 min for all four corners |
| `make fom` | none (reads the results) | build/fom.md | under a second |

Both bench targets run two corners at a time, each as

    signoff sim benches/views.toml BENCH --corner CORNER -j 1 --out build/BENCH/CORNER

`make fom` needs a sign-off run's values table (build/signoff/antq/spec/values.csv by default,
or `make fom FOM_VALUES=...`) and the four compression sweeps.

Every figure below is from the extracted core, from the runs of 2026-12-23 named in each section.

## S-parameters

The trim runs in the filter deck. Then a second ngspice session loads the same filter with the
50 ohm source and load replaced by two ngspice port sources (portnum 1 and 2, z0 50 ohm), holds
the codes and runs the `sp` analysis from 0.5 to 5 GHz in 901 points (5 MHz steps). `wrs2p` writes
the file in RI form, referred to 50 ohm. Port 1 is rfin and port 2 is rfout, and the pins fc, bc,
iref and the supply are static during the sweep.

As a check, the bench reads its own file back with the project's Touchstone reader (version 1,
two-port, S-parameters in RI, MA or DB form, and anything else fails) and compares |S21| at
2.44 GHz with the filter bench's figure, 2 v(rfout) from an AC run in the filter deck at the same
codes. The bench fails if the two differ by more than 0.05 dB.

Run: `make touchstone` (2026-12-23), extracted.

| corner | S21 from the file less S21 from AC (dB) |
|---|---|
| tt | -1.4e-8 |
| ss_hot | -4.0e-7 |
| ss_cold | -5.1e-7 |
| ff_cold | 8.2e-8 |

The difference is at the rounding of the file's seven digits, so the file and the sign-off bench
describe the same circuit. The loss itself and the held codes are in the datasheet's results.

## Noise figure

The noise figure is the standard one, with the source at 290 K:
F = 1 + Na / (4 k 290 K R), where Na is the noise that the filter adds, referred to its input,
and R is 50 ohm. The filter bench gets the input-referred density from `.noise` at 2.44 GHz, with
the load made noiseless. That density also holds the 50 ohm source resistor, which ngspice keeps
at the circuit's temperature, so we subtract 4 k T R at the corner's temperature before dividing
by the 290 K source. The earlier figure divided the whole density by the source at the circuit's
temperature, which made the hot corner read low and the cold ones high.

ngspice's `sp` analysis also gives a noise figure (the vector NF, with noise switched on). We found
no statement of its source temperature in the ngspice manual. The analysis's noise routine in
the ngspice source normalises the noise correlation matrix by 4 k T with T the circuit's
temperature, and a one-off deck on ngspice 45 here agrees. A series 50 ohm resistor between the
two ports reads 3.0103 dB (F = 2) at 85 C, and with the resistor's own temperature held fixed,
F - 1 scales as 1/T when the circuit moves from 85 C to -20 C. So the `sp` figure takes its source
at the circuit's temperature, like the earlier bench figure. Referred to 290 K it becomes
F290 = 1 + (Fsp - 1) T / 290 K.

Run: `make touchstone` (2026-12-23), extracted. The touchstone bench prints all three at the held
codes and 2.44 GHz.

| corner | sp NF, source at the circuit's temperature (dB) | sp NF referred to 290 K (dB) |
|---|---|---|
| tt | 4.025 | 4.116 |
| ss_hot | 3.615 | 4.156 |
| ss_cold | 3.465 | 3.151 |
| ff_cold | 4.833 | 4.445 |

The bench's `.noise` figure at 290 K agreed with the second column to 1e-4 dB at every corner. The sign-off row (filter.nf_db) keeps
the `.noise` figure at 290 K, because it is the standard definition that a system budget expects,
it does not depend on how a simulator chooses its source temperature, and it needs no second
session in the filter bench. The sign-off figures are in the datasheet's results.

## Compression

The compression bench drives a 2.44 GHz tone through the filter in transient, from -30 dBm of
available input power in 2 dB steps. It reuses the tone bench's deck and its fit of the tone's
amplitude, but keeps a 24 ns run fitted over 14 to 24 ns (the tone bench itself now runs 16 ns and
fits 8 to 16 ns, checked at -30 and -15 dBm only), and each level runs in a fresh ngspice session, since consecutive
transients in one session drift. The gain is the transducer gain 2 v(rfout) / Voc, and the output
power is the power delivered into the 50 ohm load (input power plus gain). The small-signal gain
is the gain at -30 dBm, and the input 1-dB compression point is interpolated linearly between the
two levels either side of the first level at which the gain has moved 1 dB from small signal,
up or down, because this filter's gain rises with level. The sweep stops at the datasheet's RF
input rating at 2.44 GHz (+1.25 dBm, RF input rating design note), so its last level is 0 dBm. If
the gain has not moved 1 dB by then, the bench prints the change at the last level and reports the
point as beyond it.

Run: `make compression` (2026-12-23), extracted, 16 levels from -30 to 0 dBm at each corner.

| corner | small-signal gain (dB) | gain change at 0 dBm (dB) | input P1dB |
|---|---|---|---|
| tt | -2.28 | +0.15 | beyond 0 dBm, the rating |
| ss_hot | -2.31 | +0.11 | beyond 0 dBm, the rating |
| ss_cold | -2.33 | +0.18 | beyond 0 dBm, the rating |
| ff_cold | -2.28 | +0.25 | beyond 0 dBm, the rating |

The filter neither compresses nor expands by 1 dB within its rating at any corner. Its gain rises
slowly with level, by 0.11 to 0.25 dB at 0 dBm. Runs past the rating, before it was set, showed
the expansion growing to 1.4 dB at +8 dBm at ff_cold, where M1 sees well over its rated voltage,
so no figure above the rating is given here.

## Figure of merit

We use the figure of merit of Wang and Wang, "A Tunable Bandpass Filter Using Q-Enhanced and
Semi-Passive Inductors at S-Band in 0.18-um CMOS" (Section 4, eq. 18):

    FOM = 10 log10(N P1dB f0 / (BW Pdc F))

with N the filter's order (2 here), P1dB the input 1-dB compression point in W, f0 the centre
frequency in Hz, BW the 3-dB bandwidth as a fraction of f0, Pdc the supply power in W and F the
noise factor. Applied to the paper's own two filters, the function gives its published 83.1 dB
and 89.6 dB.

`make fom` takes f0 (filter.fc_mhz), the bandwidth (filter.bw3db_mhz) and the noise figure
(filter.nf_db, at 290 K) from the sign-off's values table, and P1dB from the compression sweep.
For Pdc it takes the compression bench's own supply power at -30 dBm (supply and reference
current times the supply voltage), because the sign-off has a power row at tt only. P1dB is read
no further than the RF input rating. Since the gain moves less than 1 dB up to the rating at every
corner, the last level of the sweep (0 dBm) stands in for P1dB and each FOM is a lower bound.

Runs: the values table of the CI run of commit e3a0ce8 on a clean clone, then `make compression`
and `make fom` (all 2026-12-23), extracted.

| corner | Pdc (mW) | input P1dB | FOM (dB) |
|---|---|---|---|
| tt | 0.514 | beyond 0 dBm | at least 100.1 |
| ss_hot | 0.377 | beyond 0 dBm | at least 101.2 |
| ss_cold | 0.260 | beyond 0 dBm | at least 103.8 |
| ff_cold | 0.674 | beyond 0 dBm | at least 99.3 |

The centre frequency, bandwidth and noise figure that went in come from that values table, and
`make fom` prints them beside each figure.

These lie 10 to 21 dB above the paper's two filters, mostly because P1dB is at least 2 dB higher
even when capped at the rating, and the filter draws a third or less of their power. Note that the
figure of merit rewards a filter that is hard to drive into compression with little current, and
says nothing of its insertion loss or rejection.
