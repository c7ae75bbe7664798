# Band bank unit: Q and capacitance at 30 GHz against finger width

One HV NMOS capacitor of ilfd1's band bank (L 0.45 um, rfmode=1) with its gate at the
collectors' mean level, VDD - 0.4 V, and its source and drain on the bit net, which is held
at AC ground. The bit net is low (in: channel inverted) or at VDD (out). Q is Im(Y)/Re(Y) of
the gate admittance and C is Im(Y)/(2 pi f), both at 30 GHz. Each corner runs at its own supply
and temperature. The deck is bank_unit.sp beside this file. It uses only kit devices, so it
does not depend on the cells.

Each unit is simulated in two views:

- schematic: one device of ng fingers with the kit's default pre_layout=1, as
  cells/ilfd1_half.spice had it with the 0.4 um fingers, and for the kept fingers also with
  pre_layout=0, as the cell has them now;
- fingers: ng devices of one finger each with pre_layout=0, as the extracted netlist gives
  them to every whole-chip bench.

Junction areas and perimeters follow the PCell (outer strips 0.34 um, inner strips 0.38 um
shared by two fingers) and are split evenly between fingers. Magic lumps them onto one finger
(design note 68), but they sit on the bit net, so they hardly touch the gate's Q.

All four corners were run. tt and ss_cold are tabled here, ss_hot and ff_cold are in log.txt.
The rows of 3.2 and 1.84 um are one FB1 capacitor of the bank as it is now drawn.

## tt, fingers (the extracted view)

| node | W (um) | finger (um) | fingers | C in (fF) | Q in | C out (fF) | Q out |
|---|---|---|---|---|---|---|---|
| collector | 2.5 | 0.417 | 6 | 6.58 | 13.7 | 2.35 | 5.1 |
| collector | 2.5 | 0.625 | 4 | 6.19 | 15.3 | 2.14 | 6.8 |
| collector | 2.5 | 1.25 | 2 | 5.78 | 15.0 | 1.89 | 9.7 |
| collector | 2.5 | 2.5 | 1 | 5.54 | 11.3 | 1.76 | 11.5 |
| collector | 3.2 | 1.6 | 2 | 7.27 | 14.0 | 2.35 | 10.5 |
| base | 1.5 | 0.375 | 4 | 4.02 | 13.1 | 1.45 | 4.8 |
| base | 1.5 | 0.75 | 2 | 3.63 | 15.6 | 1.24 | 7.6 |
| base | 1.5 | 1.5 | 1 | 3.42 | 14.3 | 1.11 | 10.5 |
| base | 1.84 | 0.92 | 2 | 4.36 | 15.6 | 1.46 | 8.5 |

## tt, schematic

| node | W (um) | finger (um) | fingers | C in (fF) | Q in | C out (fF) | Q out |
|---|---|---|---|---|---|---|---|
| collector | 2.5 | 0.417 | 6 | 6.92 | 9.4 | 2.18 | 4.8 |
| collector | 2.5 | 0.625 | 4 | 6.82 | 10.2 | 2.44 | 5.2 |
| collector | 2.5 | 1.25 | 2 | 7.08 | 11.1 | 3.09 | 8.7 |
| collector | 2.5 | 2.5 | 1 | 7.89 | 10.1 | 4.10 | 14.7 |
| collector | 3.2 | 1.6 | 2 | 8.90 | 9.7 | 3.88 | 8.9 |
| collector | 3.2 | 1.6, pre_layout=0 | 2 | 7.23 | 10.3 | 2.22 | 6.2 |
| base | 1.5 | 0.375 | 4 | 4.38 | 10.9 | 1.54 | 4.6 |
| base | 1.5 | 0.75 | 2 | 4.45 | 13.0 | 1.95 | 7.6 |
| base | 1.5 | 1.5 | 1 | 4.87 | 14.1 | 2.55 | 16.8 |
| base | 1.84 | 0.92 | 2 | 5.35 | 12.4 | 2.34 | 8.1 |
| base | 1.84 | 0.92, pre_layout=0 | 2 | 4.34 | 12.3 | 1.35 | 5.2 |

## ss_cold, fingers

