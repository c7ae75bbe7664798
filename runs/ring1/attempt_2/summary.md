# Attempt 2: HV NMOS capacitor bank on the collectors and the bases

## Change
Against the committed ilfd1_half, in a copy of the project (the committed cells were not changed):

- The MIM and switch bank is replaced by HV NMOS capacitors (L 0.45 um). Each bit has one
  capacitor on each collector and one on each base, gates on the ring nodes and sources and
  drains on one net per bit. That net is a virtual ground for the differential ring, and a small
  inverter on the band line drives it (BNx high pulls it low, channels inverted, capacitance in),
  so the code order is kept. Off, the gates sit about 0.4 V under the net and a third of the
  capacitance remains. Collector units 1.25, 2.5 and 5 um (3, 6 and 12 fingers), base units
  0.75, 1.5 and 3 um (2, 4 and 8 fingers).
- Base resistors from 270 to 80 ohm (rppd w 2.5 um, l 0.5 um, the shortest the PCell draws),
  because the base capacitors now give the excess phase.
- Loads from 460 to 530 ohm (l 1.5 to 1.8 um) to buy back the loop gain that the capacitors' loss
  takes. The tail stays at 3 mA, so I R is about 0.8 V.
- Wire estimates: 9 fF on each collector (as drawn, design note 47), 2 fF on each base for the
  bank's feed, 0.5-1 fF on the bit nets.

The file run is ilfd1_half.spice here.

## Why this element
One HV NMOS capacitor of 4 um and 12 fingers reads 10.9 fF inverted and 3.0 fF off at 30 GHz,
Q 7.5 on and 5.5 off (tt, scratch AC of one pair of units, rfmode=1). Its on/off ratio of 3.7 at
Q 7.5 is about twice the figure of the MIM and HV switch unit (ratio 2.8 at Q 5), and it has
no switch node to carry wiring. Scratch AC decks of ring 1's broken loop (tt, ideal capacitors,
9 fF on each collector) show why both nodes are loaded: 10 fF on each collector alone gives
1.28, 10 fF on each base alone 1.43, and both together 1.77 (175 ohm base resistors).

## Commands
From a copy of /work/main with this ilfd1_half (the project as of ring 2's new loads, design
note 58, and the trim window's new drift figures), trim.py run with 2 workers instead of 4 (same
decks, fewer processes at once):

    signoff sim signoff/onard.toml loopgain --corner C --samples 0 -j 1 --out ...   (C = tt, ss_hot, ss_cold, ff_cold)
    signoff sim signoff/onard.toml trim --corner C --samples 0 -j 1 --out ...       (C = tt, ss_hot, ff_cold)
    signoff sim signoff/onard.toml loopgain --corner C --at band=N ...              (N = the rule's code of the corner's die)
    signoff sim signoff/onard.toml chain --corner ss_hot --at fin=60.5e9 --at vpad=0.25 --at band=7 ...

log.txt holds what signoff printed. A first run on the project as it stood before those two changes gave
the same figures to 0.02 GHz and 0.001 of gain (window then 53.74-66.89 GHz), except the chain's
largest HBT VCE, 1.462 V then (ptat's shunt, design note 57).

## Figures (schematic)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Rule's code of the corner's die (trim) | 5 | 7 | 7 | 2 |
| Code benches/band.inc gives | 3 | 7 | 7 | 0 |
| Ring 1 loop gain, rule's code | 1.854 | 1.762 | 1.614 | 1.843 |
| Ring 1 loop gain, band.inc code | 1.712 | 1.762 | 1.614 | 1.894 |
| Ring 1 loop gain, code 0 | 1.774 | 1.656 | 1.565 | 1.894 |
| Ring 1 f360, code 0 (GHz) | 22.23 | 19.24 | 20.09 | 25.86 |

Trim (test mode, 27 C, 2.5 V), f16 in GHz for codes 0 to 7:

| Die | f16, codes 0-7 | Range | Rule's code |
|---|---|---|---|
| Typical (tt) | 45.35, 48.06, 51.10, 54.48, 56.87, 60.93, 65.37, 70.70 | 1.559 | 5 |
| Slow (ss_hot run) | 39.67, 41.84, 44.32, 47.02, 49.21, 52.45, 56.08, 60.26 | 1.519 | 7 |
| Fast (ff_cold run) | 52.55, 56.00, 59.77, 64.16, 66.63, 71.89, 77.43, 84.42 | 1.607 | 2 |

The window is 54.51-66.96 GHz, centre 60.73 GHz. The slow die would keep code 6 only if the
midpoint of its codes 6 and 7 (58.17 GHz) were above the centre, so the band sits about 4.4 %
too low for it. The fast die's codes 0 and 1 meet at 54.27 GHz, far under the centre.
With every ring counted, the ring_loop_gain row is met at all four corners in this run (1.565
at ss_cold is the least).

Chain at ss_hot, 60.5 GHz, 250 mVpp, code 7: ratio 15.998, largest HBT VCE 1.363 V, smallest
source VCE 0.469 V, power 48.3 mW.

## Result
Meets the loop gain at code 0 and at every rule's code (1.565 or more, where the committed bank
reads 1.390 at ss_hot), divides at ss_hot, and gives the fast die two codes in reserve. Misses
the range (1.559 at tt against 1.6) and still leaves the slow die at code 7. Along this
element's frontier, more speed or more range costs gain at the slow corners (attempt 3).
The trim_code row misses at tt and ff_cold here only because benches/band.inc still maps the
dies to codes 3 and 0.
