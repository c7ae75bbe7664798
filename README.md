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
`doc/blocks.md`: `ptat`, `inbias`, `ilfd1` (with its ring pair `ilfd1_half`), `ilfd2`,
`ilfd3`, `ilfd4`, `predrv`, `outdrv`, `detector`. The top `cells/onard.spice` wires them.
`layout/ilfd1.py` draws ilfd1 from the kit's PCells, still with its earlier band bank of MIM
capacitors and switches; the MOS-capacitor bank of the present schematic is not drawn yet.

![ilfd1 as drawn by layout/ilfd1.py](doc/img/ilfd1_layout.png)

## Results

Every figure below is from ngspice on the **schematic**, from the whole
`signoff run signoff/onard.toml` on this commit's cells and benches (run S), except where the run
column says L (`signoff run signoff/ilfd1.toml`, ilfd1 **extracted**, capacitance only) or M
(runs/mismatch). None is from the model. Every corner runs at its die's band code: tt 5, ss_hot
and ss_cold 7, ff_cold 2. The tester's window in benches/trim.py was recomputed from S's own
test-mode records after S; applied to S's f16 figures it keeps the same codes. A miss is in
bold; each stands in signoff/pending with its reason.

| row | tt | ss_hot | ss_cold | ff_cold | limit | run |
|---|---|---|---|---|---|---|
| div16: ratio at 57 / 60.5 / 64 GHz, 250 mVpp | 15.9976 / 15.9976 / 15.9975 | 15.9977 / 15.9976 / 15.9976 | 15.9962 / 15.9958 / 15.9958 | 15.9978 / 15.9978 / 15.9977 | 15.99-16.01 | S |
| lock_60g_150mv: ratio at 60 GHz, 150 mVpp | 15.9976 | 15.9977 | 15.9959 | 15.9978 | 15.99-16.01 | S |
| lock_60g_150mv_mismatch: six samples at tt | 15.9971-15.9985 | | | | 15.99-16.01 | S |
| hbt_vce_max_mismatch: same six samples, V | 1.291-1.399 | | | | <= 1.5 | S |
| lock_54_66 (stretch): ratio at 54 and 66 GHz, 250 mVpp | 15.9977 / 15.9975 | | | | 15.99-16.01 | S |
| vout_swing, mVpp into 100 ohm | 431.7-432.0 | 425.1-425.8 | 427.8-428.3 | 440.1-441.0 | >= 300 | S |
| power at 60.5 GHz, mW | 50.8 | 48.3 | 38.1 | 55.0 | <= 60 at tt | S |
| testmode_f16: open / terminated / DC-terminated, GHz | 60.49 / 61.31 / 61.31 | 56.14 / 57.26 / 57.26 | 61.42 / 62.38 / 62.38 | 60.79 / 60.82 / 60.82 | 48-72 | S |
| testmode_chain_ratio | 7.9964-7.9965 | 7.9971-7.9972 | 7.9944 | 7.9962-7.9964 | 7.99-8.01 | S |
| detector_delta, mV | 349.2 | 311.4 | 308.5 | 366.8 | >= 100 | S |
| detector_delta_mismatch: six samples at tt, mV | 308.8-421.9 | | | | >= 100 | S |
| detector_delta, 30 samples at tt, mV (detector with ring 1's earlier bank) | least 275.5, mean 346.7, sigma 23.6 | | | | >= 100 | M |
| bias_settle, us | 0 | 0 | 0 | 0 | <= 2 | S |
| ring_loop_gain at the corner's code, rings 1 / 2 / 3 / 4 | 1.85 / 1.99 / 1.96 / 2.10 | 1.76 / 1.94 / 1.87 / 1.91 | 1.61 / 1.98 / 1.97 / 2.05 | 1.84 / 2.04 / 2.01 / 2.21 | >= 1.5 | S |
| ring_loop_gain at code 0, rings 1 / 2 / 3 / 4 | 1.77 / 1.86 / 1.86 / 2.06 | 1.66 / 1.61 / 1.61 / 1.77 | 1.57 / 1.87 / 1.89 / 2.13 | 1.89 / 1.99 / 1.98 / 2.19 | >= 1.5 | S |
| hbt_vce_max at 57 / 60.5 / 64 GHz, V | 1.332-1.337 | 1.358-1.371 | 1.385-1.390 | 1.447-1.449 | <= 1.5 | S |
| source_vce_min at 57 / 60.5 / 64 GHz, V | 0.502 | 0.466-0.470 | 0.345-0.346 | 0.488-0.489 | >= 0.3 | S |
| trim_code: rule's code less the benches' | 0 | 0 | 0 | 0 | 0 | S |
| stage1_div2: ilfd1 alone, extracted | **no value: the drawing predates the present bank** | **no value** | **no value** | **no value** | 1.999-2.001 | L |

At the four crossings of runs/crossings (ss at 2.7 V and -40 C, ff at 2.3 V and 125 C, and
passives against HBTs in both directions at their own trim codes) every bench's 80 figures are
met on the schematic, with the largest HBT VCE 1.441 V and the least source VCE 0.426 V.

The division ratios read 15.996-15.998 rather than 16.000 since ilfd2-4's input coupling was
mended (design note 51); the cause of the offset was not analysed further, and it leaves at
least 0.0058 of the 0.01 margin. The detector_delta of a stopped first ring is not yet shown
to be low at every corner (design note 59).

The trim bench reads f16 from code 0 to code 7 at the tester's conditions as 45.35 to 70.70 GHz
for the typical die, 39.67 to 60.26 GHz for the slow die and 52.55 to 84.42 GHz for the fast die
(S), so the rule keeps codes 5, 7 and 2. The slow die still sits at the fastest code, with no
code in reserve above it, after three recorded attempts at the range (runs/ring1,
signoff/pending, trim_reserve). Ring 1's FB0 capacitor pair reads Q 11.7 at tt and 9.4 at
ss_hot at 30 GHz (loopgain bench, S).

![ONARD chain at tt dividing 60.5 GHz: pad input and output (schematic; make demo remakes it)](doc/img/chain_tt_60g5.png)

The earlier ilfd1, with its MIM bank, was drawn in 112.85 x 82.43 um (9302 um2) with 216.9 fF
of extracted wiring, DRC clean and LVS matched on a copy of the cells without their wire
estimates (runs/layout). Extracted, it did not divide at ss_hot. The present bank is not drawn
yet, so the whole-chip rows above judge ilfd1's schematic, which carries the 9 fF a collector
that the drawing measured.

Two planted faults run with S. ilfd1's ring cross-over left uncrossed latches the first ring,
and detector_delta fails at ss_hot (83.6 mV), so the fault is caught; at the other corners the
latched ring still reads 109-124 mV (design note 59). Ring 2's cross-over left uncrossed makes
testmode_chain_ratio miss at three corners, but at ss_cold the faulty output gives too few
periods to measure, so that fault is listed as not caught.

CI runs `make test`. On clean clones with a copy of the shared documents beside them and an
empty HOME, `.ci/run` took 25.6 minutes and 172 CPU-minutes (user time) for commit 8fd13a0 and
21.0 minutes and 143 CPU-minutes for 8523ce3 (the same cells) on this machine's 8 cores, inside
the 30 minutes on 8 cores and the 180 CPU-minutes that CI allows. By estimate a 2-core machine
needs about 90 minutes of CI's 120 (no 2-core run was made). Ring 1's MOS-capacitor bank,
simulated in the kit's RF model, costs most of the rise from 146 CPU-minutes before it, and one
run in the working tree beside other work read 197, so the margin is thin (signoff/pending,
ci_time).

## Production trim

At 27 C and 2.5 V, in test mode with the input terminated, the tester reads f16 (sixteen times
the output frequency) at every code and keeps the code whose f16 lies inside the tester's window
nearest its centre. The window is the acceptance window of 48-72 GHz narrowed by the largest
drift from the tester's reading to any corner of the same die (0.932 down at ss_hot, 1.035 up
at ss_cold, test-mode records on the schematic) and by 3 % margin: 53.05 to 67.54 GHz, centre
60.29 GHz. The trim bench (`benches/trim.py`) runs this rule for each corner's die and checks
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
