# The trim search in logic

antq_trim_search (rtl/antq_trim_search.sv, with its log2 unit rtl/antq_trim_log2.sv, its divider
rtl/antq_trim_divide.sv and its multiplier rtl/antq_trim_multiply.sv) is the production trim as a tester runs it on a wafer: it drives
fc, bc and den, asks the tester for a tone and a reading, and takes the voltmeter's words for
vdet_out and vdet_in against vdet_ref. It is not part of the macro. On the same words it holds
exactly the codes of the Python procedure (trim/procedure.py through the detector tester of
trim/detector.py), in about 200 readings where the procedure takes about 5,800.

## What it does

The Python procedure sweeps all 16 frequency codes over 181 tones, twice, and steps the bias code
up one at a time. The search gets the same answers with bisections, using three properties of the
filter that the model tables show at every corner:

- each code's |S21| has a single peak over the sweep, so the peak is where the slope changes sign;
- below and above the peak |S21| falls monotonically, so each 3-dB edge is one crossing;
- the 3-dB midpoint falls as the frequency code rises, and the loss at 2.44 GHz falls as the bias
  code rises.

A frequency code is measured in four steps. A zero reading is taken with the tone off. The peak is
found by bisection on the sign of the slope, reading tones m and m + 1 at each step (8 steps over
181 tones). The lower edge is the last tone below the peak at or under the 3-dB level, found by
bisection between tone -1 (a stand-in for "off the sweep") and the peak; the upper edge likewise
between the peak and tone 181. A code whose edge stays at the stand-in is skipped, as the
procedure skips it.

The first sweep, at bias code 0, bisects on the code between the stand-ins -1 and 16 for the last
code whose midpoint lies above 2.44 GHz and the first at or below it. The nearer of the two is the
pick, the lower code on a tie. A code skipped for its upper edge counts as above, one skipped for
its lower edge as below, so the bracket closes on the two complete codes the procedure would
compare. The bias search bisects between -1 and 32 for the lowest code whose loss reaches the
threshold. The second sweep, at the held bias code, walks from the first pick towards 2.44 GHz
until the bracket closes, which is usually one or two codes.

| step | readings |
|---|---|
| one frequency code | 1 zero, 16 for the peak, up to 8 for each edge |
| first sweep | 4 or 5 codes |
| bias search | 5 or 6 bias codes, a zero and a tone each |
| second sweep | usually 2 codes |

## Decisions on the words

Each reading is its word less the zero word of the same code pair, a 17-bit positive number r.
The detectors are read as square-law, as the procedure's calibration reads them (their law is
within its share of the guard band), so a ratio of readings is a ratio of |S21|^2.

| decision | procedure | logic |
|---|---|---|
| a tone at or below the 3-dB level | dB(r) <= dB(r_peak) - 3.0 | r * 2^24 <= r_peak * 8408526 (10^-0.3 with 24 fraction bits), exact in integers |
| the edge between two tones | linear in dB between them | (log2 r_peak - D - log2 r_out) / (log2 r_in - log2 r_out), D = 3 dB in log2 units, logs with 22 fraction bits, quotient with 16 |
| midpoint less 2.44 GHz | float | (lower tone + upper tone - 168) + lower fraction - upper fraction, in units of 5 MHz with 16 fraction bits |
| the nearer code | distances within 1 Hz tie to the lower code | the upper code only if its distance is strictly smaller |
| loss reaches 2.5 dB + E | -(10 log10(x_out / x_in * abs(1 + S11)^2) + E) <= 2.5 | r_out * 2^15 >= loss_threshold * r_in, exact in integers |

loss_threshold carries the tester's calibrated gains, the guard band E and |1 + S11|^2 at the
current codes, so it changes with every bias step. The integer comparisons decide as the
procedure's do. The interpolation is the only approximate step: its error is a few hundred Hz on a
midpoint, so the logic and the procedure could pick differently only where two codes lie within
about 1 kHz of equal distance from 2.44 GHz. The closest tie among the cases is 5.7 kHz.

