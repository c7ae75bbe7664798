# Recorded runs

Sweeps too long for CI, run once with the command named and kept here with their results,
failures included. Every figure is from ngspice on the schematic (nothing is drawn yet).

| folder | command | what |
|---|---|---|
| band/ | `make runs-band` (runs/band_sweep.py, configuration runs/band.toml) | f16 in test mode (input open and terminated) at every band code, at the four corners of the specification and at the tester's conditions (27 C, 2.5 V) for the slow and fast dies; the production rule's pick for each process |
| lock/250mv, lock/150mv | `make runs-lock` (runs/lock_edges.py, one run per amplitude) | lock-range edges at tt, band code 4: the first stage (benches/stage1.sp, to 0.25 GHz) and the whole chain (benches/chain.sp, to 1 GHz), at 250 and 150 mVpp at the pad |

The lock sweep was stopped before it finished: its summaries were written with
`--collect-only` from the runs that were made, and say where each search stopped.
Each folder holds a summary.md, the figures as CSV and log.txt with every command and what
signoff printed for it. The simulators' own run folders (build/runs/) are not kept.
