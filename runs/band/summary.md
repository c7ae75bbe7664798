# Band codes, schematic

Made by `make runs-band` (runs/band_sweep.py). The first ring's f16 is read as the trim bench reads it (input terminated, rings 3 and 4 left out), at each corner's own temperature and supply.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 45.3 | 48.1 | 51.1 | 54.5 | 56.9 | 60.9 | 65.4 | 70.7 |
| ss_hot | 39.1 | 41.3 | 43.5 | 46.0 | 47.9 | 50.8 | 53.9 | 57.4 |
| ss_cold | 40.3 | 42.8 | 45.4 | 48.3 | 50.6 | 54.1 | 58.0 | 62.5 |
| ff_cold | 52.9 | 57.0 | 61.0 | 65.7 | 68.4 | 74.1 | 80.1 | 87.9 |
| ss_tester | 39.7 | 41.8 | 44.3 | 47.0 | 49.2 | 52.4 | 56.1 | 60.3 |
| ff_tester | 52.5 | 56.0 | 59.8 | 64.2 | 66.6 | 71.9 | 77.4 | 84.4 |

Rings 2 to 4 free-running, as f16 equivalents (2, 8 and 16 times their own frequency over 2, 4 and 8):

| corner | code | ring 2 | ring 3 | ring 4 |
|---|---|---|---|---|
| tt | 0 | 55.6 | 58.9 | 52.8 |
| tt | 2 | 59.2 | 62.5 | 57.4 |
| tt | 4 | 63.4 | 66.7 | 63.3 |
| tt | 6 | 68.2 | 71.7 | 71.1 |
| ss_hot | 0 | 46.5 | 49.1 | 44.4 |
| ss_hot | 2 | 48.8 | 51.6 | 47.9 |
| ss_hot | 4 | 51.4 | 54.4 | 52.2 |
| ss_hot | 6 | 54.3 | 57.6 | 57.8 |
| ss_cold | 0 | 46.2 | 49.0 | 44.0 |
| ss_cold | 2 | 49.6 | 52.3 | 48.1 |
| ss_cold | 4 | 53.6 | 56.2 | 53.5 |
| ss_cold | 6 | 58.6 | 61.1 | 60.7 |
| ff_cold | 0 | 68.2 | 72.3 | 64.3 |
| ff_cold | 2 | 73.1 | 77.1 | 70.1 |
| ff_cold | 4 | 78.7 | 82.6 | 77.5 |
| ff_cold | 6 | 85.4 | 89.4 | 87.5 |
| ss_tester | 0 | 46.0 | 48.8 | 44.0 |
| ss_tester | 2 | 49.1 | 51.9 | 47.9 |
| ss_tester | 4 | 52.7 | 55.5 | 53.0 |
| ss_tester | 6 | 57.1 | 59.9 | 59.8 |
| ff_tester | 0 | 68.6 | 72.5 | 64.6 |
| ff_tester | 2 | 72.8 | 76.8 | 70.1 |
| ff_tester | 4 | 77.6 | 81.7 | 77.0 |
| ff_tester | 6 | 83.1 | 87.5 | 86.1 |

Tester's window: 53.05 to 67.54 GHz, centre 60.29 GHz.

- slow die (ss_tester): code 7, f16 60.3 GHz
- typical die (tt): code 5, f16 60.9 GHz
- fast die (ff_tester): code 2, f16 59.8 GHz
