# The tester's window of f16 and its basis

Command: `python3 runs/trim_window.py --out runs/trim`. Netlists: schematic, ilfd1 extracted.
The trim bench reads each die at the tester's conditions (27 C, 2.5 V, test mode, input
terminated) at the code its rule keeps; the test-mode bench gives three records (input
open, terminated, DC-terminated) at each corner. Drifts are records over the same die's
tester reading.

| corner | die | kept code | tester's f16 (GHz) | test mode, least-most (GHz) | drift down | drift up |
|---|---|---|---|---|---|---|
| tt | typical | 5 | 61.583 | 59.564-60.782 | 0.9672 | 0.9870 |
| ss_hot | slow | 7 | 61.404 | 54.989-56.560 | 0.8955 | 0.9211 |
| ss_cold | slow | 7 | 61.404 | 60.747-62.214 | 0.9893 | 1.0132 |
| ff_cold | fast | 3 | 62.511 | 61.838-62.612 | 0.9892 | 1.0016 |

Largest drift down: ss_hot (54.989 / 61.404); up: ss_cold (62.214 / 61.404). With the acceptance window 48-72 GHz and 3 % margin the window is 55.21-68.99 GHz; benches/trim.py as run here has 54.30-69.20 GHz.
