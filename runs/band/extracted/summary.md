# Band codes (schematic, ilfd1 extracted)

Made by `make runs-band` (runs/band_sweep.py). The first ring's f16 is read as the trim bench reads it (input terminated, rings 3 and 4 left out), at each corner's own temperature and supply.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 42.6 | 45.0 | 47.6 | 50.6 | 53.8 | 57.6 | 61.9 | 66.9 |
| ss_hot | 37.7 | 39.6 | 41.6 | 43.7 | 46.1 | 48.7 | 51.6 | 54.8 |
| ss_cold | 38.6 | 40.8 | 43.1 | 45.7 | 48.6 | 51.8 | 55.5 | 59.8 |
| ff_cold | 48.3 | 51.6 | 55.0 | 58.8 | 63.1 | 68.1 | 74.0 | 81.0 |
| ss_tester | 38.1 | 40.2 | 42.4 | 44.9 | 47.7 | 50.8 | 54.3 | 58.3 |
| ff_tester | 48.2 | 51.0 | 54.1 | 57.7 | 61.7 | 66.3 | 71.7 | 78.0 |

Rings 2 to 4 free-running, as f16 equivalents (2, 8 and 16 times their own frequency over 2, 4 and 8):

| corner | code | ring 2 | ring 3 | ring 4 |
|---|---|---|---|---|
| tt | 0 | 55.9 | 59.2 | 52.7 |
| tt | 2 | 59.5 | 62.9 | 57.3 |
| tt | 4 | 63.7 | 67.1 | 63.1 |
| tt | 6 | 68.6 | 72.2 | 70.8 |
| ss_hot | 0 | 46.7 | 49.4 | 44.3 |
| ss_hot | 2 | 49.0 | 51.9 | 47.8 |
| ss_hot | 4 | 51.7 | 54.7 | 52.1 |
| ss_hot | 6 | 54.6 | 58.0 | 57.5 |
| ss_cold | 0 | 46.4 | 49.2 | 43.9 |
| ss_cold | 2 | 49.8 | 52.6 | 47.9 |
| ss_cold | 4 | 53.9 | 56.6 | 53.3 |
| ss_cold | 6 | 59.0 | 61.5 | 60.4 |
| ff_cold | 0 | 68.5 | 72.6 | 64.2 |
| ff_cold | 2 | 73.4 | 77.5 | 69.9 |
| ff_cold | 4 | 79.0 | 83.1 | 77.3 |
| ff_cold | 6 | 85.9 | 90.0 | 87.2 |
| ss_tester | 0 | 46.3 | 49.1 | 43.9 |
| ss_tester | 2 | 49.3 | 52.2 | 47.8 |
| ss_tester | 4 | 53.0 | 55.9 | 52.8 |
| ss_tester | 6 | 57.4 | 60.3 | 59.5 |
| ff_tester | 0 | 68.9 | 72.9 | 64.5 |
| ff_tester | 2 | 73.1 | 77.2 | 69.9 |
| ff_tester | 4 | 77.9 | 82.2 | 76.8 |
| ff_tester | 6 | 83.5 | 88.0 | 85.7 |

Tester's window: 54.45 to 68.47 GHz, centre 61.46 GHz.

- slow die (ss_tester): code 7, f16 58.3 GHz
- typical die (tt): code 6, f16 61.9 GHz
- fast die (ff_tester): code 4, f16 61.7 GHz
