# ONARD

ONARD is a divide-by-16 injection-locked prescaler in IHP SG13G2 for the frequency synthesizer of
a 60 GHz radio. It takes the 57-64 GHz LO differentially and gives the PLL a 3.56-4 GHz
differential CML output into 100 ohm, from one 2.3-2.7 V supply over -40 to 125 C. Four
tail-injected two-pair npn13G2 ring dividers run in cascade. A delta-VBE PTAT generator biases
every ring tail, so each ring keeps its loop gain gm*R flat over temperature. A TEST pin lets a
production tester run the chain free with no millimetre-wave source, and a DET pin shows that
the first ring oscillates. Three static band pins FB2..FB0 switch capacitance onto the rings,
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
`doc/blocks.md`: `ptat`, `inbias`, `ilfd1` to `ilfd4` (each with its ring pair, `ilfd1_half` to
`ilfd4_half`), `predrv`, `outdrv`, `detector`. The top `cells/onard.spice` wires them.
ilfd1 is drawn by `layout/ilfd1.py` from the kit's PCells in 118.40 x 64.97 um (7692 um2), DRC
clean and LVS matched, and every whole-chip bench simulates its extracted netlist
(capacitance only). The other blocks are simulated as their schematics, with wire estimates.

![ilfd1 as drawn by layout/ilfd1.py](doc/img/ilfd1_layout.png)

## Results

Every figure in the table is from ngspice, from the whole `signoff run` of each configuration
in CI's run on a clean clone of 6977e57 (run S). In signoff/onard.toml ilfd1 is extracted and the
other blocks are schematics, and signoff/ilfd1.toml judges ilfd1 alone, extracted. Only
model_agreement involves the model, which it compares with the extracted first stage. Every corner runs at its die's band code (tt 5, ss_hot and ss_cold 7, ff_cold 3).
The margin is the least distance of any of the row's values to its limit. A miss is in bold,
and each stands in signoff/pending with its reason. bias_loop_margin has no bench yet, so it has
no value; it stands in signoff/pending as not built. `make results` writes the table from the
run's values.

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

Loop gain is judged on broken rings built from the rings' half cells. Ring 1's are ilfd1_half's
schematic with the extracted wiring added as loads, so they do not carry the finger-by-finger
simulation of the extracted bank (design note 69).

Every whole-chip record starts from the operating point, and a 5 ps current kick across each
ring's first pair starts the rings. The chain counts 32 output periods after a 7 ns lead-in, and
measure.py fails a run whose count over the two halves of those periods differs by more than
2e-4. The lead-in is set by the bias lines and the HBTs' self-heating, which settle over a few
nanoseconds once the rings start (design note 74, runs/settle). The division ratios therefore
read 15.9998 to 16.0000 at every corner and sample (run S, six digits as measure.py prints
them), where they read 15.9957 to 15.9979 before, and the test-mode chain ratio 7.99988 to
7.99994 (7.9948 to 7.9972 before).

Records made outside CI are listed in runs/README.md with the commit and view they ran on:

