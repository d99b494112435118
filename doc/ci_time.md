# CI time

CI (`.ci/run`) builds the project and runs `make test`, which is the unit tests and then
`signoff run` on each configuration in signoff/. The test target runs signoff/antq.toml on all
cores but two, and the small configurations (antq_bias, antq_core, antq_crossing and
antq_resonators) one after the other on the last two, so the two lanes never ask for more cores
than the machine has. Each configuration's log is printed when it ends, with its wall time and its
CPU time (user + sys of every process under it, from /usr/bin/time), and `.ci/run` ends with the
wall and CPU time of the whole run. A failed configuration fails the target. Below four cores the
configurations run one after the other on all cores.

The budget is 1,500 s of wall time on 8 cores and 9,000 s of CPU for the whole run, the tester-side
logic bench and the OpenROAD flow included, so the analog part should stay near 7,500 s of CPU.

## Where the CPU went

The clean-clone CI run of 2026-12-23 (extracted netlists) took 1,904 s of wall time and 13,100 s
of CPU on 8 cores, with the configurations one after the other:

| bench | CPU (s) | what it simulates |
|---|---|---|
| pdet | about 2,000 | the detector pair alone, 333 s a corner and 30 samples of 20 s |
| stability | 2,200 | 550 s a corner, mostly the supply steps (312 ns in 5 ps steps) |
| dac, twice | 2,200 | 4 corners of 30 samples, in signoff/antq.toml and in signoff/antq_bias.toml |
| stress | 1,550 | 12 tone runs of 10 ns in 5 ps steps a corner |
| tone | 1,500 | three tone runs of 24 ns in 2 ps steps a corner |
| filter, crossing configuration | about 1,100 | 1 nominal run and 10 samples, each with its own trim |
| dettrim | 700 | |
| filter | 600 | 4 corners and 10 samples |

Every command bench starts with the production trim: 32 sweeps of 181 tones and up to 32 single
tones, each an AC run of the extracted filter. That is 21 to 41 s with ngspice's default Sparse
solver.

## The cuts

Every row, corner and sample stays. The cuts are in how the benches simulate:

- KLU solves every AC and transient session of the extracted filter and resonators (trim, filter,
  tone, stress, stability, zin, settle and model benches). On the extracted core an AC sweep of 181
  tones takes 0.13 s against 0.6 s with Sparse, and 20 ns of the stability bench's supply step 8.7 s
  against 30 s, with the same 4,014 time points and the same end value within 1e-12 V (ss_cold). KLU
  breaks .noise, so the filter bench runs its .noise in a fresh Sparse session, which draws the
  same mismatch sample from the header's seed (|S21| of a tt sample with seed 3 agreed between the
  two sessions within 1e-9 dB, against 0.03 dB between the sample and the nominal run).
- The DAC staircase gives codes 3 to 31 0.5 us each instead of 1 us, averaged over the last 0.1 us,
  and runs with a 20 ns time step instead of 10 ns. Codes 0 to 2 keep 1 us and the 0.4 us average.
- The tone bench runs 16 ns and fits the tone over 8 to 16 ns instead of 24 ns and 14 to 24 ns. The
  compression sweep (outside CI) keeps the long run.
- The stability bench judges 100 to 125 ns after each supply step instead of 100 to 150 ns, so the
  run is 262 ns instead of 312 ns, and its power-up check runs in 1 ns steps instead of 100 ps.

The stress bench keeps its 10 ns runs, 5 ps steps and four sessions a tone. Its only change is KLU.

### Trim

The trim's decisions and codes must not change with the solver. The trim was run with Sparse and
with KLU on the same extraction (2026-12-23) at tt, ss_hot, ss_cold, ff_cold and ss_bcs_cold, and on
samples 1 to 3 at tt and at ss_bcs_cold. Both solvers held the same codes, picked the same
frequency code in both sweeps and read the same bias codes, in all 11 cases. The losses at 2.44 GHz
differed by 5e-8 dB at most and the passband midpoints by 0.3 Hz at most, against the closest loss
to the 2.5 dB target of 0.0003 dB (ss_bcs_cold sample 3). The trim took 5 to 14 s with KLU against
21 to 41 s with Sparse.

### DAC settling

The step length of each code follows from how fast its current settles. From code 3 up the current
settles to 0.0005 LSB of its final value within 320 ns at every corner, so 0.5 us a code, averaged
from 390 to 490 ns, reads it settled. Codes 1 and 2 settle far more slowly at so little current and
are still 0.001 LSB or more away after 1 us, so they keep 1 us and the average over 590 to 990 ns,
which reads them exactly as before. Settling was read on sample 1 at each corner from the 1 us
staircase, against a 2 us staircase as the final value.

Note that the 1 us staircase does not read code 2 settled either. At ff_cold sample 2, whose worst
step is into code 2, the DNL reads 0.0186 LSB with 1 us, 0.0163 LSB with 2 us and 0.0161 LSB with
4 us. The error is on the high side and is left as it was.

A 20 ns time step gives the worst DNL of a 2 ns step within 0.2 % (ss_cold sample 1: 0.02823 LSB
against 0.02826 LSB). A unit test runs the staircase on a stand-in DAC whose current per
code is known, with half an LSB too much from code 1, 4 or 16 up, and checks that every code's
average reads its current within 1e-5 LSB and that the worst step is the one planted.

## Before and after

Each line is one bench at one corner on the extracted netlists, run on 2026-12-23 with

    /usr/bin/time -f '%e s wall %U+%S s cpu' signoff sim CONFIG BENCH --corner CORNER -j 1 --out build/sim/X

