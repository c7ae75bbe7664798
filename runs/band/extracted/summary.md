# Band codes (schematic, ilfd1 extracted)

Made by `make runs-band` (runs/band_sweep.py). The first ring's f16 is read as the trim bench reads it (input terminated, rings 3 and 4 left out), at each corner's own temperature and supply.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 46.2 | 48.6 | 51.3 | 54.4 | 57.8 | 61.6 | 66.0 | 71.0 |
| ss_hot | 40.4 | 42.2 | 44.2 | 46.4 | 48.7 | 51.3 | 54.1 | 57.3 |
| ss_cold | 41.6 | 43.7 | 46.1 | 48.7 | 51.7 | 55.0 | 58.8 | 63.1 |
| ff_cold | 52.7 | 55.9 | 59.4 | 63.3 | 67.8 | 72.9 | 79.0 | 86.1 |
| ss_tester | 41.1 | 43.1 | 45.4 | 47.9 | 50.7 | 53.8 | 57.4 | 61.4 |
| ff_tester | 52.5 | 55.5 | 58.8 | 62.5 | 66.7 | 71.5 | 77.1 | 83.5 |

Rings 2 to 4 free-running, as f16 equivalents (2, 8 and 16 times their own frequency over 2, 4 and 8):

| corner | code | ring 2 | ring 3 | ring 4 |
|---|---|---|---|---|
| tt | 0 | 58.0 | 59.2 | 52.7 |
| tt | 2 | 61.8 | 62.9 | 57.3 |
| tt | 4 | 66.2 | 67.1 | 63.1 |
| tt | 6 | 71.3 | 72.2 | 70.8 |
| ss_hot | 0 | 52.1 | 49.4 | 44.3 |
| ss_hot | 2 | 54.5 | 51.9 | 47.8 |
| ss_hot | 4 | 57.1 | 54.7 | 52.1 |
| ss_hot | 6 | 60.0 | 58.0 | 57.5 |
| ss_cold | 0 | 42.6 | 49.2 | 43.9 |
| ss_cold | 2 | 45.9 | 52.6 | 48.0 |
| ss_cold | 4 | 49.9 | 56.6 | 53.3 |
| ss_cold | 6 | 55.0 | 61.5 | 60.4 |
| ff_cold | 0 | 70.4 | 72.6 | 64.2 |
| ff_cold | 2 | 75.7 | 77.5 | 69.9 |
| ff_cold | 4 | 81.5 | 83.1 | 77.3 |
| ff_cold | 6 | 88.7 | 90.0 | 87.2 |
| ss_tester | 0 | 45.7 | 49.1 | 43.9 |
| ss_tester | 2 | 48.9 | 52.2 | 47.8 |
| ss_tester | 4 | 52.7 | 55.9 | 52.8 |
| ss_tester | 6 | 57.2 | 60.3 | 59.5 |
| ff_tester | 0 | 76.4 | 72.9 | 64.5 |
| ff_tester | 2 | 81.1 | 77.2 | 69.9 |
| ff_tester | 4 | 86.1 | 82.2 | 76.8 |
| ff_tester | 6 | 91.8 | 88.1 | 85.7 |

Tester's window: 55.20 to 68.99 GHz, centre 62.10 GHz.

- slow die (ss_tester): code 7, f16 61.4 GHz
- typical die (tt): code 5, f16 61.6 GHz
- fast die (ff_tester): code 3, f16 62.5 GHz
