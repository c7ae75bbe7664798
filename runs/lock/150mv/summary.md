# Lock-range edges at tt, band code 4 (schematic)

Made by `make runs-lock` (runs/lock_edges.py). Each edge lies between the last unlocked and the first locked input frequency shown (the first stage's at most 0.25 GHz apart, the chain's at most --chain-resolution). 'Unlocked' includes runs whose measurement failed (never settled, pad amplitude out of bounds): their reasons are in log.txt. '<30' and '<36': locked at the lowest frequency tried.

| bench | pad amplitude | lower edge (unlocked / locked) | upper edge (locked / unlocked) |
|---|---|---|---|
| stage1 | 150 mVpp | <30 / 30.00 GHz | 80.23 / 80.31 GHz |
| search stopped | 150 mVpp | chain at 150 mVpp: a point was not run | |