## Arithmetic widths

| quantity | width | format |
|---|---|---|
| det_out, det_in, zero words | 16 | signed |
| reading above zero | 17 | unsigned, must be above 0 |
| 3-dB level, r_peak * 8408526 | 41 | unsigned, 24 fraction bits |
| log2 of a reading | 27 | 5 integer, 22 fraction bits |
| edge fraction | 16 | fraction bits |
| midpoint distance | 28 | signed, 16 fraction bits (5 MHz units) |
| loss comparison, loss_threshold * r_in | 41 | unsigned, 15 fraction bits |
| tone bisection | 9 | signed, -1 to 181 (sums in 10 bits) |
| frequency-code and bias-code bisection | 6 and 7 | signed, -1 to 16 and -1 to 32 |

The three units work one bit a cycle, so the search needs no array multiplier. The log2 unit
normalises the reading to a mantissa in [1, 2) and squares it 22 times, each square a shift and
add of 31 cycles, about 700 cycles in all. The divider is a 16-cycle restoring divider, and the
multiplier, shared by the 3-dB level and the loss comparison, takes 24 cycles. A code takes about
3,700 cycles of arithmetic, 75 us, which is small beside its readings.

## Waits

A reading is asked for only when a counter loaded at the last pin change has run out: 250 cycles
(5 us at 50 MHz) after a bias-code change and 50 cycles (1 us) after any other change of fc, the
tone, tone_on or den. The request comes one cycle after the count ends, so the waits are 251 and
51 cycles. The pins stay still while read_request is high.

## States

| state | what happens | next |
|---|---|---|
| IDLE | outputs hold the last result; start clears it, raises den at the first reading | ZERO, code 7 |
| ZERO, PEAK_*, LOWER_*, UPPER_* | one code's zero, peak and edges; each read state sets the pins and goes through SETTLE and REQUEST | EDGES |
| SETTLE, REQUEST | the counted wait, then read_request until det_valid; the words and loss_threshold are taken with det_valid, and a tone reading not above its zero ends the trim | the state that asked, or FINISH |
| LEVEL, LEVEL_WAIT | the 3-dB level from the peak, on the multiplier | LOWER_CHECK |
| EDGES, LOG_*, DIVIDE_* | five logs and two quotients for a complete code | CODE_DONE |
| CODE_DONE, SWEEP_NEXT | the code joins the bracket as above or below; the next code by bisection (first sweep) or by the walk (second) | ZERO or PICK |
| PICK | the nearer complete code of the bracket | BIAS_CHECK (first sweep) or FINISH |
| BIAS_CHECK, BIAS_ZERO, BIAS_TONE, BIAS_MULTIPLY, BIAS_WAIT | bisection on the bias code at the first pick, each loss compared on the multiplier | ZERO of the second sweep |
| FINISH | fc and bc to the held codes, den and tone_on low, done high | HOLD |
| HOLD | waits for start to fall | IDLE |

rst_n is asynchronous and clears every output and state register. A trim that cannot finish ends
with done and fail high and the reason in fail_reason:

| bit | reason | codes held |
|---|---|---|
| 0 | no frequency code has both 3-dB edges in the sweep at bias code 0 | 0, 0 |
| 1 | no bias code up to 31 reaches the threshold | the pick, 31 |
| 2 | the first bias code to reach it is above 29 | the pick, that code |
| 3 | no complete code at the held bias code | the first pick, the bias code |
| 4 | a reading not above its zero | 0, 0 |

Bits 1 to 3 are the procedure's own failures, and the codes are held as it holds them. Bit 4 is a
detector that reads nothing, where the procedure stops with an error.

## Hardening

