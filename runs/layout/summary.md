# ilfd1 drawn: DRC, LVS, extraction and the row on ilfd1 alone

Made by `make layout` and `signoff run signoff/ilfd1.toml` on the bank of 1.6 and 0.92 um
fingers (design note 73), changed from 0444df4 (log.txt holds what signoff printed). The
wiring figures are the sums of the capacitors on each net in the netlist of `signoff extract
signoff/ilfd1.toml ilfd1` from the same GDS. The ratio figures are from ngspice on the extracted netlist (capacitance only), each
corner at its die's band code (7, 6 and 4).

- Area 112.85 x 64.97 um = 7332 um2; 211.9 fF of extracted wiring.
- Wiring on the ring nets: collectors a1, a2, b1, b2 7.93-7.98 fF; bases ba1 and ba2
  5.22-5.26 fF, bb1 and bb2 4.14 fF; bit nets 8.9-15.4 fF (xa_t0 8.96, xa_t1 8.94, xa_t2
  13.25, xb_t0 10.02, xb_t1 11.24, xb_t2 15.43); a1 to b1 0.40 fF.
- The bank with 0.4 um fingers read 9.16-9.24 fF on the collectors, 6.05-6.09 and 4.91 fF on
  the bases and 8.3-15.4 fF on the bit nets, in 112.85 x 58.05 um.
- Devices in the extracted netlist: 104 (62 HV NMOS, 6 HV PMOS, 17 npn13G2, 19 rppd), against
  188 (146 HV NMOS) with 0.4 um fingers.
- DRC: no violation in the kit's KLayout deck.
- LVS: match. The tail emitter nets rt1-rt3 are labelled in the top cell, because LVS cannot
  tell the three alike tail branches apart.
- Planted fault: tests/faults/layout_crossover.patch (a cross-over wire swapped) makes LVS fail,
  and signoff's faults check counts it caught.
- stage1_div2 (ilfd1 alone divides by 2 at 250 mVpp), ratio1:

| corner | 57 GHz | 60.5 GHz | 64 GHz |
|---|---|---|---|
| tt | 1.99995 | 1.99998 | 2.00000 |
| ss_hot | 2.00003 | 2.00003 | 2.00004 |
| ss_cold | 1.99997 | 2.00001 | 2.00005 |
| ff_cold | 1.99990 | 1.99992 | 1.99995 |
