# Chain lock-range edges at 250 mVpp (as configured)

Made by `python3 runs/chain_edges.py --out runs/lock/chain_250mv_schematic --vpad 0.25`, each corner at its die's band code. Each edge lies between the two frequencies shown, at most 0.5 GHz apart.

| corner | lower edge: not locked / locked (GHz) | upper edge: locked / not locked (GHz) |
|---|---|---|
| tt | 26.25 / 26.56 | 81.44 / 81.73 |
| ss_hot | 38.12 / 38.44 | 69.86 / 70.16 |
| ss_cold | 25.31 / 25.62 | 77.58 / 77.88 |
| ff_cold | 21.88 / 22.19 | 85.00 / 85.31 |