before the cuts (commit a71acc3) and after them. CPU is user + sys. The dac lines are 3 samples each,
the crossing line the nominal run and 2 samples. The corner of each is the one where the cut is
hardest (the slowest settling, the lowest rating, the longest trim), or tt for the filter and for
the typical tone rows.

| configuration, bench | corner | before, wall / CPU (s) | after, wall / CPU (s) |
|---|---|---|---|
| antq, stability | ss_cold | 474 / 474 | 172 / 171 |
| antq, tone | ss_cold | 343 / 341 | 94 / 93 |
| antq, tone | tt | 350 / 350 | 92 / 92 |
| antq, stress | ff_cold | 367 / 367 | 134 / 134 |
| antq, filter (`--samples 0`) | tt | 35 / 35 | 11 / 11 |
| antq, settle | ss_cold | 68 / 68 | 30 / 30 |
| antq, model | ss_cold | 90 / 90 | 34 / 34 |
| antq, dac (`--samples 3`) | ss_cold | 26 / 26 | 19 / 19 |
| antq, dac (`--samples 3`) | tt | 24 / 24 | 20 / 20 |
| antq, dac (`--samples 3`) | ss_hot | 24 / 25 | 18 / 18 |
| antq, dac (`--samples 3`) | ff_cold | 25 / 26 | 19 / 20 |
| antq_crossing, filter (`--samples 2`) | ss_bcs_cold | 163 / 163 | 46 / 46 |
| antq_resonators, zin | ss_cold | 42 / 43 | 16 / 16 |

The figures before and after:

| bench | corner | figure | before | after |
|---|---|---|---|---|
| stability | ss_cold | re_zin_min_ohm | 0.89027 | 0.89027 |
| stability | ss_cold | ring_mv | 1.72e-8 | 1.67e-8 |
| stability | ss_cold | bias_start_ratio | 0.99172 | 0.99172 |
| tone | ss_cold | gain_db | -2.33213 | -2.33214 |
| tone | ss_cold | gain_drop_db | -0.00086 | -0.00083 |
| tone | ss_cold | power_mw | 0.26021 | 0.26018 |
| tone | tt | gain_db, gain_drop_db | -2.2734, 0.00089 | -2.2734, 0.00092 |
| tone | tt | power_mw | 0.51399 | 0.51395 |
| stress | ff_cold | rating_dbm (2.44, 1.9, 5.5 GHz) | -2.5, -2.5, -3.75 | -2.5, -2.5, -3.75 |
| stress | ff_cold | limit_peak_v | 1.6388 | 1.6388 |
| filter | tt | every figure | | unchanged to the printed digits |
| settle | ss_cold | settle_bias_db, settle_frequency_db | 3.2776e-5, 1.8852e-4 | 3.2777e-5, 1.8852e-4 |
| model | ss_cold | every figure | | unchanged to the printed digits |
| crossing filter | ss_bcs_cold | trim codes and every figure, nominal and samples | | unchanged to the printed digits but one spread (8.16e-6 to 8.17e-6 dB) |
| zin | ss_cold | every figure | | unchanged to the printed digits |

The worst DNL of each dac sample moved by 0.06 % at most (3 samples at each of the four corners,
for example 0.06421 to 0.06420 LSB at ss_cold sample 3). With KLU alone and the old window the
ringing read 1.72e-8 mV as well. The shorter window first read 0.0029 mV, which was a fault of the
ringing measure (design failures note), mended before the run in the table.

The tone bench's shorter run was chosen from runs of the tone deck with KLU at ss_cold and ff_cold,
-30 and -15 dBm: the gain over 8 to 16 ns was within 0.0002 dB of the 14 to 24 ns window, and the
power within 0.03 %. A 4 ps step read the gain 0.008 dB low and 5 ps 0.016 dB low, so 2 ps stays.

## The whole run

The CI run of commit e3a0ce8 on a clean clone (8 cores, empty HOME, 2026-12-23), with these cuts,
the dettrim bench's AC runs also on KLU and the pdet and dettrim benches reworked (detector design
note), took 802 s of wall time and 5,630 s of CPU. signoff/antq.toml took 784 s and 4,581 s of CPU
on its six cores, and the small lane 558 s (antq_bias 319 s and 626 s of CPU, antq_core 90 s and
123 s, antq_crossing 92 s and 166 s, antq_resonators 57 s and 102 s), so the main lane sets the wall
time. On a 2-core machine the same CPU would take about 47 minutes, which leaves room under CI's
limit for the tester-side logic bench and its OpenROAD flow.

The CI run of commit 29d9a36 on a clean clone (8 cores, empty HOME, 2026-12-23) added the trim
search's Icarus bench and its OpenROAD flow to signoff/antq.toml, and took 905 s of wall time and
6,353 s of CPU. signoff/antq.toml took 888 s and 5,305 s of CPU, of which the flow took 406 s of
wall time and 650 s of CPU on its two cores. The small lane took
575 s (antq_bias 302 s and 595 s of CPU, antq_core 86 s and 118 s, antq_crossing 113 s and 183 s,
antq_resonators 74 s and 121 s). On a 2-core machine the same CPU would take about 53 minutes.

The CI run of commit 9587455, with the same benches, took 1,088 s of wall time and 7,665 s of CPU,
and four of the five configurations took 10 to 30 % more wall time than in the run of 29d9a36.
antq_bias, unchanged between the two, took 392 s against 302 s, so we put most of the rise down to
the machine. signoff/antq.toml took 1,065 s and 6,383 s
of CPU, the flow 472 s and 743 s of it. That leaves 1,335 s of CPU under the 9,000 s limit.

