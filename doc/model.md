# Verilog-A model

The model stands for the filter at one pair of codes and one corner. It is three Verilog-A modules
in model/, compiled by OpenVAF (`make model`) into build/model and loaded through the `[spice] osdi`
list of signoff/antq.toml. Their parameters come from block runs of the extracted core at the
corner, which the model bench makes itself every time it runs.

| module | terminals | what it stands for | parameters |
|---|---|---|---|
| antq_resonator | res, vss | a tapped inductor with its Q-enhancement cell, at one bias code | l_eq, r_loss, r_neg, c_res |
| antq_bank | res, vss | one MIM bank at one frequency code | c_bank, g_bank |
| antq_jinv | rfin, res1, res2, rfout, vss | the three coupling capacitors and the wiring at each node | c01, c12, c23, c_in, c_res1, c_res2, c_out |

## Equations

A resonator is a series branch, the equivalent inductance with the winding's loss and the cell's
negative resistance, in parallel with the capacitance that sits on res:

    Z_branch = r_loss - r_neg + j w l_eq
    Y_resonator = j w c_res + 1 / Z_branch

This is the form in which the tapped-inductor feedback is usually described (Wang and Wang, "A
Tunable Bandpass Filter Using Q-Enhanced and Semi-Passive Inductors at S-Band in 0.18-um CMOS",
Section 2.2): the cell adds a negative resistance in series with the inductor that grows with its
transconductance. r_loss is the same at every bias code, and r_neg is zero at code 0, where the
DAC gives no current and M1 is off.

A bank is a capacitor with a shunt loss, `Y = g_bank + j w c_bank`. The J-inverters are ideal
capacitors: c01 from rfin to res1, c12 from res1 to res2, c23 from res2 to rfout, and a capacitor
to vss at each of the four nodes.

## Fit

The model bench (benches/model.py) writes each block run as a CSV file in its run folder under
blocks/, and the fit (model/fit.py) reads them back. All runs are at the corner's supply and
temperature, from 2.2 to 2.7 GHz in 10 MHz steps.

| block run | netlist | at which codes | gives |
|---|---|---|---|
| resonators alone | antq_resonators with both inductors, 1 A into res1, then into res2 | every bias code, held frequency code | each resonator's Z |
| bank alone | antq_capbank, 1 A into res, 1 Gohm to vss for its DC level | every frequency code | the bank's Y |
| core | antq_core with both inductors, a source on each of rfin, res1, res2 and rfout | held codes | the 4 x 4 admittance matrix |

For each bias code the bank's admittance at the held frequency code is taken off the resonator's, and
the rest is fitted to `Y = j w C + 1/(R + j w L)` in two linear steps. Levy's form,
`Y (R + j w L) - j w C R + w^2 C L = 1`, is linear in R, L, CR and CL, and its least-squares
solution gives C. The series branch `1/(Y - j w C)` then gives R and L. R at bias code 0 is r_loss,
and r_neg at each code is r_loss less that code's R. A fit whose residual exceeds 5 % of |Y|, or
that finds a negative L or C, fails. On the extracted core at tt the residual stays under 0.2 % at every bias code.

The coupling capacitors come from the off-diagonal terms of the core's matrix, and they must agree
both ways within 1 %. A row's sum is everything that the node sees to vss, so c_in and c_out are
the row sums of rfin and rfout, and c_res1 and c_res2 are the row sums of res1 and res2 less the
resonators measured alone at the held codes.

The fit has unit tests (model/tests): a made-up resonator of 1.9 nH, 6 ohm of loss and 4.5 ohm of
negative resistance is recovered within 1 %, a swapped sign of r_neg and a doubled inductance show
up as such, a capacitive or distorted response fails, and a missing, short, ragged, non-numeric or
non-finite block run fails.

## Model bench

The bench trims the transistor filter with the production procedure at 27 C and 1.2 V, holds the
codes, and runs the filter at the corner's supply and temperature from 1.6 to 3.4 GHz. It then makes
the block runs, fits the model, and runs the model between the same 50 ohm ports. It prints the
absolute error of |S21| at 2.44 GHz as `s21_err_db`, which the specification limits at every
corner, and the fitted figures at the held codes. The error at each corner is the model row of the
datasheet's results.

The fitted figures at the held codes, from `signoff run signoff/antq.toml` on 2026-12-23 (local
run, extracted core, model fitted at each corner), were:

| corner | l_eq (nH) | r_loss (ohm) | r_neg (ohm) | c_res (fF) | c_bank (fF) | c01 / c12 (fF) |
|---|---|---|---|---|---|---|
| tt | 2.412 | 2.653 | 0.734 | 150.7 | 832.4 | 857.0 / 434.0 |
| ss_hot | 2.411 | 2.660 | 0.577 | 147.3 | 847.2 | 942.2 / 476.5 |
| ss_cold | 2.410 | 2.656 | 0.511 | 145.4 | 846.8 | 941.9 / 476.3 |
| ff_cold | 2.414 | 2.649 | 0.993 | 156.5 | 850.5 | 772.0 / 391.3 |

The columns are the fitted figures of resonator 1 and the bank. Both resonators fit the same
values, since they are drawn as mirror images and the run has no mismatch. l_eq is close to
L1 + L2 + 2M = 2.4 nH of the inductor model, and r_loss to the two winding losses Rw1 and Rw2
(1.23 ohm each) plus the loading of the cell. The cell takes off 19 % (ss_cold) to 37 % (ff_cold)
of the loss at the trim code.

Over the whole sweep from 1.6 to 3.4 GHz the model stays within 0.26 dB of the transistors (ff_cold,
at 2.0 GHz on the lower skirt), and within 0.14 dB from 2.2 to 2.7 GHz, as the datasheet's model
plot shows.

## Records made with the model

The model is cheap enough to run every pair of codes. `make model-map` runs the model bench's block
runs and fit at each corner and then all 16 x 32 pairs of codes in one model session, altering the
model's parameters between pairs. `make model-temperature` holds the codes trimmed at 27 C and
fits the model afresh from block runs at the held codes every 5 C from -20 to 85 C at tt.

From `make model-map` and `make model-temperature` on 2026-12-23 (model fitted to the extracted
core with the detector pair and the DAC of 6 replica fingers, held codes 7/12, 4/9, 4/9 and 11/15):

| record | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pairs of codes (of 512) whose centre frequency, bandwidth and loss meet the specification | 89 | 77 | 73 | 100 |
| 3-dB midpoint at the held codes (MHz) | 2439.7 | 2449.3 | 2454.1 | 2438.5 |

Across -20 to 85 C at tt and 1.2 V, with the codes trimmed at 27 C held, the model's 3-dB midpoint
falls from 2442.9 to 2437.4 MHz, its bandwidth stays between 851 and 856 MHz, and its loss at
2.44 GHz stays between 2.24 and 2.30 dB.

ngspice's `altermod` takes only the first of several parameters on one line and drops the rest
without a message, so the code map alters one parameter a line and then checks its held pair
against a fresh deck.

## Using the model

`python3 -m model.card RUN_FOLDER FC BC` writes the model at one pair of codes as a subcircuit,
`antq_model rfin rfout vss`, from the tables (model_resonators.csv, model_bank.csv and
model_jinv.csv) that the model bench leaves in its run folder. The subcircuit needs the three OSDI
files loaded (`osdi build/model/antq_resonator.osdi` and so on). It has no supply, bias or code
pins. It is a small-signal model of the RF path at the corner where it was fitted, with no noise,
no compression and no temperature dependence of its own.
