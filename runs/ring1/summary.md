# Ring 1 re-centring: range, loop gain at code 0, room for the drawn wiring

The project took attempt_2 into cells/ilfd1_half.spice (design note 60): it meets ring 1's loop
gain at code 0 and keeps the fast die off the end of the band, though no attempt reached the
range of 1.6.

No attempt met all three. attempt_1 was the first candidate run through signoff. Before it,
ring 1's broken loop was swept in scratch AC decks (the loop-gain bench's ring 1 with a
parametrised half, tt, 9 fF on each collector unless said; the decks were not kept).
They decide which knob can give a range of 1.6:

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

## Attempts 2 and 3: HV NMOS capacitors on collectors and bases

Neither met all four marks either; the committed ilfd1 is unchanged. Scratch AC decks (ring 1's
broken loop as above, 9 fF on each collector) first compared the elements at 30 GHz, tt, one pair
of units, and then ideal capacitance on both nodes:

| Element | On (fF) | Off (fF) | Ratio | Q on |
|---|---|---|---|---|
| MIM 3.5 um with a 14 um HV NMOS switch | 17.6 | 6.2 | 2.8 | 5.0 |
| HV MOS varactor (sg13_hv_svaricap, 3.74 by 0.3 um), well at 0 or 2.5 V | 7.6 | 5.4 | 1.4 | 16 |
| HV NMOS capacitor 4 um, 12 fingers, channel inverted or not | 10.9 | 3.0 | 3.7 | 7.5 |
| HV NMOS capacitor 2 um, 6 fingers | 5.7 | 1.8 | 3.2 | 9.8 |

- Ideal capacitance on both nodes together works better than either alone: with 175 ohm base
  resistors, 10 fF on each collector gave 1.28 in f360, 10 fF on each base 1.43, and both 1.77.
- A capacitor across the base resistor (the excess phase bypassed) moves f360 a long way, but
  the gain at the fast end falls faster than with a smaller base resistor (1.51 at 30.4 GHz
  against 2.45 at 36 GHz), and MIMs large enough to bypass it load the ring when off.
- The kit's shortest rppd is 0.5 um, so base resistors under 200 ohm are drawn wide (80 ohm is
  w 2.5 um).

Both attempts use the HV NMOS capacitor (attempt_2 for gain, attempt_3 for speed and range).
Figures are schematic, from trim, loopgain and chain runs on copies of the project:

| Mark | Attempt 2 | Attempt 3 |
|---|---|---|
| f16 range, code 0 to 7, tt (at least 1.6) | 1.559 | 1.587 |
| Rule's code, slow / fast die (1 to 6) | 7 / 2 | 7 / 2 |
| Slow die's codes 6-7 midpoint against the centre, 60.73 GHz | -4.4 % | -2.1 % |
| Ring 1 least loop gain, code 0 and rule's codes (at least 1.5) | 1.565 (ss_cold) | 1.457 (ss_cold) |
| Chain at ss_hot, 60.5 GHz, code 7 | 15.998 | 15.998 |

Along this element's frontier, speed at code 7 and range cost loop gain at the slow corners,
and the slow die needs about 4 % more speed at code 7 than attempt 2 has.
