# Q-enhancement cell: loop capacitor and roll-off

## How the cell makes negative resistance

The cell sits on a tapped inductor: L1 from `res` to `tap`, L2 from `tap` to ground, coupled by
M = k L. M1 has its drain on vdd and its source on the tap, and the loop capacitor C1 carries the
`res` voltage to its gate. C1 (5.4 pF) is large against the gate capacitance, so the gate follows
`res` and M1 pushes a current gm (v_res - v_tap) into the tap without taking it from `res`.

We write the winding losses of the two halves as Rw1 and Rw2, so that R1 and R2 stay the names of
the cell's own resistors. The specification writes its stability bound with the winding losses,
as C(Rw1+Rw2)/(M+L2) in these names. With Z1 = Rw1 + jw(L1) and Z2 = Rw2 + jw(L2), and ignoring M
for a moment, the current i1 through L1 gives v_res - v_tap = Z1 i1 and v_tap = Z2 (i1 + gm Z1 i1),
so

    Zin = Z1 + Z2 + gm Z1 Z2
    Re(Zin) = Rw1 + Rw2 - gm w^2 L1 L2 + gm Rw1 Rw2

With the coupling the product becomes gm w^2 (L1 + M)(L2 + M). The negative part grows as w^2,
while the inductor's loss stays constant. Seen as a conductance at `res` the negative part is
nearly flat with frequency, about gm (L1 + M)(L2 + M) / Leq^2 = gm / 4 for equal halves, while
the loss conductance (Rw1 + Rw2) / (w Leq)^2 falls as 1/w^2. A cell trimmed to cancel part of the
loss at 2.44 GHz therefore over-cancels it above the band. This is the fault the design review
found first. The equation of the Wang and Wang paper (Section 2.3, stability bound) assumes a small loop
capacitor whose current sets the gate voltage, which does not hold for this wiring, so we keep the
loop capacitor large and use the bound only as the ratio the stability bench prints.

## The roll-off

The roll-off must take the negative conductance down above the band at little cost in band. We
compared candidates with `make rolloff` (benches/rolloff.py). Each is the cell's schematic netlist
with one change, driven from a bias voltage source in place of the DAC, in a resonator of the
tapped inductor model and an ideal 0.94 pF capacitor (a worst case for the bank, which adds loss
that grows with frequency). The bias is set to cancel 0.9 mS of conductance at 2.44 GHz, then the
cell current is raised by 13 %, which is two DAC steps near the trim code. Results at tt, 27 C,
1.2 V, from `make rolloff` on the drawn cell's schematic (without the estimated wire loads of the
first cut), 2026-12-23:

| candidate | passive G at 2.44 GHz (mS) | cell current for 0.9 mS (uA) | least Re(Zin) at +13 % (ohm) | at (GHz) | least Re(Yin) (mS) |
|---|---|---|---|---|---|
| loop capacitor alone | 1.83 | 277 | -6.05 | 3.55 | -0.816 |
| gate rppd 350 ohm (chosen) | 1.90 | 358 | 0.28 | 10.00 | 0.118 |
| gate rppd 600 ohm | 1.94 | 567 | 0.42 | 10.00 | 0.511 |
| 16 um M1, gate 1.2 kohm | 1.86 | 715 | 0.20 | 10.00 | 0.116 |
| snubber 500 ohm + 50 fF, no gate R | 2.08 | 277 | 0.18 | 10.00 | 0.249 |
| tap cap 1.2 pF, no gate R | 1.89 | 289 | -0.01 | 4.27 | -0.005 |

The loop capacitor alone goes negative from about 3.5 GHz on, as the hand model says. A gate
resistor forms a pole with the gate capacitance of M1, so the injected current lags and falls
above the pole. With 24 fingers of 2 um (Cgs near 60 fF) a 350 ohm rppd resistor puts that pole
near 7.6 GHz and keeps Re(Zin) positive to 10 GHz, at the cost of about 80 uA more current than
the loop capacitor alone. A 1.2 kohm gate resistor with a smaller M1 also works but needs twice the
current, close to the cell's current budget of 0.8 mA. The RC snubber on `res` is cheaper in current, but it adds
0.18 mS of loss in band that the cell must cancel first. The tap capacitor leaves Re(Zin) just below
zero. We chose the 350 ohm gate resistor. (The first cut, with estimated wire loads on the cell,
gave the same ranking.)

## The other sizes

| device | size | reason |
|---|---|---|
| M1 | 24 x 2 um / 0.13 um | weak to moderate inversion near 0.1 mA at the trim, so the loop gets the most gm for its current |
| C1 | 60 x 60 um cap_cmim, 5.4 pF | the gate follows `res`, and the trimmed gm stays near half of C(Rw1+Rw2)/(M+L2) |
| R2 | rppd 1 x 1.1 um, 350 ohm | roll-off pole with the gate capacitance, above the band |
| R1 | rhigh 0.5 x 15 um, 49 kohm | bias feed that loads `res` by 20 uS and settles in about 0.3 us |
| C2 | 36.5 x 36.5 um cap_cmim, 2 pF | local drain decoupling |

These figures come from the schematic at tt only. The stability bench checks every corner with
the real bank and DAC at trim code + 2.

## On the drawn core

At trim code + 2 the least Re(Zin) up to 10 GHz lies at 10 GHz at every corner, still falling. We
swept each extracted resonator alone once to 40 GHz at the two cold corners with `make zin-wide`
(2026-12-23), which runs `signoff sim benches/zin_wide.toml zin_wide --corner CORNER` (the zin
bench's Re(Zin) part with its sweep taken to 40 GHz) at the frequency code that its own trim held
and that bias code + 2:

| corner | least Re(Zin) to 40 GHz | at |
|---|---|---|
| ss_cold | 0.465 ohm | 31.8 GHz |
| ff_cold | 0.555 ohm | 30.3 GHz |

Re(Zin) turns up again above 30 GHz, so it stays positive over the whole sweep. Note that the
inductor is a lumped model with a capacitance at each terminal and the extraction holds no wire inductance,
so figures above 10 GHz show the trend more than the value.

We also ran the zin bench of signoff/antq_resonators.toml with R2 left out (the planted fault
tests/faults/qcell_rolloff_left_out.patch, in both schematic and layout). The trim then needs far
less bias than the codes held with R2 (datasheet, Results), since the loop is no longer rolled off
in band, and each resonator alone stays positive, with about half the least Re(Zin) that it had
with R2 in the same runs:

| corner | bias code held without R2 | least Re(Zin) to 10 GHz without R2 |
|---|---|---|
| tt | 6 | 0.50 ohm |
| ss_hot | 4 | 0.57 ohm |
| ss_cold | 4 | 0.49 ohm |
| ff_cold | 9 | 0.46 ohm |

Without R2, ff_cold reaches no lower than 0.46 ohm (at 10.1 GHz) over the 40 GHz sweep. So on the
extracted core R2 roughly doubles the margin of Re(Zin) and costs bias current, but it is not
what keeps the resonators stable, unlike in the cell-alone study above. The planted fault stands
as a listed miss on the pending list, because no row of the specification sees R2.
