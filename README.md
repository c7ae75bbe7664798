# ONARD

ONARD is a divide-by-16 injection-locked prescaler in IHP SG13G2 for the frequency synthesizer of
a 60 GHz radio. It takes the 57-64 GHz LO differentially and gives the PLL a 3.56-4 GHz
differential CML output into 100 ohm, from one 2.3-2.7 V supply over -40 to 125 C. Four
tail-injected two-pair npn13G2 ring dividers run in cascade. A delta-VBE PTAT generator biases
every ring tail, so each ring keeps its loop gain gm*R flat over temperature. A TEST pin lets a
production tester run the chain free with no millimetre-wave source, and a DET pin shows that
the first ring oscillates. Three static band pins FB2..FB0 switch MIM capacitance onto the rings,
so one production trim per die centres every ring's free-running frequency. FB0 acts on the
first ring alone, so the tester can see the chain follow the first ring.

```
 LO 57-64 GHz                                                                       3.56-4 GHz
 INP/INN ─┤├─►[ilfd1 ring 30G]─EF─┤├─►[ilfd2 15G]─EF─┤├─►[ilfd3 7.5G]─EF─┤├─►[ilfd4 3.75G]─EF─►[predrv]─┤├─►[outdrv]─► OUTP/OUTN
              ▲ VCS  BN2..0  │EF        ▲ VCS BN2,1       ▲ VCS BN2,1        ▲ VCS BN2,1        ▲ VCSO        ▲ VCSO
                             └──►[detector: limiter, rectifier against a replica]──► DET
 TEST, FB2..0 ──►[inbias: input coupling, VBI base resistors, TEST switch, band lines BN2..0]
 VCC, GND     ──►[ptat: delta-VBE core, start-up, VCS (PTAT), VCSO (flat), VBI]
 ┤├ = on-chip coupling capacitor
```

Blocks, one hand-written ngspice subcircuit each under `cells/`, with their pin tables in
`doc/blocks.md`: `ptat`, `inbias`, `ilfd1` (with its ring pair `ilfd1_half`), `ilfd2`,
`ilfd3`, `ilfd4`, `predrv`, `outdrv`, `detector`. The top `cells/onard.spice` wires them.
ilfd1 is drawn by `layout/ilfd1.py` from the kit's PCells.

![ilfd1 as drawn by layout/ilfd1.py](doc/img/ilfd1_layout.png)

## Results

Every figure below is from ngspice on the **schematic**, from the whole
`signoff run signoff/onard.toml` on this commit's cells and benches (run S), except where the run
column says L (`signoff run signoff/ilfd1.toml`, ilfd1 **extracted**, capacitance only) or M
(runs/mismatch). None is from the model. Every corner runs at its die's band code: tt 3, ss_hot
and ss_cold 7, ff_cold 0. A miss is in bold; each stands in signoff/pending with its reason.

| row | tt | ss_hot | ss_cold | ff_cold | limit | run |
|---|---|---|---|---|---|---|
| div16: ratio at 57 / 60.5 / 64 GHz, 250 mVpp | 15.9976 / 15.9975 / 15.9974 | 15.9977 / 15.9976 / 15.9976 | 15.9960 / 15.9960 / 15.9957 | 15.9978 / 15.9977 / 15.9977 | 15.99-16.01 | S |
| lock_60g_150mv: ratio at 60 GHz, 150 mVpp | 15.9974 | 15.9977 | 15.9958 | 15.9978 | 15.99-16.01 | S |
| lock_60g_150mv_mismatch: six samples at tt | 15.9963-15.9976 | | | | 15.99-16.01 | S |
| hbt_vce_max_mismatch: same six samples, V | 1.291-1.391 | | | | <= 1.5 | S |
| lock_54_66 (stretch): ratio at 54 and 66 GHz, 250 mVpp | 15.9976 / 15.9975 | | | | 15.99-16.01 | S |
| vout_swing, mVpp into 100 ohm | 431.4-432.2 | 425.1-425.8 | 427.8-428.4 | 440.4-440.9 | >= 300 | S |
| power at 60.5 GHz, mW | 50.8 | 48.3 | 38.1 | 55.0 | <= 60 at tt | S |
| testmode_f16: open / terminated / DC-terminated, GHz | 59.04 / 59.87 / 59.87 | 53.32 / 54.41 / 54.41 | 59.66 / 61.35 / 61.35 | 66.41 / 67.35 / 67.35 | 48-72 | S |
| testmode_chain_ratio | 7.9964-7.9965 | 7.9972 | 7.9947-7.9948 | 7.9964-7.9965 | 7.99-8.01 | S |
| detector_delta, mV | 353.1 | 326.8 | 321.3 | 363.3 | >= 100 | S |
| detector_delta_mismatch: six samples at tt, mV | 297.3-405.8 | | | | >= 100 | S |
| detector_delta, 30 samples at tt, mV | least 275.5, mean 346.7, sigma 23.6 | | | | >= 100 | M |
| bias_settle, us | 0 | 0 | 0 | 0 | <= 2 | S |
| ring_loop_gain at the corner's code, rings 1 / 2 / 3 / 4 | 2.00 / 1.93 / 1.91 / 2.09 | 2.26 / 1.94 / 1.87 / 1.91 | 2.16 / 1.98 / 1.97 / 2.05 | 2.05 / 1.99 / 1.98 / 2.19 | >= 1.5 | S |
| ring_loop_gain at code 0, rings 1 / 2 / 3 / 4 | 1.73 / 1.85 / 1.86 / 2.06 | **1.39** / 1.61 / 1.61 / 1.77 | **1.47** / 1.87 / 1.89 / 2.13 | as above (code 0) | >= 1.5 | S |
| hbt_vce_max at 57 / 60.5 / 64 GHz, V | 1.310-1.320 | 1.278-1.282 | 1.373-1.381 | 1.436-1.441 | <= 1.5 | S |
| source_vce_min at 57 / 60.5 / 64 GHz, V | 0.501-0.502 | 0.484-0.486 | 0.345-0.346 | 0.488 | >= 0.3 | S |
| trim_code: rule's code less the benches' | 0 | 0 | 0 | 0 | 0 | S |
| stage1_div2: ilfd1 alone, ratio at 57 / 60.5 / 64 GHz | 2.0000 at all three | **no value / 2.650 / 2.823** | 2.0000 / 2.0000 / **no value** | 2.0000 at all three | 1.999-2.001 | L |

