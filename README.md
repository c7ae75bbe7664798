# ONARD

ONARD is a divide-by-16 injection-locked prescaler in IHP SG13G2 for the frequency synthesizer of
a 60 GHz radio: it takes the 57-64 GHz LO differentially and gives the PLL a 3.56-4 GHz
differential CML output into 100 ohm, from one 2.3-2.7 V supply over -40 to 125 C. Four
tail-injected two-pair npn13G2 ring dividers run in cascade; a delta-VBE PTAT generator biases
every ring tail, so each ring keeps its loop gain gm*R flat over temperature. A TEST pin lets a
production tester run the chain free with no millimetre-wave source, and a DET pin shows that the
first ring oscillates. Three static band pins FB2..FB0 switch capacitance onto the first ring so
a tester can centre its free-running frequency on each die.

```
 LO 57-64 GHz                                                                  3.56-4 GHz
 INP/INN ─►[ilfd1 ring 30G]─EF─►[ilfd2 15G]─EF─►[ilfd3 7.5G]─EF─►[ilfd4 3.75G]─EF─►[predrv]─►[outdrv]─► OUTP/OUTN
    ▲            ▲  │EF              ▲ VCS           ▲ VCS          ▲ VCS        ▲ VCSO     ▲ VCSO
    │       band caps└─►[detector]──► DET
 [inbias: VBI base resistors, TEST switch, FB2..0 -> BN2..0]   [ptat: PTAT VCS, flat VCSO, VBI, start-up]
```

Blocks, one hand-written ngspice subcircuit each under `cells/` (ports and bias conventions in
`doc/blocks.md`): `ptat`, `inbias`, `ilfd1` (with its half cell `ilfd1_half`), `ilfd2`, `ilfd3`,
`ilfd4`, `predrv`, `outdrv`, `detector`; the top `cells/onard.spice` wires them.

## Results

First cut, band code 4. Every figure below is from ngspice on the **schematic** (no block is
drawn yet); none is from the model or an extracted layout. "Run" names the command that made
the figure; the rows' own figures at every corner are in the output of `make test`
(`signoff run signoff/onard.toml`, its spec table), and what is not yet met is listed in
`signoff/pending`.

RESULTS_TABLE

## Use

    make demo    # the chain at tt dividing 60.5 GHz: prints ratio, output swing and power,
                 # and writes build/demo/demo.png (input and output)
    make test    # measurement tests, then `signoff run` on every configuration in signoff/,
                 # then the open items in signoff/pending

`make runs` repeats the recorded sweeps (`runs/band`, `runs/lock`; about an hour on 8 cores).

## Tools it needs

ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for
the demo's plot), GNU make, and **`signoff`**, the sign-off command of this machine. The project
judges itself with `signoff run signoff/onard.toml`; the last line of that run is the verdict,
and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that failed is on the
pending list, with its reason. ONARD has no logic (the band and TEST pins drive transistor
switches), so the check's logic parts (self-checking bench, reset test, synthesis and timing
flow) do not apply.

## Layout of the repository

- `cells/` the circuits; `benches/` the ngspice decks (`chain`, `stage1`, `testmode`,
  `detector`, `startup`, `loopgain`), their shared fixtures (`input.inc`, `supply.inc`), the
  measurement code `measure.py` and the generator of the chain's VCE probe `gen_vce.py`
  (its output `vce_chain.inc` is committed; `make vce` remakes it).
- `signoff/` the sign-off configuration, the locked limits (a copy, never edited here) and
  `pending`.
- `runs/` recorded sweeps with the commands that made them.
- `tests/` pytest tests of the measurement code; `tests/cases/` inputs written here.
- `doc/` `design_review.rst` (the review's cases and what covers each), `design-notes.md` (each
  design failure met, with cause and fix), `blocks.md` (ports and bias conventions).