The search goes through the stock OpenROAD flow of the ihp-sg13g2 platform with `make flow` (the
trim_flow bench), on the tester's 50 MHz clock with 5 ns of input and output delay, at the slow and
the fast corner with a 5 % derate. In the CI run of commit 9587455 it took 8,052 cells
(112,304 um2) and routed clean, with 11.2 ns of setup slack and 0.12 ns of hold slack at worst.
flow/README.md gives the constraints, the settings and the figures.

## The testbench

`python3 -m benches.trim_search` (the trim_search bench of signoff/antq.toml) writes each case's
detector words from the committed tables, runs the Python procedure on them and compares its
codes with those the case table holds, then runs rtl/tb/antq_trim_search_tb.sv in Icarus for every
case and rtl/tb/antq_trim_search_reset_tb.sv once.

The cases (tests/cases/trim_search/, written by `python3 -m trim.search_cases`) hold each corner's
Verilog-A model from the model bench of a sign-off run, the detector law from the dettrim bench of
the same run, and |S21| and S11 at 2.44 GHz for every pair of codes. The words are the detector
law with a ratio error of +-0.025 dB (the match share of the guard band), an offset of a few tenths
of a mV on each detector and 0.6 uV steps. The testbench plays the tester: each reading settles
from its old value with 0.43 us after a bias-code change (the loop gate at ss_cold) and 0.08 us
after any other change, and reads its final word once it is within one step of it. It checks that
no reading is asked for within 250 cycles of a bias-code change or 50 of any other change, that no
pin moves while a reading is asked for, the held codes and the failure bits against the
procedure's, the readings output against the requests it saw, and the pins after the trim. The
reset test counts the output bits that are unknown while reset is held and after it.

The planted slip tests/faults/trim_search_bias_wait_short.patch loads the bias wait with 50
cycles. In a run of the bench on a patched copy (commit 51d7e8e), 136 checks failed over the 10
cases that step the bias code: every bias step broke the wait, and the readings taken too early held
bias code 5 in place of 6 at tt, and 15 in place of 30 in the late_bias case.

## Results

From the trim_search bench in the clean-clone CI run of commit 9587455 (Icarus 13), on the
tables of the model and dettrim benches of the clean-clone CI run of commit 2059e4a. All 11 cases held the procedure's
codes and failure bits, with no failed check, and the reset test found no unknown output.

| case | tables | part | fc | bc | fail bits | search readings | procedure readings |
|---|---|---|---|---|---|---|---|
| tt | tt | as run | 8 | 6 | 0 | 212 | 5,840 |
| ss_hot | ss_hot | as run | 5 | 5 | 0 | 220 | 5,838 |
| ss_cold | ss_cold | as run | 5 | 4 | 0 | 189 | 5,836 |
| ff_cold | ff_cold | as run | 11 | 10 | 0 | 247 | 5,848 |
| near_tie | tt | bank x0.998, codes 9 and 10 187 kHz from a tie at bias code 0 | 8 | 5 | 0 | 185 | 5,838 |
| near_tie_close | ss_hot | bank x0.991, codes 6 and 7 5.7 kHz from a tie | 5 | 4 | 0 | 186 | 5,836 |
| near_tie_upper | ss_cold | bank x0.991, code 7 the nearer by 37 kHz | 5 | 6 | 0 | 215 | 5,840 |
| late_bias | ss_cold | winding loss x1.168, bias code 30 the first to reach the target | 4 | 30 | 4 | 282 | 5,888 |
| edge_off_sweep | ff_cold | bank x0.65, the upper edge of codes 0 to 11 off the sweep | 15 | 4 | 0 | 185 | 5,834 |
| no_complete_code | tt | bank x0.5, every upper edge off the sweep | - | - | 1 | 148 | 2,912 |
| reset_mid_trim | tt | reset after 57 readings, then a new trim | 8 | 6 | 0 | 212 | 5,840 |

The search's readings count the zero readings, as the procedure's do. The codes differ from the
transistor trims of the dettrim bench because these are the Verilog-A model's codes at each corner
(the model bench fits the model at the corner's temperature and supply).
