# f16 in test mode against the band code (schematic)

Made by `make runs-band` (runs/band_sweep.py); figures from ngspice on the schematic.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 67.8 | 65.4 | 63.5 | 61.8 | 60.7 | 59.4 | 58.3 | 57.2 |
| ss_hot | 53.9 | 52.9 | 51.9 | 50.9 | 50.0 | 49.0 | 47.9 | 46.8 |
| ss_cold | 57.8 | 57.6 | 56.5 | 55.5 | 54.6 | 53.5 | 52.6 | 51.5 |
| ff_cold | 87.0 | 84.6 | 81.6 | 78.7 | 76.8 | 74.5 | 72.4 | 70.4 |
| ss_tester | 57.1 | 55.9 | 54.9 | 53.9 | 53.1 | 52.1 | 51.0 | 49.7 |
| ff_tester | 84.1 | 80.7 | 78.1 | 75.5 | 73.6 | 71.3 | 69.4 | 67.5 |

Input open shown; the terminated input is in f16_by_code.csv.

- production rule at tt: code 3 (f16 61.8 GHz)
- production rule at ss_tester: code 0 (f16 57.1 GHz)
- production rule at ff_tester: code 7 (f16 67.5 GHz)
