# ONARD datasheet

ONARD divides a 57-64 GHz differential LO by 16 and gives the PLL of a 60 GHz radio a
3.56-4 GHz differential CML output into 100 ohm. It runs from one 2.3-2.7 V supply over -40 to
125 C in IHP SG13G2. Four tail-injected rings of npn13G2 pairs divide by two each. A delta-VBE
PTAT generator biases every ring tail, and a temperature-flat line biases the output path. A
test mode lets a production tester run the chain free without a millimetre-wave source, and a
three-bit band code, set once per die at test, centres the rings' free-running frequency.

Every figure here is from ngspice. Each names its run and says whether it comes from the
transistors with the first stage (ilfd1) drawn and extracted, from the schematic, or from the
behavioural model. Run S is the whole `signoff run` of each configuration in CI's run on a clean
clone of 6977e57; the
other runs are recorded under `runs/` with the commands that made them. Nothing here was
measured on silicon.

```
 LO 57-64 GHz                                                                       3.56-4 GHz
 INP/INN ─┤├─►[ilfd1 ring 30G]─EF─┤├─►[ilfd2 15G]─EF─┤├─►[ilfd3 7.5G]─EF─┤├─►[ilfd4 3.75G]─EF─►[predrv]─┤├─►[outdrv]─► OUTP/OUTN
                             │EF
                             └──►[detector]──► DET
 TEST, FB2..0 ──►[inbias]     VCC, GND ──►[ptat: VCS (PTAT), VCSO (flat), VBI]
```

## Pins

| Pin | Direction | Level | Load or source assumed |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | 0.5 ohm and 1 nH of supply wiring; about 13 pF of MIM decoupling inside |
| INP, INN | in | 0 V DC, AC-coupled inside | 100 ohm differential source, pads of 40 fF and 2 ohm a side, 235 pH coil (Q = 10) across the pads; DC termination in 50 ohm to ground is allowed |
| OUTP, OUTN | out | CML, 50 ohm back-terminated to VCC | 100 ohm differential, 100 fF a side |
| TEST | in | CMOS 0 / VCC, high is test mode | 2 uA pull-down inside, so an open pin is normal mode |
| FB2, FB1, FB0 | in | CMOS 0 / VCC, static | 2 uA pull-down inside each |
| DET | out | DC, VCC - 1.25 V with ring 1 stopped, about VCC - 0.9 V with it running | 1 Mohm in parallel with 10 pF |

## Limits and operating conditions

| Quantity | Range | Note |
|---|---|---|
| Supply VCC | 2.3 to 2.7 V | the corners run at 2.3 V (slow) and 2.7 V (fast) |
| Temperature | -40 to 125 C | junction temperature of the benches |
| Input frequency | 57 to 64 GHz | divides 55 to 66 GHz at every corner (runs/lock/chain_250mv, extracted) |
| Input amplitude at the pad | 150 to 400 mVpp differential | 150 mVpp at 60 GHz and 250 mVpp from 57 to 64 GHz are rows; 400 mVpp is the top of the sensitivity run |
| Band pins, TEST | 0 to VCC | static during operation |
| HBT collector-emitter voltage | at most 1.5 V inside | the kit's model holds to 1.6 V; rows hbt_vce_max and hbt_vce_max_2v7_125c |

The IP carries no ESD protection and no pads. At 2.7 V and 125 C, a point that no corner
visits, the largest HBT VCE is 1.481 V, on the detector's tail at the fast process with 57 GHz
in; ring 1's output follower follows at 1.441 V and predrv's follower sinks at 1.426 V (runs/soa,
ilfd1 extracted). The chip then draws 64-71 mW at 2.7 V (same record), over the 60 mW that
the specification states at 2.5 V and 27 C.

## Electrical characteristics

The table is CI's run S at every corner. tt is 2.5 V and 27 C with the typical die at
band code 5; ss_hot and ss_cold are the slow process at 2.3 V, 125 C and -40 C, with the slow
die at code 7; ff_cold is the fast process at 2.7 V and -40 C, with the fast die at code 3. In
configuration onard ilfd1 is extracted and the other blocks are schematics with wire
estimates; configuration ilfd1 judges the drawn first stage alone. model_agreement compares the
model with the extracted first stage.

