# Settling of the chain's record

`python3 runs/settle.py --out runs/settle` ran benches/chain.sp at each corner at 60.5 GHz and 250 mVpp with a 14ns lead-in (schematic, ilfd1 extracted), and counted every window of 32 output periods as measure.py does. The settle time is the start of the first window from which every later window's two halves agree within 0.0002. The bench's own window starts after its 7 ns lead-in; its ratio and the largest difference of the halves of any window from there on are given. The output path's delay is from ilfd4's output edge to the output pins' edge.

| corner | settle time (ns) | ratio, window at the lead-in | halves apart, largest after the lead-in | halves apart, window at 2 ns | output-path delay at 2 ns and at the end (ps) |
|---|---|---|---|---|---|
| tt | 4.72 | 15.999924 | 8.8e-05 | 1.8e-04 | 17.940, 17.869 |
| ss_hot | 3.95 | 15.999884 | 8.3e-05 | 4.8e-04 | 24.497, 24.436 |
| ss_cold | 3.69 | 15.999935 | 7.7e-05 | 1.1e-04 | 20.256, 20.249 |
| ff_cold | 4.46 | 15.999958 | 5.8e-05 | 4.2e-04 | 13.233, 13.127 |
