# Chain lock-range edges at 250 mVpp (schematic, ilfd1 extracted)

Made by `python3 runs/chain_edges.py --out runs/lock/chain_250mv --vpad 0.25`, each corner at its die's band code. Each edge lies between the two frequencies shown, at most 0.5 GHz apart.

| corner | lower edge: not locked / locked (GHz) | upper edge: locked / not locked (GHz) |
|---|---|---|
| tt | 35.62 / 35.94 | 76.39 / 76.69 |
| ss_hot | 37.81 / 38.12 | 67.78 / 68.08 |
| ss_cold | 28.44 / 28.75 | 75.50 / 75.80 |
| ff_cold | 26.88 / 27.19 | 86.88 / 87.19 |