<!-- results table: made by doc/results_table.py from the last signoff run; do not edit -->
| configuration: row | tt | ss_hot | ss_cold | ff_cold | limit | margin |
|---|---|---|---|---|---|---|
| onard: function_tt | 15.9999 |  |  |  | 15.99 to 16.01 | 0.0099 |
| onard: div16 | 15.9999 | 15.9998 to 15.9999 | 15.9999 | 16.0000 | 15.99 to 16.01 | 0.0098 |
| onard: lock_60g_150mv | 15.9999 | 15.9999 | 15.9999 | 16.0000 | 15.99 to 16.01 | 0.0099 |
| onard: lock_60g_150mv_mismatch | 15.9999 to 16.0000 |  |  |  | 15.99 to 16.01 | 0.0099 |
| onard: testmode_f16 | 59.61 to 60.83 | 55.04 to 56.61 | 60.81 to 62.28 | 61.87 to 62.65 | 48 to 72 GHz | 7.04 |
| onard: detector_delta | 350.56 | 318.19 | 311.79 | 365.69 | >= 100 mV | 211.79 |
| onard: detector_delta_mismatch | 299.52 to 405.80 |  |  |  | >= 100 mV | 199.52 |
| onard: vout_swing | 434.59 to 434.90 | 427.40 to 428.02 | 430.74 to 431.26 | 443.63 to 444.05 | >= 300 mV | 127.40 |
| onard: power | 51.80 |  |  |  | <= 60 mW | 8.20 |
| onard: bias_settle | 0.00 | 0.00 | 0.00 | 0.00 | <= 2 us | 2.00 |
| onard: bias_loop_margin | | | | | >= 45 deg | no value |
| onard: model_agreement | 1.336 |  |  |  | <= 1.5 GHz | 0.164 |
| onard: lock_54_66 | 15.9999 |  |  |  | 15.99 to 16.01 | 0.0099 |
| onard: trim_code | 0.00 | 0.00 |  | 0.00 | = 0 | 0.00 |
| onard: ring_loop_gain | 1.731 to 2.192 | 1.574 to 2.062 | 1.530 to 2.308 | 1.767 to 2.302 | >= 1.5 | 0.030 |
| onard: hbt_vce_max | 1.339 to 1.345 | 1.394 to 1.404 | 1.390 to 1.400 | 1.435 to 1.437 | <= 1.5 V | 0.063 |
| onard: hbt_vce_max_2v7_125c | 1.422 to 1.441 | 1.407 to 1.409 |  | 1.464 to 1.481 | <= 1.5 V | 0.019 |
| onard: hbt_vce_max_mismatch | 1.315 to 1.391 |  |  |  | <= 1.5 V | 0.109 |
| onard: source_vce_min | 0.495 to 0.496 | 0.428 to 0.429 | 0.339 to 0.342 | 0.485 to 0.486 | >= 0.3 V | 0.039 |
| onard: testmode_chain_ratio | 7.9999 | 7.9999 | 7.9999 | 7.9999 | 7.99 to 8.01 | 0.0099 |
| ilfd1: stage1_div2 | 2.00000 | 1.99998 to 1.99999 | 1.99999 to 2.00000 | 2.00000 | 1.999 to 2.001 | 0.00098 |
<!-- end of results table -->

Rows in bold are not met and stand in signoff/pending with their reasons.

## Power

At 2.5 V and 27 C the chip draws 51.8 mW while dividing 60.5 GHz (row power, run S,
extracted). Ring 1 takes about 4.5 mA, rings 2 to 4 about 2.1 mA together, the detector about
2.4 mA, predrv about 3 mA and outdrv 8 mA in its tail.

## Input and output

The input is AC-coupled on chip by 220 fF MIM capacitors into the injection bases, which sit on
VBI (about 1.48 V) through 2 kohm. A probe without bias-tee may terminate each pad in 50 ohm
to ground. The figures assume the input network of `benches/input.inc`: a 100 ohm differential
source, 40 fF and 2 ohm per pad, and a 235 pH coil with 8.9 ohm in series across the pads, which
tunes out the pads and the core's input near 60 GHz. The pad amplitude, read between the pads,
is the amplitude that every row states.

The output stage is a CML pair with 50 ohm back-terminations to a shared common-mode
resistor. It gives 427 to 444 mVpp into 100 ohm differential with 100 fF a side at every corner
(row vout_swing, run S, ilfd1 extracted).

![Output into 100 ohm at tt, 60.5 GHz in (extracted ilfd1, other blocks schematic)](img/chain_tt_60g5.png)

## Sensitivity and lock range

The first stage sets how far the divider locks. The curves show the least pad amplitude at
which ilfd1 divides by two, and its lock range against pad amplitude. The line is the
behavioural model, with its parameters from block simulations at tt of ring 1 loaded as the top
loads it (runs/model/tt). The points are the extracted first stage loaded by ilfd2 and the
detector, without the top's route estimates (runs/sensitivity). The squares are the extracted
stage's edges at 250 mVpp with the route estimates as well (runs/model/tt).

