# ilfd1 drawn: DRC, LVS, extraction and the row on ilfd1 alone

This record is of ring 1's earlier band bank (MIM capacitors and HV NMOS switches). The
schematic has since taken the HV NMOS capacitor bank of design note 60, which is not drawn yet.

Made by `make layout` and `signoff run signoff/ilfd1.toml` (log.txt holds what signoff printed).
The ratio figures are from ngspice on the extracted netlist (capacitance only).

- Area 112.85 x 82.43 um = 9302 um2; 216.9 fF of extracted wiring.
- DRC: no violation in the kit's KLayout deck.
- LVS: match on a copy of the cells without their wire estimates (cparasitic); the committed
  cells still carry them for the whole-chip schematic runs, so LVS on the committed cells fails
  on those estimates alone.
- stage1_div2 (ilfd1 alone divides by 2 at 250 mVpp), ratio1:

| corner | 57 GHz | 60.5 GHz | 64 GHz |
|---|---|---|---|
| tt | 2.00001 | 2.00003 | 2.00006 |
| ss_cold | 2.00002 | 2.00004 | 2.00006 |
| ff_cold | 1.99995 | 1.99998 | 2.00000 |
| ss_hot | no value (2 edges) | 2.641 | 2.815 |

At ss_hot ilfd1 free-runs at 22.8-23.3 GHz at the slow die's code 7 and does not lock: the drawn
bank puts 9.5-10.2 fF on each collector against the schematic's 2 fF estimate (design note 47).
