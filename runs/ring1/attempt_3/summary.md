# Attempt 3: the capacitor bank of attempt 2, traded for speed and range

## Change
The HV NMOS capacitor bank of attempt 2 on collectors and bases, in a copy of the project (the
committed cells were not changed), moved along its frontier towards speed and range:

- Every bit loads the collectors and the bases alike, in 2 um devices of 6 fingers (0.33 um),
  which read Q 9.8 on and a ratio of 3.2 (tt, scratch AC of one pair of units): FB0 1 um,
  FB1 2 um, FB2 two devices of 2 um on each node.
- Base resistors 67 ohm (rppd w 3 um, l 0.5 um), loads 530 ohm (l 1.8 um), tail 3 mA as before.
- Wire estimates as in attempt 2: 9 fF on each collector, 2 fF on each base, 0.5-1 fF on the bit
  nets.

Scratch AC decks of ring 1's broken loop placed it at f360 36.1 GHz (code 7) and 22.6 GHz
(code 0) at tt, with loop gain 1.46 at ss_cold, code 0. Attempt 2 sits at 34.8 GHz, 22.2 GHz
and 1.57. The file run is ilfd1_half.spice here.

## Commands
As attempt 2, on the same copy of the project (trim.py with 2 workers); log.txt holds what
signoff printed. A first run on the project before ring 2's new loads and the trim window's new
drift figures gave the same ring 1 figures to 0.02 GHz and 0.001 of gain.

## Figures (schematic)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Rule's code of the corner's die (trim) | 5 | 7 | 7 | 2 |
| Ring 1 loop gain, rule's code | 1.666 | 1.622 | 1.476 | 1.773 |
| Ring 1 loop gain, code 0 | 1.656 | 1.546 | 1.457 | 1.779 |
| Ring 1 f360, code 0 (GHz) | 22.63 | 19.61 | 20.48 | 26.23 |

At the codes benches/band.inc gives (3 at tt, 0 at ff_cold) ring 1 reads 1.638 and 1.779.

Trim (test mode, 27 C, 2.5 V), f16 in GHz for codes 0 to 7:

| Die | f16, codes 0-7 | Range | Rule's code |
|---|---|---|---|
| Typical (tt) | 45.64, 48.38, 51.28, 54.66, 58.18, 62.43, 66.88, 72.44 | 1.587 | 5 |
| Slow (ss_hot run) | 40.01, 42.22, 44.64, 47.36, 50.28, 53.67, 57.31, 61.67 | 1.541 | 7 |
| Fast (ff_cold run) | 52.74, 56.16, 59.70, 63.97, 68.28, 73.76, 79.26, 86.47 | 1.639 | 2 |

The window is 54.51-66.96 GHz. The slow die's codes 6 and 7 meet at 59.49 GHz, 2.1 % under its
centre (60.73 GHz), so the rule still keeps code 7. Counting every ring, the ring_loop_gain row
misses only at ss_cold, on ring 1.

Chain at ss_hot, 60.5 GHz, 250 mVpp, code 7: ratio 15.998, largest HBT VCE 1.365 V, smallest
source VCE 0.467 V, power 48.3 mW.

## Result
Misses the range, the slow die's reserve and the gain at ss_cold, while it divides at ss_hot and
keeps the fast die at code 2. The range at tt rose from 1.559 to 1.587 and the slow die's band by
2.3 %, but neither reaches its mark, and ring 1's loop gain fell under 1.5 at ss_cold (1.457 at
code 0, 1.476 at code 7). From attempt 2 to attempt 3 the ring gained 3.6 % of speed at code 7
and 1.8 % of range (AC, tt) for 7 % of loop gain at ss_cold, code 0, and the scratch sweeps of
base resistor, load and bank size found no point clearly better than that line. The two attempts bracket what
this element gives: the gain, or nearly the range and the centre, not both.
