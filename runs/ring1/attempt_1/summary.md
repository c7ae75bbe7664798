# Attempt 1: LV NMOS bank switches, 175 ohm base resistors, drawn wiring in the schematic

## Change
Against the committed ilfd1_half, in a copy of the project (the committed cells were not changed):

- Collector wire estimate from 2 to 9 fF, switch-node estimates from 0.3-1.2 fF to 1-2.5 fF, as
  the extraction found them (design note 47).
- The bank keeps its MIM sizes. Its HV NMOS switches (3.5/7/14 um, L 0.45 um) become LV NMOS
  (2/4/8 um, L 0.13 um, 2/4/8 fingers), whose gates sit on an rhigh divider of the band line
  (about 1.06 V at 2.3 V, 1.24 V at 2.7 V). One unit alone measured Q 7.2 on and a 2.8 on/off
  ratio at tt, against Q 5.3 and 2.0 for the HV unit (scratch AC of one unit).
- Base resistors from 270 to 175 ohm (l 0.77 to 0.4 um) to buy back the speed the 9 fF take.

The file run is ilfd1_half.spice here.

## Commands
From a copy of /work/main with this ilfd1_half:

    signoff sim signoff/onard.toml loopgain --corner C -j 1 --out /tmp/ring1/a1_lg_C   (C = tt, ss_hot, ss_cold, ff_cold)
    signoff sim signoff/onard.toml trim --corner tt -j 1 --out /tmp/ring1/a1_tr_tt

log.txt holds what signoff printed.

## Figures (schematic)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ring 1 loop gain, corner's code | 1.756 (code 3) | 2.104 (code 7) | 1.948 (code 7) | 1.686 (code 0) |
| ring 1 loop gain, code 0 | 1.477 | 1.237 | 1.104 | 1.686 |
| ring 1 f360 code 0 / corner's code (GHz) | 26.84 / 28.51 | 22.65 / 25.56 | 24.90 / 28.41 | 32.98 |

Trim at tt (typical die, tester's conditions): f16 55.29, 56.59, 58.22, 59.73, 61.81, 63.53,
65.63 and 67.57 GHz for codes 0 to 7, so the range is 1.222 and the rule keeps code 3. The slow and
fast dies were not run: with this range they stay at codes 7 and 0.

Baseline (committed cells, same commands in a copy): range 1.266 (tt), 1.285 (slow die, codes 7
at 58.76 GHz), 1.247 (fast die, code 0 at 66.49 GHz); ring 1 code 0 gain 1.728 tt, 1.390 ss_hot,
1.469 ss_cold.

## Result
Misses all three. With 9 fF of wiring on each collector the bank's share of the node is smaller,
the LV switches' off capacitance (junction and overlap behind each MIM) still costs half the
unit, and their channel resistance at 1.06 V of gate drive is worse than the HV device's at
ss_cold (gain 1.10 at code 0). The range falls from 1.27 to 1.22.
