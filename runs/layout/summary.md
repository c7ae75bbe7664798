# ilfd1 drawn: DRC, LVS, extraction and the row on ilfd1 alone

Made by `make layout` and `signoff run signoff/ilfd1.toml` in CI on a clean clone of 2bbb0e7
(log.txt holds what signoff printed). The drawing has the HV NMOS capacitor bank of design note
60. The ratio figures are from ngspice on the extracted netlist (capacitance only), each corner
at its die's band code (7, 6 and 4).

- Area 112.85 x 58.05 um = 6551 um2; 212.7 fF of extracted wiring.
- Wiring on the ring nets (signoff extract): collectors a1, a2, b1, b2 9.16-9.24 fF; bases ba1
  and ba2 6.05-6.09 fF, bb1 and bb2 4.91 fF; bit nets 8.3-15.4 fF; a1 to b1 0.37 fF.
- DRC: no violation in the kit's KLayout deck.
- LVS: match. The tail emitter nets rt1-rt3 are labelled in the top cell, because LVS cannot
  tell the three alike tail branches apart.
- Planted fault: tests/faults/layout_crossover.patch (a cross-over wire swapped) makes LVS fail,
  and signoff's faults check counts it caught.
- stage1_div2 (ilfd1 alone divides by 2 at 250 mVpp), ratio1:

| corner | 57 GHz | 60.5 GHz | 64 GHz |
|---|---|---|---|
| tt | 1.99997 | 1.99998 | 2.00001 |
| ss_hot | 2.00003 | 2.00004 | 2.00004 |
| ss_cold | 2.00000 | 2.00003 | 2.00005 |
| ff_cold | 1.99990 | 1.99992 | 1.99995 |
