# Attempt 1: larger loads and shorter base resistors in ring 2

Ring 2's four loads go from rppd l = 4.9 um to 6.5 um (about 1330 to 1740 ohm at tt) and its
four excess-phase resistors from l = 3.6 um to 3.0 um (about 1000 to 840 ohm). The tail, the
bank and the followers are unchanged. The larger loads raise gm R, and the shorter base resistors
take back the phase that the larger loads add, so the ring's frequency stays where it was at
every code. The candidate cell is `ilfd2.spice`. `loopgain.sp` is the loop-gain bench with the
same two changes in its own copy of ring 2's half, which the bench needs beside the cell.

All figures are ngspice on the schematic. The reference is the same copy of the project with the
committed ilfd2 and bench. Commands are in `commands` and what signoff printed is in `log.txt`.

## Loop gain of ring 2 (loopgain bench)

| Corner | Corner's code | Reference | Attempt 1 | Code 0, reference | Code 0, attempt 1 |
|---|---|---|---|---|---|
| tt | 3 | 1.625 | 1.929 | 1.579 | 1.855 |
| ss_hot | 7 | 1.591 | 1.936 | 1.371 | 1.608 |
| ss_cold | 7 | 1.636 | 1.980 | 1.583 | 1.868 |
| ff_cold | 0 | 1.694 | 1.988 | 1.694 | 1.988 |

The f360 of ring 2 moves by at most 0.6 % (ss_hot code 7, 13.83 to 13.91 GHz). Rings 3 and 4
read the same as before (ring 3 at least 1.607, ring 4 at least 1.770, at ss_hot code 0). Ring 1
reads 1.387 at ss_hot and 1.470 at ss_cold at code 0, as before, so the row still misses on
ring 1 alone.

## Free-running frequency of ring 2 (ring_free bench of runs/band.toml, GHz)

| Corner | Code 0 | Code 2 | Code 4 | Code 6 |
|---|---|---|---|---|
| tt | 13.832 / 13.905 (+0.53 %) | 14.729 / 14.793 (+0.43 %) | 15.788 / 15.838 (+0.32 %) | 17.053 / 17.060 (+0.04 %) |
| ss_hot | 11.477 / 11.617 (+1.22 %) | 12.081 / 12.194 (+0.94 %) | 12.786 / 12.859 (+0.57 %) | 13.575 / 13.580 (+0.04 %) |
| ss_cold | 11.551 / 11.554 (+0.03 %) | 12.386 / 12.393 (+0.06 %) | 13.393 / 13.401 (+0.06 %) | 14.654 / 14.654 (0.00 %) |
| ff_cold | 17.024 / 17.057 (+0.19 %) | 18.247 / 18.279 (+0.18 %) | 19.639 / 19.666 (+0.14 %) | 21.350 / 21.357 (+0.03 %) |

Each cell gives the reference, then attempt 1. The largest shift is +1.22 % (ss_hot, code 0),
where the stronger loop runs a little faster. Rings 3 and 4 in the same runs are unchanged.

## Chain at ss_hot, 60.5 GHz, 250 mVpp (chain bench)

| Figure | Reference | Attempt 1 |
|---|---|---|
| ratio | 15.998 | 15.998 |
| vce_max_v (V) | 1.4629 | 1.4646 |
| vce_min_v (V) | 0.4851 | 0.4846 |
| vout_pp_mv | 425.4 | 425.35 |
| p_mw | 48.316 | 48.311 |
| settle_ns | 2.62 | 2.62 |

Every chain row met at this point. The largest VCE comes at 1.57 ns, during start-up, in both
runs. The copy predates ptat's shunt fix, so ptat's start-up VCE is the likely source, but it was
not located. Ring 2's tail current is unchanged, so the power at tt does not move (the tt chain
was not run).

Inside ilfd2 the chain probe gives the following (hand-run chain deck with extra measures,
6-15 ns):

| Node pair | Reference | Attempt 1 |
|---|---|---|
| least VCE of a ring transistor | 0.377 V | 0.353 V |
| least VCE of an injection transistor | 0.442 V | 0.380 V |
| largest VCE of a follower | 1.078 V | 1.160 V |
| collector swing, differential peak to peak | 0.613 V | 0.642 V |

In the free-running ring at ss_hot, code 0, the largest forward VBC of a ring transistor is
0.125 V (0.109 V before).

## Not run

- The chain at the other corners and at 57 and 64 GHz, the lock edges, and the test-mode,
  trim and band-sweep benches.
- Mismatch samples.
- The planted fault `ring_uncrossed.patch` no longer applies to this cell, because its context
  lines name the base resistors. `ring_uncrossed.patch` here is the same fault remade for the
  candidate cell. It was checked only with `patch --dry-run`.
