# Settling of the chain's record

`python3 runs/settle.py --out runs/settle` ran benches/chain.sp at each corner at 60.5 GHz and 250 mVpp with a 14ns lead-in (schematic, ilfd1 extracted), and counted every window of 32 output periods as measure.py does. A window is settled when its two halves agree within 0.0002 and it reads 16 within 0.0001; the settle time is the start of the first window from which every later one is settled.

| corner | settle time (ns) | ratio, first settled window | halves apart, window at 2 ns | output-path delay at 2 ns and at the end (ps) |
|---|---|---|---|---|
| tt | 10.01 | 15.999918 | 1.5e-04 | 17.975, 17.884 |
| ss_hot | 10.82 | 15.999924 | 5.6e-04 | 24.517, 24.460 |
| ss_cold | 7.13 | 15.999921 | 2.0e-04 | 20.268, 20.266 |
| ff_cold | 7.37 | 15.999917 | 2.8e-04 | 13.240, 13.151 |
