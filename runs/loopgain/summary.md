# Ring 2 loop gain at code 0

Attempt 1 meets the loop-gain row for ring 2 at all four corners, at the corner's code and at
code 0. Ring 2's free-running frequency moves by at most 1.2 % at any code and corner, and the
chain's current does not change. Ring 2's loads go from about 1330 to 1740 ohm and its base
resistors from about 1000 to 840 ohm (values at tt). The project took the candidate over
(design note 58) in three files: the cell, the loop-gain bench's own copy of ring 2's half, and
the planted fault `ring_uncrossed.patch`, whose context lines change with the cell. All three
are kept in attempt_1 as they were run. Rings 3 and 4 met the row at every corner before and after.
Ring 1 still reads 1.387 at ss_hot and 1.470 at ss_cold at code 0, so the row as a whole still
misses on ring 1.

All figures are ngspice on the schematic.

## Starting point (loopgain bench, committed cells)

| Corner | Ring 2, corner's code | Ring 2, code 0 | Ring 3, code 0 | Ring 4, code 0 |
|---|---|---|---|---|
| tt | 1.625 | 1.579 | 1.856 | 2.060 |
| ss_hot | 1.591 | 1.371 | 1.607 | 1.770 |
| ss_cold | 1.636 | 1.583 | 1.890 | 2.125 |
| ff_cold | 1.694 | 1.694 | 1.980 | 2.194 |

Only ring 2 at ss_hot, code 0 missed among rings 2 to 4. Ring 2's own FB2 unit (2.47 um MIM,
4 um HV NMOS) reads Q = 7.0 at tt, 4.1 at ss_hot, 7.3 at ss_cold and 11.2 at ff_cold at 12 GHz,
with 9.2-10.1 fF on and 3.1-3.5 fF off a side (scratch AC of one unit). ss_hot is the lossy
corner. The bench's bank_q and bank_c_ff figures come from its copy of ilfd1's FB0 unit. That
copy matches the present ilfd1_half, but it is measured at 30 GHz and does not describe ring 2's
bank. Neither figure enters the row.

## Scratch analysis (ss_hot)

These runs used ring 2's broken loop alone. The loop-gain bench's ring 2 section had a
parametrised half, and ring 1, 3 and 4 were taken out. It reads 1.380 at code 0 where the bench
reads 1.371. The decks were not kept.

| Change | Code 0: f360 (GHz), gain | Code 6: f360 (GHz), gain |
|---|---|---|
| none | 11.52, 1.380 | 13.82, 1.599 |
| switches replaced by 1 mohm | 10.03, 1.876 | (the same, bank always in) |
| bank removed | 17.86, 1.258 | 17.85, 1.259 |
| switches twice as wide | 10.70, 1.611 | 12.72, 1.692 |
| switches four times as wide | 10.34, 1.740 | 11.74, 1.769 |
| one switch from each plate to ground, same width | 13.08, 1.168 | 13.99, 1.574 |
| the same, twice as wide | 11.46, 1.431 | 12.84, 1.664 |
| tail 8 units (800 uA at 27 C) | 11.72, 1.827 | 14.23, 1.996 |
| loads l = 6 um | 10.80, 1.642 | 13.13, 1.871 |
| loads l = 6.5 um, base resistors l = 3.0 um | 11.59, 1.618 | 13.91, 1.945 |

- The loss costs about a quarter of the gain at code 0. A lossless bank would read 1.88 at a
  lower frequency.
- The gain falls with frequency. Without the bank, ring 2 reads only 1.26 at 17.9 GHz, so the
  code 6 figure is not a loss-free reference.
- A wider switch adds off capacitance. Twice the width slows code 6 by 8 % for 1.61 at code 0.
- A switch from each lower plate to ground sees the full channel resistance instead of half, so it
  is lossier at the same width. At twice the width it is slower and still under 1.5.
- The gain follows the tail current (gm) and the load R about linearly. A longer load alone slows
  every code (5 % at l = 6 um). A shorter base resistor speeds the ring up again while costing
  less gain than the load adds.

Sweeping the loads (l = 4.9-6.5 um) against the base resistors (l = 1.8-3.6 um) gave f360 within
1 % of the reference at both codes along l_load = 6.5 with l_base = 3.0, and at 6.2 with 3.15
and 5.8 with 3.3. The code 0 gain there was 1.618, 1.594 and 1.541. We took 6.5/3.0 for the most
margin. Past it the gain grows slowly (7.5/2.6 gives 1.679 and runs 3-4 % faster). The tail step was not
taken, because it moves code 6 by 2.9 % and adds about 0.5 mW. The larger swing is common to
every way of raising gm R.

## Attempt 1 (attempt_1)

| Corner | Ring 2, corner's code | Ring 2, code 0 | Largest free-running shift of ring 2 |
|---|---|---|---|
| tt | 1.929 | 1.855 | +0.53 % (code 0) |
| ss_hot | 1.936 | 1.608 | +1.22 % (code 0) |
| ss_cold | 1.980 | 1.868 | +0.06 % |
| ff_cold | 1.988 | 1.988 | +0.19 % (code 0) |

The chain at ss_hot, 60.5 GHz and 250 mVpp reads ratio 15.998, vce_max 1.4646 V, vce_min
0.4846 V, vout 425.35 mV and 48.31 mW. The same copy with the committed ilfd2 reads 15.998,
1.4629 V, 0.4851 V, 425.4 mV and 48.316 mW. Inside ilfd2 the least VCE of a ring transistor
falls from 0.377 to 0.353 V and that of an injection transistor from 0.442 to 0.380 V. Details
are in attempt_1/summary.md.

Only one attempt was run through the benches, since it met every target.

## Not checked

- The chain at tt, ss_cold and ff_cold, at 57 and 64 GHz, and with mismatch.
- The lock edges, to see whether the stronger ring 2 changes its lock range.
- The test-mode, trim and band-sweep benches on the candidate.
- A bank moved to the base nodes, which was not tried for ring 2.