The division ratios read 15.996-15.998 rather than 16.000 since ilfd2-4's input coupling was
mended (design note 51); the cause of the offset was not analysed further, and it leaves at
least 0.0057 of the 0.01 margin. The detector_delta of a stopped first ring is not yet shown
to be low at every corner (design note 59).

The trim bench reads f16 from code 0 to code 7 at the tester's conditions as 54.68 to 69.21 GHz
for the typical die, 45.78 to 58.78 GHz for the slow die and 66.54 to 82.94 GHz for the fast die
(S), so the slow die keeps code 7 and the fast die code 0, with no code in reserve
(signoff/pending, trim_reserve). FB0 alone moves f16 by about 2.5 % at tt. Each band unit of
ring 1 has a Q of 5.3 at tt and 3.5 at ss_hot at its frequency (loopgain bench, S).

![ONARD chain at tt dividing 60.5 GHz: pad input and output (schematic; make demo remakes it)](doc/img/chain_tt_60g5.png)

ilfd1 is drawn in 112.85 x 82.43 um (9302 um2) with 216.9 fF of extracted wiring, DRC clean
and LVS matched (on a copy of the cells without their wire estimates, runs/layout). Extracted,
it does not divide at ss_hot, so the whole-chip rows above still judge its schematic.

Two planted faults run with S. ilfd1's ring cross-over left uncrossed latches the first ring,
and detector_delta fails at ss_hot (82 mV). Ring 2's cross-over left uncrossed makes
testmode_chain_ratio read 7.02-7.21 at three corners, but at ss_cold the faulty output gives
too few periods to measure, so that fault is listed as not caught.

CI runs `make test`. On a clean clone of commit bd81017 with an empty HOME, `.ci/run` took 25.0
minutes and 146 CPU-minutes (user time) on this machine's 8 cores, with two other ngspice jobs
beside it. That is inside the 30 minutes on 8 cores and the 180 CPU-minutes that CI allows, so by
estimate a 2-core machine needs about 75 minutes of CI's 120 (no 2-core run was made).

## Production trim

At 27 C and 2.5 V, in test mode with the input terminated, the tester reads f16 (sixteen times
the output frequency) at every code and keeps the code whose f16 lies inside the tester's window
nearest its centre. The window is the acceptance window of 48-72 GHz narrowed by the largest
drift from the tester's reading to any corner of the same die (0.907 down at ss_hot, 1.044 up
at ss_cold, test-mode records on the schematic) and by 3 % margin: 54.51 to 66.96 GHz, centre
60.73 GHz. The trim bench (`benches/trim.py`) runs this rule for each corner's die and checks
that it picks the code that `benches/band.inc` gives the benches. A die also passes only if the
f16 step between two codes that differ in FB0 alone is the first ring's step and DET shows the
ring running, which together show that the first ring runs and every later ring follows it.

## Use

    make test    # measurement tests, then `signoff run` on every configuration in signoff/,
                 # then the open items in signoff/pending
    make demo    # the chain at tt dividing 60.5 GHz, with build/demo/demo.png (input and output)
    make layout  # build/layout/ilfd1.gds from layout/ilfd1.py

`make runs` repeats the recorded sweeps under `runs/` (runs/README.md lists them and their
state); they take hours on 8 cores and are not part of CI.

## Tools it needs

ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCell library,
Python 3 with numpy and pytest (matplotlib for the demo's plot), GNU make, and **`signoff`**,
the sign-off command of this machine. The project judges itself with `signoff run` on each
configuration in `signoff/`. The last line of a run is its verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means that everything that failed is on the pending list, with its
reason. ONARD has no logic (the band and TEST pins drive transistor switches), so the check's
logic parts (self-checking bench, reset test, synthesis and timing flow) do not apply.

## Layout of the repository

- `cells/` the circuits, `layout/` the drawing script of ilfd1 and its picture script.
- `benches/` the ngspice decks (`chain`, `stage1`, `testmode`, `detector`, `startup`,
  `loopgain`, `ilfd1_alone`, and `ptat`, the bias cell's operating point), the trim bench (`trim.py`, `trim.sp`), the shared fixtures
  (`input.inc`, `supply.inc`, `outload.inc`, `band.inc`), the measurement code `measure.py` and
  the generator of the chain's VCE probes `gen_vce.py` (its output `vce_chain.inc` is committed;
  `make vce` remakes it).
- `signoff/` the configurations (`onard.toml`, kind models, every row; `ilfd1.toml`, kind
  analog, the drawn first stage), the locked limits (a copy, never edited here) and `pending`.
- `runs/` recorded sweeps with the commands that made them.
- `tests/` pytest tests of the measurement code and the probe generator; `tests/cases/` inputs
  written here; `tests/faults/` the planted faults.
- `doc/` `design_review.rst` (the review's cases and what covers each), `design-notes.md` (each
  design failure met, with cause and fix), `blocks.md` (pin tables and bias conventions).
