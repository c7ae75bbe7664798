# The slow die at the top of the band: three attempts

The slow die at ss_hot (band code 7, ilfd1 extracted) divided 64 GHz at 250 mVpp but not 65 or
66 GHz. Each attempt below was run with `signoff sim signoff/onard.toml BENCH --corner C
--samples 0 [--at fin=F --at vpad=0.25]` on the cells as described; log.txt holds what signoff
printed for every run, in the order of the table. Chain frequencies are each ring's mean over
2 ns windows of the chain's record (s1 is ring 1, s2 ring 2).

## What limits the top edge

- Chain at ss_hot, 66 GHz, 250 mVpp, cells as before: ring 1 runs at 29.1-29.4 GHz over the
  whole 15 ns and ring 2 at half of it (14.6 GHz), so ring 1 never reaches 33 GHz.
- Ring 1 with its loads alone (the model bench's lock deck, ilfd1 extracted, ss_hot) divides
  66 GHz and not 68 GHz. With the top's route estimates added (10 fF on each ring-1 output to
  ilfd2, 5 fF on each detector output) it divides 64 GHz and not 66 GHz. Doubling the output
  followers' sink current (800 uA) does not bring 66 GHz back. The routes are estimates until
  the top is drawn, so ring 1 itself must run faster where it is slowest.
- Loop gain from the loop-gain bench at ss_hot, code 7 and code 0: ring 1 crosses 360 degrees
  at 27.24 and 18.34 GHz with gain 1.787 and 1.701; ring 2 at 14.08 and 11.70 GHz with 1.892
  and 1.576.

## Attempts

| attempt | change | figures | result |
|---|---|---|---|
| 1 | ring 2's phase resistors in rhigh (840 ohm at 27 C, 20 % less at 125 C) | ring 2 at ss_hot 15.14 GHz at code 7 (was 14.08), loop gain at code 0 1.448 | loop gain under 1.5 |
| 1b | as 1, ring 2's tail 700 uA (was 600) | ring 2 at ss_hot 15.48 GHz, loop gain at code 0 1.687; chain at ss_hot, 66 GHz: ring 1 at 29.1-29.4 GHz, ring 2 at 14.6 GHz | 66 GHz not divided: ring 1 limits |
| 2 | as 1b, ring 1's phase resistors 62 ohm (rppd 3.2 x 0.5 um, was 2.5 x 0.5 um, 80 ohm) | ring 1 at ss_hot 28.82 GHz at code 7 (was 27.24); chain at ss_hot, 66 GHz divides, ring 1 at 33.0 GHz from 1 ns; ring 1's loop gain at ss_cold, code 0: 1.426 | loop gain under 1.5 at ss_cold |
| 3 | as 2, ring 1's tail 3.3 mA (three 11-unit sources, was three of 10) | ring 1's loop gain at code 0: 1.530 at ss_cold, 1.635 at ss_hot; every ring at every corner 1.530-2.308; chain at ss_hot 66 GHz divides (VCE at most 1.392 V), at ff_cold 57 GHz largest VCE 1.449 V, at ss_cold 64 GHz least source VCE 0.338 V | kept |

Shorter phase resistors (rppd 2.5 x 0.4 um) were tried first on the schematic: the kit's PCell
draws rppd no shorter than 0.5 um, so the layout kept 0.5 um and the extraction read 80 ohm.
The width sets the value instead.

With ring 1 about 6 % faster, the trim bench at the tester's conditions reads f16 61.58 GHz at
code 5 for the typical die, 61.40 GHz at code 7 for the slow die and 62.51 GHz at code 3 for the
fast die, so the rule keeps codes 5, 7 and 3, and benches/band.inc gives those.
