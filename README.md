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

Runs: **S** = `signoff run signoff/onard.toml` (what `make test` runs; the row table it prints
and leaves in build/signoff/onard/), **B** = `make runs-band` (runs/band/), **L** = `make runs-lock`
(runs/lock/), **D** = `make demo`. All on the schematic.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | run |
|---|---|---|---|---|---|---|
| ratio at 57 / 60.5 / 64 GHz, 250 mVpp at the pad (band code 4) | 15.999 / 15.999 / 15.999 | 15.999 / 15.998 / **not locked** | 15.999 / 15.999 / 15.998 | 15.999 / 15.999 / 15.999 | 15.99-16.01 | S |
| ratio at 60 GHz, 150 mVpp | 15.999 | 15.999 | 15.999 | 15.999 | 15.99-16.01 | S |
| same, 6 mismatch samples at tt | 15.999 in all six | | | | 15.99-16.01 | S |
| output swing at 60.5 GHz in, mVpp differential into 100 ohm | 436 | 443 | 444 | 435 | >= 300 | S |
| supply power at 60.5 GHz, mW | 40.6 | 38.8 | 31.5 | 45.3 | <= 60 (tt) | S |
| f16 in test mode, input open / terminated, code 4, GHz | 60.7 / 62.4 | 50.0 / 49.4 | 54.6 / 54.4 | **76.8 / 78.5** | 48-72 | S |
| f16 in test mode at the production rule's code (tt 3, ss 0, ff 7), GHz | 61.8 | 53.9 | 57.8 | 70.4 | 48-72 | B |
| f16 from code 0 to code 7, GHz | 67.8 to 57.2 | 53.9 to 46.8 | 57.8 to 51.5 | 87.0 to 70.4 | | B |
| DET running less DET with the first ring's tail off, mV | 172 | 158 | **82** | 226 | >= 100 | S |
| same, 6 mismatch samples at tt, mV | 206, 126, 182, **6.7**, 168, 184 | | | | >= 100 | S |
| first ring's loop gain where its phase crosses 360 degrees | 1.73 (31.0 GHz) | 1.69 (24.7 GHz) | 1.63 (27.2 GHz) | 1.72 (39.0 GHz) | >= 1.5 (own row) | S |
| largest HBT VCE while dividing 60.5 GHz, V | 1.475 | **1.568** | 1.475 | 1.494 | <= 1.5 (own row) | S |
| bias settling after a 10 us supply ramp, us | 0 | 0 | 0 | 0 | <= 2 | S |
| settled stage-1 tail current, uA | 1188 | 1431 | 838 | 1017 | (R8) | S |
| lock at 54 and 66 GHz, 250 mVpp (stretch) | 15.999, 15.999 | | | | 15.99-16.01 | S |

Bold marks a miss; each stands in signoff/pending with its reason. The S column is the run of
this commit's cells. (A 1.1 kohm collector resistor on the detector's DET follower, the device
behind the 1.568 V at ss_hot, was tried in between and taken out: doc/design-notes.md, entry 25.)
Lock-range edges at tt, band code 4 (L): the first stage divides by 2 from below 30 GHz (the
lowest tried) to 83.9 GHz at 250 mVpp, and to 80.2 GHz at 150 mVpp, around its test-mode
2 f0 of 60.7 GHz. The whole chain at 250 mVpp divides by 16 from below 36 GHz (the lowest tried)
to at least 75.4 GHz and not at 81.9 GHz (a later stage gives up first; the search was stopped
at that bracket). At 150 mVpp the chain's edges were not searched yet (runs/lock/150mv says so);
the chain locks at 60 GHz, 150 mVpp at every corner (S).

![ONARD chain at tt dividing 60.5 GHz: pad input and output (D, schematic)](doc/img/chain_tt_60g5.png)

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