| node | W (um) | finger (um) | fingers | C in (fF) | Q in | C out (fF) | Q out |
|---|---|---|---|---|---|---|---|
| collector | 2.5 | 0.417 | 6 | 6.37 | 14.5 | 2.33 | 5.0 |
| collector | 2.5 | 0.625 | 4 | 5.99 | 16.6 | 2.12 | 6.6 |
| collector | 2.5 | 1.25 | 2 | 5.58 | 16.5 | 1.87 | 9.5 |
| collector | 2.5 | 2.5 | 1 | 5.35 | 12.3 | 1.74 | 11.2 |
| collector | 3.2 | 1.6 | 2 | 7.02 | 15.3 | 2.32 | 10.2 |
| base | 1.5 | 0.375 | 4 | 3.90 | 13.8 | 1.44 | 4.7 |
| base | 1.5 | 0.75 | 2 | 3.51 | 17.1 | 1.22 | 7.4 |
| base | 1.5 | 1.5 | 1 | 3.31 | 15.7 | 1.10 | 10.2 |
| base | 1.84 | 0.92 | 2 | 4.22 | 17.2 | 1.45 | 8.3 |

## ss_cold, schematic

| node | W (um) | finger (um) | fingers | C in (fF) | Q in | C out (fF) | Q out |
|---|---|---|---|---|---|---|---|
| collector | 2.5 | 0.417 | 6 | 6.70 | 9.9 | 2.15 | 4.7 |
| collector | 2.5 | 0.625 | 4 | 6.62 | 10.8 | 2.41 | 5.1 |
| collector | 2.5 | 1.25 | 2 | 6.88 | 11.9 | 3.06 | 8.6 |
| collector | 2.5 | 2.5 | 1 | 7.69 | 10.8 | 4.08 | 14.6 |
| collector | 3.2 | 1.6 | 2 | 8.65 | 10.4 | 3.84 | 8.8 |
| collector | 3.2 | 1.6, pre_layout=0 | 2 | 6.99 | 11.1 | 2.19 | 6.1 |
| base | 1.5 | 0.375 | 4 | 4.24 | 11.4 | 1.52 | 4.5 |
| base | 1.5 | 0.75 | 2 | 4.32 | 14.0 | 1.94 | 7.5 |
| base | 1.5 | 1.5 | 1 | 4.75 | 15.2 | 2.54 | 16.5 |
| base | 1.84 | 0.92 | 2 | 5.20 | 13.4 | 2.32 | 8.0 |
| base | 1.84 | 0.92, pre_layout=0 | 2 | 4.19 | 13.3 | 1.33 | 5.1 |

## Reading

- Q in holds or rises up to 1.25-1.6 um a finger on the collectors and 1.5 um on the bases,
  and Q out rises steadily with the finger width. A single 2.5 um finger loses Q in (11.3
  against 13.7 at tt, 9.3 against 10.3 at ss_hot).
- At equal W, the fingers view loses capacitance as the fingers widen: the kit's RF model
  adds about 0.11 um of width to each finger's gate charge (collector unit at tt: C in is
  about 2.12 fF/um times the finger width plus 0.11 um). At 1.25 um the collector unit has
  12 % less C in and 20 % less C out than at 0.417 um.
- The schematic view moves the other way, because the kit's pre-layout estimate adds a
  fringe that grows as W/ng. A few wide fingers with pre_layout=1 read about 1.6 fF more than
  their fingers do extracted (collector FB1 at 1.6 um: 8.90 against 7.27 fF in).

## Choice

The bank's fingers are 1.6 um on the collectors and 0.92 um on the bases, one finger for FB0,
two for FB1 and four for FB2. FB0 is a single finger, so no wider finger keeps the weights
1:2:4 in whole fingers. At tt the fingers view reads Q in 14.0 and 15.6 against 13.7 and 13.1
for the 0.4 um fingers, and Q out 10.5 and 8.5 against 5.1 and 4.8. At ss_hot, the lossy
corner, Q in is 10.8 and 11.5 against 10.3 and 10.0. At ff_cold the collector's Q in is 2.4 %
under the 0.4 um fingers' (16.2 against 16.6).

The widths are not the earlier ones in fewer fingers. The same W in 1.25 and 0.75 um fingers
ran the first ring 6.4-7.2 % faster in test mode at tt, because each finger's own capacitance
and the drawn wiring both fell. 1.6 and 0.92 um bring test mode's f16 back to within 0.3 % of
the earlier bank (design note 73). The schematic's bank devices carry pre_layout=0, so their
capacitance is within 1 % (in) and 5-8 % (out) of the extracted fingers', and their Q at tt
(10.3 and 12.3 in, 6.2 and 5.2 out) is above that of the old schematic devices (9.4 and 10.9
in, 4.8 and 4.6 out).
