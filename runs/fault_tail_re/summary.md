# ilfd1's tail emitter resistors at half length

tests/faults/ilfd1_tail_re_halved.patch sizes xrt1 to xrt3 of cells/ilfd1.spice and TAIL_R of
layout/ilfd1.py (AXIS_TAIL_R follows it) at l=1.8u in place of 3.6u, as a designer who mis-sized
the resistor in both would. We ran the benches below on 889bf2a, clean and with the patch
applied in a scratch copy, each after `make layout`. ilfd1 is extracted from the drawn GDS and
the other blocks are schematics. Every command and what it printed is in log.txt.

On the patched copy `signoff run signoff/ilfd1.toml --only drc,lvs,pex` passes DRC and LVS, and
the extracted netlist carries the three tail resistors at l=1.8u w=10u. The slip is therefore
invisible to the layout checks and reaches every bench through the extraction.

## Tail current

tail_current.py reruns the detector deck at tt with the ring running and averages the voltage
across each tail emitter resistor from 2 to 3 ns. A lone resistor of the same size at 0.1 V
gives its value at the corner.

| figure | clean | patched |
|---|---|---|
| each tail emitter resistor | 100.5 ohm | 53.7 ohm |
| voltage across each | 99.4 mV | 84.8 mV |
| tail current of the three | 2.97 mA | 4.74 mA |

The tail current rises by 60 %. The end resistance of the rppd heads keeps the halved resistor
above half its value.

## Rows tried

- ring_loop_gain was not run. Its ring 1 is built from ilfd1_half with its own copies of the
  tail devices, which the patch does not touch, so its figures cannot move.
- detector_delta at tt reads 350.33 mV clean and 349.40 mV patched (ring swing at the detector
  input 228.6 and 271.8 mVpp), far above its 100 mV limit either way.
- trim_code fails at tt and at ff_cold and holds at ss_hot (below). The first ring runs about
  5 % faster, so the code the rule keeps drops by one at the two faster dies. The slow die
  stays at code 7, where its f16 moves from 58.26 to 60.97 GHz and is still nearest the
  window's centre.

The tester's window is 54.449 to 68.465 GHz, centre 61.457 GHz. CPU is the user time of the
signoff sim command with its ngspice runs.

| corner | copy | f16 at codes 0 to 7 (GHz) | rule | bench | code_error | CPU (s) |
|---|---|---|---|---|---|---|
| tt | clean | 42.624 44.985 47.613 50.558 53.822 57.597 61.916 66.859 | 6 | 6 | 0 | 373 |
| tt | patched | 45.293 47.753 50.529 53.536 56.901 60.676 65.071 70.138 | 5 | 6 | -1 | 318 |
| ss_hot | clean | 38.134 40.180 42.420 44.924 47.676 50.777 54.283 58.262 | 7 | 7 | 0 | 1359 |
| ss_hot | patched | 40.505 42.594 44.920 47.469 50.277 53.397 56.937 60.972 | 7 | 7 | 0 | 357 |
| ff_cold | clean | 48.166 50.979 54.142 57.685 61.696 66.284 71.703 78.031 | 4 | 4 | 0 | 312 |
| ff_cold | patched | 51.160 54.091 57.419 61.059 65.229 69.991 75.673 82.268 | 3 | 4 | -1 | 410 |

At tt the patched rule keeps code 5, 0.78 GHz from the centre, against 3.61 GHz for code 6. At
ff_cold it keeps code 3, 0.40 GHz from the centre, against 3.77 GHz for code 4. Neither choice is
close. The clean run at ss_hot took four times the CPU of the others with the same figures as
the recorded run; we did not look into it.

## Model

`signoff sim signoff/onard.toml model --corner tt --samples 0` ran once on each copy. The clean
run printed its figures and wrote model.json (edge_err_ghz 3.89, model_agreement missed as it
is in the project). The patched run stopped in the upper-edge search: the first stage still
divides 83.94 GHz, and at 84.16 GHz the pad reads 231.6 mVpp, under the bench's 97 % of
250 mVpp, so the bench fails instead of judging the point. Its block deck had run, and
model_figures.py applies the bench's own extraction to it. That extraction fails too, because
the stage fits at the outer steering points (-20 and +20 uA) find no two real stable poles, so
no model.json was written. The table gives the bench's figures where they exist, and the same
extraction on the steering points from -15 to +15 uA alone for both copies.

| figure | clean | patched |
|---|---|---|
| f0_ghz (first ring free-running) | 30.846 | 32.471 |
| loop_gain | 2.545 | 3.787 |
| loop_crossing_ghz | 26.744 | 26.370 |
| swing_v (RL I0) | 0.790 | 1.262 |
| vt_inj_v | 0.0419 | 0.1840 |
| rho_v, bench | 0.0598 | no value |
| rho_v, -15 to +15 uA | 0.0591 | 0.0935 |
| tau1_s, pairs A and B (ps) | 25.12, 25.29 | 25.85, 25.91 |
| tau2_s, -15 to +15 uA (ps) | 0.978, 1.175 | 0.811, 0.975 |
| tau2_per_i0_s, -15 to +15 uA (ps) | 0.302, 0.255 | 0.491, 0.471 |
| tau_e_s_per_v, bench (ps/V) | 11.86 | no value |
| stage lower edge, divided and not (GHz) | 35.469, 35.250 | 36.344, 36.125 |
| stage upper edge, divided and not (GHz) | 80.656, 80.875 | 83.938, 84.375 (search stopped) |
| model edges (GHz) | 39.249, 79.610 | no value |

Every parameter that the block deck gives moves. The swing and rho grow with the tail current,
the loop gain by half, the injection pair's steering width more than fourfold and the free-running
frequency by 5.3 %, in line with the 5.1 % that the trim bench sees at code 6.

The patched trim records also show the first ring's pair A at a VCE of up to 1.65 V during the
first 1.4 ns (ngspice's Vce_max warnings in 7 of the 8 codes at tt), beyond the model's 1.6 V.
The clean records have none. The chain's hbt_vce_max row was not run on the patched copy.

## Sign-off check

`signoff run signoff/onard.toml --only faults -j 1` on a scratch copy holding this fault alone
ran the fault's row on the patched copy first: signoff applied the patch, ran `make layout`,
extracted and matched ilfd1, and ran the trim bench at tt, ss_hot and ff_cold. trim_code failed
with -1 at tt and ff_cold and 0 at ss_hot, 376 s of wall time. The same three runs by
`signoff sim` took 1085 CPU-s (318, 357 and 410 s), so the fault adds about 18 CPU-minutes
to a sign-off run.

To end its check, signoff then reruns the whole clean specification in its own copy. On one
core with three configured faults this stopped at signoff's 60-minute time-out, so every fault
read as an error. The scratch copy therefore carried `patience = 3`. The trim and model benches
of that copy ran with 3 and 2 lock workers in place of 4, which keeps three ngspice at a time
and changes no figure.