![Least pad amplitude that divides against frequency](img/ds_sensitivity.png)

![Lock range against pad amplitude](img/ds_lock_range.png)

The chain as a whole locks over a narrower range than its first stage, because the later rings
must follow. At 250 mVpp it divides from 26.9-38.1 GHz up to 67.8-87.2 GHz over the four
corners, and at 150 mVpp at tt from 40.00-40.47 GHz up to 74.31-74.61 GHz (runs/lock,
extracted). The edge nearest the band is the slow die's at ss_hot, 67.78-68.08 GHz.

## Band code and production trim

FB2..FB0 form a code, FB2 the most significant bit; code 0 is the slowest and code 7 the
fastest. FB2 and FB1 switch capacitance on every ring, FB0 on ilfd1 alone. The code is chosen
once for each die at test and then held over supply and temperature.

Trim. At 27 C and 2.5 V, with TEST high and the input terminated, read f16 (sixteen times the
output frequency) at every code and keep the code whose f16 lies inside the tester's window of
55.20 to 68.99 GHz nearest its centre, 62.10 GHz. The window is the acceptance window of 48 to
72 GHz narrowed by the largest drift from the tester's reading to any corner of the same die
(0.896 down for the slow die at ss_hot, 1.013 up for the slow die at ss_cold; runs/trim,
extracted) and by 3 % margin. The rule keeps code 5 for the typical die, 7 for the slow die and 3 for the
fast die (row trim_code, run S, extracted).

![f16 against code at each corner](img/ds_f16_by_code.png)

Pass. A die passes when the kept code's f16 lies in the window, when the f16 step between two
codes that differ in FB0 alone is the first ring's step (FB0 acts on ilfd1 only, so a chain
whose later rings ran free would not show it), and when DET with the input terminated exceeds
DET with the first ring stopped by at least 100 mV (row detector_delta). Together these show
that the first ring runs and that every later ring follows it; in the benches the test-mode
chain ratio, the first ring's frequency over the output's, reads 8 at every corner (row
testmode_chain_ratio, run S).

## Phase noise

Inside its lock range the divider passes the input's phase noise down by 20 log10(16), 24.1 dB,
and adds a white floor of its own. ngspice has no periodic noise analysis and its devices are
silent in transient, so the floor is an estimate from .noise of the chain's stages at tt
(runs/noise, made on the ring 1 before its 62 ohm phase resistors and 3.3 mA tail, not remade)
and the curve is the model's: the power sum of the divided input and the floor.

![Output against input phase noise](img/ds_phase_noise.png)

## Layout

ilfd1, the first stage with its injection pair, followers and band bank, is drawn by
`layout/ilfd1.py` from the kit's PCells in 118.40 x 64.97 um (7692 um2, run S), symmetric about the
differential axis. It is DRC clean and LVS matched (configuration ilfd1, run S), and every
whole-chip bench simulates its capacitance-only extraction. The other blocks are not drawn yet.

![ilfd1 as drawn](img/ilfd1_layout.png)

## Behavioural model

`model/` holds the first stage as a ring of two degenerated differential pairs whose tails the
injection pair steers (`model/ring.py`, with its equations at the top). Each collector pole
carries the next pair's diffusion charge, which follows that pair's tail while the pair
conducts in its linear region. The parameters come from block simulations that the model bench
makes at the same corner: the stage transfers at several tail currents, the injection pair's
steering and its roll-off with frequency, the pad-to-base transfer, and the ring's free-running
frequency and swing. The bench loads ring 1 as the top does, with ilfd2, the detector and the
route estimates, and holds the pad within 1 % of 250 mVpp. Row model_agreement compares the
model's lock edges at 250 mVpp with the extracted first stage's, found by bisection to 0.25 GHz
from a ring started from rest:

| at tt, 250 mVpp | lower edge (GHz) | upper edge (GHz) |
|---|---|---|
| extracted first stage | 35.63 | 80.38 |
| model | 35.79 | 81.71 |

edge_err is 1.336 GHz against 1.5 (row model_agreement, run S, model bench at tt). The model
sits 1.3 GHz high at the top edge, where the cause of its excess is not found (design note 90).
runs/model/tt, from which the curves here are drawn, ran on the drawing before the ring
collectors' Metal2 was narrowed (runs/README.md): the same stage edges, the model's at 35.79 and
81.60 GHz and edge_err 1.227 GHz. The ring's free-running frequency f0 reads 30.483 GHz there
and 30.507 GHz in run S.
