# antq

antq is a hard macro for the 2.4 GHz radio of a wearable patch chip on IHP SG13G2. It is a trimmed
on-chip preselect filter that takes the place of the external ceramic filter: a 2-pole Chebyshev
bandpass with series-C (J-inverter) coupling between two shunt resonators. Each resonator is a
tapped inductor whose loss is partly cancelled by a Q-enhancement cell, after the tapped-inductor
feedback of Wang and Wang, "A Tunable Bandpass Filter Using Q-Enhanced and Semi-Passive Inductors
at S-Band in 0.18-um CMOS" (Section 2.2). A 4-bit MIM bank tunes both resonators and a 5-bit current
DAC biases both cells. A production trim at 27 C and 1.2 V sets the codes, which are static pins.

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

## Results

All figures come from the schematic (no layout is drawn yet), from `signoff run signoff/antq.toml`
in a CI run of `.ci/run` in a clean clone (2026-12-22). Each is the worst over the four corners
(tt; ss_hot and ss_cold at 1.08 V with worst-case passives; ff_cold at 1.32 V with best-case passives),
after the trim at 27 C and 1.2 V with the codes held.

| row | limit | worst | where | status |
|---|---|---|---|---|
| centre frequency | 2410 to 2470 MHz | 2449.1 MHz | ss_cold | met |
| 3-dB bandwidth | at least 450 MHz | 748.7 MHz | ff_cold | met |
| insertion loss at 2.44 GHz | at most 3.5 dB | 2.45 dB | ss_cold | met |
| worst S11, 2.40 to 2.48 GHz | at most -9 dB | -13.0 dB | ss_hot | met |
| insertion loss, 10 mismatch samples at tt | at most 3.5 dB | 2.31 dB | tt sample 8 | met |
| worst S11, 10 mismatch samples at tt | at most -9 dB | -14.5 dB | tt sample 6 | met |
| least Re(Zin) of each resonator alone at trim code + 2, 0.1 to 10 GHz | at least 0 ohm | 0.81 ohm | ss_cold | met |
| ringing after a supply step, beyond 100 ns | at most 1 mV | 1.1e-6 mV | ss_hot | met |
| gain drop at -15 dBm, transient | at most 1 dB | 0.67 dB | ff_cold | met |
| bias-DAC worst DNL, 30 samples at each corner | at most 0.5 LSB | 0.066 LSB | ss_cold sample 9 | met |
| supply power at tt | at most 3 mW | 0.44 mW | tt | met |
| 2.44 GHz tone gain at tt, transient | at least -3.5 dB | -2.29 dB | tt | met |
| 2.44 GHz tone gain, transient | at least -3.5 dB | -2.46 dB | ss_cold | met |
| model against transistors | at most 0.5 dB | none | | pending: no model yet |
| noise figure, from .noise (stretch) | at most 9 dB | 4.60 dB | ff_cold | met |
| rejection at 1.5 GHz (stretch) | at least 15 dB | 23.2 dB | ss_hot | met |

The trim held these codes in that run:

| corner | frequency code | bias code |
|---|---|---|
| tt | 8 | 13 |
| ss_hot, ss_cold | 5 | 8 |
| ff_cold | 13 | 17 |

The last line of that run was `SIGNOFF OPEN`: every row but the model's is met, and the model,
the layout, the planted faults, the crossing runs and the datasheet stand on the pending list.
Nothing here is signed off.

## Getting started

The kit (ihp-sg13g2 under `$PDK_ROOT`), ngspice with libngspice, xschem and the sign-off command
`signoff` must be installed; `.ci/run` checks for them and installs the Python packages.

Trim the filter at the typical corner and print its figures:

    make netlists && signoff sim signoff/antq.toml filter --corner tt

Run the tests, which are the unit tests of the trim, the bench measurements and the inductor
model, and then
`signoff run` on every configuration in signoff/, and print the pending list:

    make test

`signoff` is the project's sign-off command. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every failure stands on the pending list (signoff/pending), which also
holds every part of the specification that is not built yet.

## Blocks

| cell | source | ports |
|---|---|---|
| antq_qcell | xschem/antq_qcell.sch | res tap bias vdd vss |
| antq_capbank | xschem/antq_capbank.sch | res f0 f1 f2 f3 vdd vss |
| antq_bias | xschem/antq_bias.sch | iref b0 b1 b2 b3 b4 bias vdd vss |
| antq_jinv | xschem/antq_jinv.sch | rfin res1 res2 rfout |
| antq_resonators | spice/antq_core.spice | res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd vss |
| antq_core | spice/antq_core.spice | rfin rfout res1 tap1 res2 tap2 iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd vss |
| ind_tapped | spice/ind_tapped.spice | p1 p2 p3 |
| antq | spice/antq.spice | rfin rfout iref fc0 fc1 fc2 fc3 bc0 bc1 bc2 bc3 bc4 vdd vss |

antq_resonators is the core without its three coupling capacitors. The stability bench tests each
resonator alone on it, with all of its own wiring.

The tapped inductor is a lumped model outside the core: L1 = L2 = 0.8 nH, k = 0.5, a constant
series R for Q = 10 at 2.44 GHz in each half, and 30 fF at each terminal. The code pins are CMOS
levels at vdd, and the bench supplies a PTAT reference of 10 uA at 27 C through 1 Mohm and 0.2 pF.

## Trim

The trim (trim/) runs at 27 C and 1.2 V at the corner's process and passives. At bias code 0 it
sweeps |S21| from 1.6 to 3.4 GHz in 10 MHz steps for every frequency code and picks the code whose
3-dB midpoint lies nearest 2.44 GHz, skipping and reporting a code whose edge lies off the sweep.
It then steps the bias code up to the lowest code with 2.5 dB of loss or better at 2.44 GHz, sweeps
the frequency codes once more and holds both. A trim that needs a bias code above 29 reports
failure. The procedure talks to a small tester interface, and its ngspice backend runs the whole
filter in one libngspice session, so a mismatch sample keeps its draw through the trim.

## Benches

| bench | kind | rows |
|---|---|---|
| filter | command: trim, AC from 0.5 to 5 GHz and .noise at 2.44 GHz at the corner | centre_frequency, bandwidth, insertion_loss, return_loss, the two mismatch rows, noise_figure, rejection_1g5 |
| stability | command: trim, then antq_resonators with its inductors at trim code + 2: Re(Zin) from 0.1 to 10 GHz, and a supply step from 0 in 1 ns | stability_re_zin, stability_ringing |
| tone | command: trim, then 2.44 GHz tones at -30 and -15 dBm in transient | function_typical, function, compression, supply_power |
| dac | deck: a transient staircase of the 32 codes, antq_bias loaded by both cells | dac_dnl |
| model | not built yet | model_agreement |

`make rolloff` runs the resonator-alone Zin comparison of roll-off networks behind the cell's
design (see the design note "Q-enhancement cell: loop capacitor and roll-off").

## Documents

doc/ holds the design notes of the cell, the bank and the DAC, the design failures met so far, and
the design review findings.

## CI

`.ci/run` checks the tools, builds a Python environment with numpy and pytest, netlists the cells
and runs `make test`. The whole run took 356 s on this machine (8 cores), of which the sign-off
run took 344 s.