- Detector, 30 mismatch samples at tt (runs/mismatch): least 310.3 mV, mean 347.4 mV
  (schematic with ilfd1's wire estimates).
- Chain at 60 GHz and 150 mVpp, 30 mismatch samples at tt (runs/lock_mismatch): all locked,
  largest HBT VCE 1.406 V (schematic with ilfd1's wire estimates).
- Crossings of supply, temperature and process (runs/crossings): 80 figures, all met
  (schematic with ilfd1's wire estimates).
- The chain's lock edges at 250 mVpp: on the schematic with ilfd1's wire estimates
  (runs/lock/chain_250mv_schematic) the lower edges were 22.2-38.4 GHz and the upper edges
  69.9-85.0 GHz over the four corners. With ilfd1 extracted and the faster ring 1
  (runs/lock/chain_250mv) they lie at 26.9-38.1 GHz and 67.8-87.2 GHz, so 55-66 GHz divides
  at every corner; the nearest edge is the slow die's at ss_hot, 67.78-68.08 GHz. At 150 mVpp
  at tt (runs/lock/chain_150mv_tt) the edges lie at 40.00-40.47 GHz and 74.31-74.61 GHz.
- f16 against code and rings 2 to 4 against code: on the schematic with ilfd1's wire
  estimates (runs/band), and with ilfd1 extracted (runs/band/extracted), where the rule keeps
  codes 5, 7 and 3 and the slow die's f16 at code 7 reads 61.4 GHz at the tester's conditions
  and 57.3 GHz at ss_hot.
- The slow die at the top of the band: three recorded attempts (runs/top_of_band); the third,
  ring 1's 62 ohm phase resistors and 3.3 mA tail with ring 2's rhigh phase resistors, is in
  the cells.
- The settling of the chain's count at every corner (runs/settle) and the figures against the
  step bound at tt (runs/step_bound), ilfd1 extracted.
- Every HBT's largest VCE at 2.7 V and 125 C at each process (runs/soa), ilfd1 extracted:
  1.481 V at most (the detector's tail, ff, 57 GHz), with ring 1's follower xqf2 next at 1.441 V
  and predrv's sinks at 1.426 V.

The trim bench reads f16 from code 0 to code 7 at the tester's conditions as 46.2 to 71.0 GHz
for the typical die, 41.1 to 61.4 GHz for the slow die and 52.5 to 83.5 GHz for the fast die
(runs/band/extracted, ilfd1 extracted), so the rule keeps codes 5, 7 and 3. The slow die sits at
the fastest code, with no code in reserve above it, after three recorded attempts at the range
(runs/ring1, signoff/pending, trim_reserve); its f16 there now lies 0.7 GHz under the window's
centre.

On the drawing before its phase resistors and tails grew (runs/layout), extracted ilfd1 carried 211.9 fF of wiring: 7.9-8.0 fF on each collector, 4.1-5.3 fF on each
base and 9-15 fF on each bit net (runs/layout). It divides 57, 60.5 and 64 GHz by 2 on its own
at every corner (stage1_div2 in the table).

Three planted faults run with S. ilfd1's ring cross-over left uncrossed latches the first
ring, and detector_delta fails at every corner (design notes 63 and 70). A cross-over wire
swapped in layout/ilfd1.py makes LVS fail. Ring 2's cross-over left uncrossed lets rings 3 and
4 run free, and testmode_chain_ratio reads 5.85 to 7.92 over the four corners, so it fails at
every corner (design note 76). A fourth planted fault halves ilfd1's tail emitter resistors in
schematic and layout alike (LVS still matches); the first ring then runs about 5 % fast and
trim_code reads -1 at tt, ss_hot and ff_cold (runs/fault_tail_re for the figures on the earlier
ring 1).

CI runs `make test`. On a clean clone of 6977e57 with a copy of the shared documents beside it
and an empty HOME, `.ci/run` passed (rc 0) in 25.2 minutes and 161.7 CPU-minutes (user time, with
0.6 more of system time) on this machine's 8 cores, inside the 30 minutes and 180 CPU-minutes that
CI allows; on two cores the same CPU time needs at least 81 minutes, inside CI's 120. (The run on
d78e401 before it took 25.8 minutes and 169.5 CPU-minutes, with the same values.) The commits
after 6977e57 change documents only. ilfd1 ends SIGNOFF PASS. onard
ends SIGNOFF OPEN: every row that has a bench is met and every planted fault caught, and
bias_loop_margin, whose bench is not built, is the one open row. signoff/pending also holds
trim_reserve and trim_bench_loads, and the review's items that no run covers yet (R29 to R31,
R33 to R36, D1 to D5). The model bench takes 8.6 minutes of the run's wall time, from about 13
minutes in (design note 91: at 1/(50 fin) it made the run on 39cb5f2 28.8 minutes long).

The behavioural model (`model/`, run by the `model` bench through `benches/model_bench.py`) and
the datasheet (`doc/datasheet.md`, curves from `make datasheet`) are described in the datasheet.
The output phase-noise floor is an estimate from .noise at tt: -138.6 dBc/Hz, ring 4 dominant
(runs/noise, on the ring 1 before its 62 ohm phase resistors and 3.3 mA tail; not remade).

![ONARD chain at tt dividing 60.5 GHz: pad input and output (ilfd1 extracted, other blocks schematic; make demo remakes it)](doc/img/chain_tt_60g5.png)

## Production trim

At 27 C and 2.5 V, in test mode with the input terminated, the tester reads f16 (sixteen times
the output frequency) at every code and keeps the code whose f16 lies inside the tester's window
nearest its centre. The window is the acceptance window of 48-72 GHz narrowed by the largest
drift from the tester's reading to any corner of the same die (0.896 down for the slow die at
ss_hot, 1.013 up for the slow die at ss_cold, test-mode records over trim readings with ilfd1
extracted, runs/trim) and by 3 % margin: 55.20 to 68.99 GHz, centre 62.10 GHz. The trim bench
(`benches/trim.py`) runs this rule for each corner's die, reading codes 1, 3, 5 and 7 and then
the one code between them that the rule still needs (f16 rises with the code, which the bench
checks on the codes it reads; on a rising f16 this keeps what reading every code keeps), and
checks that it picks the code that `benches/band.inc` gives the benches. A die also passes only
if the f16 step between two codes that differ in FB0 alone is the first ring's step and DET
shows the ring running, which together show that the first ring runs and every later ring
follows it.

## Use

    python3 -m pip install numpy pytest matplotlib   # the Python packages it imports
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
- `benches/` the ngspice decks (`chain`, `stage1`, `detector`, `startup`, `loopgain`,
  `ilfd1_alone`, and `ptat`, the bias cell's operating point), the pad pre-run and record that
  the decks driving the pad include (`record.inc`), the whole chip's ring start (`kick.inc`),
  the command benches that run several decks side by side (`testmode.py` with `testmode.sp`,
  one record for each input condition; `trim.py` with `trim.sp`; `model_bench.py` with
  `model_block.sp` and `model_lock.sp`, which load ring 1 as the top does through
  `stage1_loads.inc`; their shared deck and run helpers in `decks.py`), the shared fixtures
  (`input.inc`, `supply.inc`, `detload.inc`, `outload.inc`, `band.inc`), the measurement code `measure.py` and the generator of the chain's VCE probes
  `gen_vce.py` (its output `vce_chain.inc`, `vce_chain.cmd` and the per-device
  `vce_chain_peaks.cmd` is committed; `make vce` remakes it), and `soa`, the chain's record cut
  at 5 ns for the HBTs' largest VCE.
- `signoff/` the configurations (`onard.toml`, kind models, every row; `ilfd1.toml`, kind
  analog, the drawn first stage), the locked limits (a copy, never edited here) and `pending`.
- `runs/` recorded sweeps with the commands that made them.
- `tests/` pytest tests of the measurement code, the probe generator and the benches; `tests/cases/` inputs
  written here; `tests/faults/` the planted faults.
- `doc/` `design_review.rst` (the review's cases and what covers each), `design-notes.md` (each
  design failure met, with cause and fix), `blocks.md` (pin tables and bias conventions),
  `results_table.py` (writes the README's results table from the last run).
