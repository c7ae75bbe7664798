# Ring 1 re-centring: range, loop gain at code 0, room for the drawn wiring

No attempt met all three; the committed ilfd1 is unchanged. attempt_1 holds the one candidate run
through signoff. Before it, ring 1's broken loop was swept in scratch AC decks (the loop-gain
bench's ring 1 with a parametrised half, tt, 9 fF on each collector unless said; the decks were
not kept). They decide which knob can give a range of 1.6:

| Knob, bank removed | Swept | f360 (GHz) | Loop gain | Share of f per share of knob |
|---|---|---|---|---|
| Ideal C on each collector (270 ohm base R, 2 fF wire) | 0, 10, 20, 30, 40 fF | 45.2, 33.1, 26.8, 22.9, 20.4 | 2.1-2.6 | f ~ (15 fF + C)^-0.5 |
| Load R, tail fixed at 3 mA | 330 to 720 ohm | 38.9 to 30.9 | 1.78 to 3.57 | about 0.3 |
| Load R with the tail stepped so that I R stays 0.69 V | 1310, 460, 330 ohm (1.05, 3.0, 4.2 mA) | 25.4, 35.9, 39.9 | 2.45, 2.45, 2.16 | about 0.35 |
| Base resistor | 120 to 460 ohm | 46.2 to 28.3 | 2.1-2.6 | about 0.35 |
| Ideal C on each base node (175 ohm base R) | 0, 10, 20, 40 fF | 41.7, 28.8, 23.1, 17.6 | 2.27, 2.69, 2.55, 2.08 | about 0.8 |

- A stepped load with a matching tail step keeps the gain, but the range it gives is about
  1.57 for a fourfold current (1.05 to 4.2 mA), and the switch at the VCC side can't be both
  small in resistance and isolated. An HV PMOS measures 1.4 kohm at tt and 2.2 kohm at ss_hot
  for 4 um (a 0.1 V operating point), so wRonCoff at 30 GHz is near 1 whatever its width, and the
  node behind the resistor is shorted at RF once Ron is under a fifth of the branch.
- A switched MIM bank on the collectors or the base nodes is capped by its off capacitance: a
  unit's on/off ratio is 2-3.4 at Q 3-13 (HV or LV NMOS, scratch AC of one unit), while the
  range needs the node's total capacitance to change by about 2.7 at collector sensitivity 0.5.
  A base-node LV bank (175 ohm base R, 2/2.83/4 um MIMs) gave 1.34 at tt with gain 1.40 at
  code 0; larger units gave 1.43 with gain 1.05.
