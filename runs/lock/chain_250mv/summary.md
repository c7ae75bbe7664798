# Chain lock-range edges at 250 mVpp (schematic, ilfd1 extracted)

Made by `python3 runs/chain_edges.py --out runs/lock/chain_250mv --vpad 0.25`, each corner at its die's band code. Each edge lies between the two frequencies shown, at most 0.5 GHz apart.

| corner | lower edge: not locked / locked (GHz) | upper edge: locked / not locked (GHz) |
|---|---|---|
| tt | 35.31 / 35.62 | 79.66 / 79.95 |
| ss_hot | 35.31 / 35.62 | not locked at the inner end (66.00) |
| ss_cold | 25.94 / 26.25 | 76.09 / 76.39 |
| ff_cold | 25.31 / 25.62 | 85.94 / 86.25 |
