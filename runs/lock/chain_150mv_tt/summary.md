# Chain lock-range edges at 150 mVpp (schematic, ilfd1 extracted)

Made by `python3 runs/chain_edges.py --out runs/lock/chain_150mv_tt --vpad 0.15`, each corner at its die's band code. Each edge lies between the two frequencies shown, at most 0.5 GHz apart.

| corner | lower edge: not locked / locked (GHz) | upper edge: locked / not locked (GHz) |
|---|---|---|
| tt | 40.00 / 40.47 | 74.31 / 74.61 |
