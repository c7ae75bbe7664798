# The tester's window of f16 and its basis

Command: `python3 runs/trim_window.py --out runs/trim`. Netlists: schematic, ilfd1 extracted.
The trim bench reads each die at the tester's conditions (27 C, 2.5 V, test mode, input
terminated) at the code its rule keeps; the test-mode bench gives three records (input
open, terminated, DC-terminated) at each corner. Drifts are records over the same die's
tester reading.

| corner | die | kept code | tester's f16 (GHz) | test mode, least-most (GHz) | drift down | drift up |
|---|---|---|---|---|---|---|
| tt | typical | 6 | 61.995 | 59.777-61.138 | 0.9642 | 0.9862 |
| ss_hot | slow | 7 | 58.096 | 52.903-53.879 | 0.9106 | 0.9274 |
| ss_cold | slow | 7 | 58.096 | 57.580-58.690 | 0.9911 | 1.0102 |
| ff_cold | fast | 4 | 62.047 | 61.423-62.231 | 0.9899 | 1.0030 |

Largest drift down: ss_hot (52.903 / 58.096); up: ss_cold (58.690 / 58.096). With the acceptance window 48-72 GHz and 3 % margin the window is 54.29-69.20 GHz; benches/trim.py as run here has 54.30-69.20 GHz.
