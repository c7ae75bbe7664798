# Recorded runs

Sweeps too long for CI are run once with the command named and kept here with their results,
failures included. Each folder holds a summary.md, the figures as CSV and log.txt with every command
and what signoff printed for it, unless its row says otherwise. The simulators' own run folders
(build/runs/) are not kept. Every figure is from ngspice; each row says which view it ran on.
Records made before ilfd1 was extracted in the whole-chip runs (commit 0cd4f41 and earlier) ran on
ilfd1's schematic with its wire estimates. Every record that ran with ilfd1 extracted ran on a
drawing whose ring collectors' Metal2 pads and strap to the output follower were 0.27 to 0.29 um
high, 0.215 to 0.23 um from the emitter straps; the present drawing (0.2 um high, 0.245 to 0.265 um
clear) extracts at most 0.043 fF less on any one capacitor and 0.093 fF less on any net (b1 and
b2), 0.24 of 218.2 fF of wiring in all. None of those records was remade on it. Every record
here was measured with edge times on a straight line between rows, where benches/measure.py now
takes the cubic through four rows; on the records of one whole CI run that moves ratio1 by up to
4e-5, the chain's ratio by up to 2.4e-5 and f16 by up to 3e-7 of itself.

| folder | command | what | state |
|---|---|---|---|
| band/ | runs/band_sweep.py with runs/band.toml, on d9bd597 | f16 in test mode at every band code and each ring's own free-running frequency, at the four corners and the tester's conditions | run on the trimmed rings with ring 1's MOS-capacitor bank (schematic, wire estimates in the cells): the rule keeps codes 7, 5 and 2 |
| lock/250mv, lock/150mv | runs/lock_edges.py | lock-range edges at tt, band code 4, first stage and chain | run on the first cut's cells; superseded by chain_edges.py |
| mismatch/ | `python3 runs/mismatch/detector_samples.py` | the detector's DET difference in 30 fixed-seed samples at tt | run on d9bd597 (schematic with wire estimates, the bench's late pin load): least 310.3 mV |
| crossings/ | `make runs-crossings` (runs/crossings.py, runs/crossings.toml) | each block's shortest bench at the crossings of supply, temperature and process | run on feae3c5's cells: 80 figures, all met |
| lock_mismatch/ | `make runs-mismatch` (runs/lock_mismatch.py) | the chain at 60 GHz, 150 mVpp, tt, in 30 fixed-seed samples | run on de34646's cells (ilfd1 as its schematic with wire estimates): 30 of 30 locked, largest VCE 1.406 V |
| lock/chain_250mv_schematic | `python3 runs/chain_edges.py --out runs/lock/chain_250mv_schematic --vpad 0.25 --jobs 8` on d9bd597 | the chain's lock edges at each corner to 0.5 GHz, 250 mVpp, schematic with wire estimates | done; its summary's "as configured" was ilfd1's schematic with wire estimates. Lower edges 22.2-38.4 GHz, upper 69.9-85.0 GHz, so 55-66 GHz divides at every corner |
| lock/chain_250mv, lock/chain_150mv_tt | `make runs-lock` (runs/chain_edges.py) | the same with ilfd1 extracted, and at 150 mVpp at tt | run on 975e2bd's cells (ring 1's 62 ohm phase resistors and 3.3 mA tail, ring 2's rhigh phase resistors; predrv before its 450 ohm split resistors, which sit after the rings): at 250 mVpp edges at 26.9-38.1 GHz and 67.8-87.2 GHz, 55-66 GHz divides at every corner; at 150 mVpp at tt 40.00-40.47 and 74.31-74.61 GHz |
| band/extracted/ | `make runs-band` | f16 and rings 2 to 4 against code with ilfd1 extracted | run on c0e7d72's cells: the rule keeps codes 5, 7 and 3; the slow die's f16 at code 7 is 61.4 GHz at the tester's conditions and 57.3 GHz at ss_hot |
| ptat/ | `make runs-ptat` (runs/ptat_op.py) | ptat's operating point with the chain's unit loads at the four corners | current ptat |
| loopgain/ | commands in each attempt folder | ring 2's loop gain at code 0: the attempt that the project took over (design note 58) | attempt_1 is in cells/ilfd2.spice |
| ring1/ | commands in each attempt folder | three attempts at ring 1's band range, centre and loop gain at code 0 | none reached the range; attempt_2 is in cells/ilfd1_half.spice, with the wider bank fingers of design note 73 |
| bank_q/ | runs/bank_q/commands (runs/bank_q.toml, bank_unit.sp) | Q and capacitance at 30 GHz of one band-bank capacitor of ilfd1 against finger width, in the schematic's and the extraction's form, at the four corners | done; the bank's 1.6 and 0.92 um fingers hold Q in at tt (14.0 and 15.6 against 13.7 and 13.1 for 0.4 um fingers) |
| settle/ | `make runs-settle` (runs/settle.py) | the chain's count over every 32-period window of a record with a 14 ns lead-in, at each corner: settle time, the count at the bench's 7 ns lead-in, the output path's drift | run on b5c73d6's cells with ilfd1 extracted: settled (halves within 2e-4) from 3.7-4.7 ns, within 8.8e-5 from the 7 ns lead-in on at every corner |
| step_bound/ | `make runs-step` (runs/step_bound.py) | chain, test mode and detector at tt against the transient step bound, 0.5 ps as reference | run on b5c73d6's cells with ilfd1 extracted: the chain holds at 1.5 ps (its count's halves 2.5e-4 apart at 2 ps), test mode's f16 -0.25 to -0.30 % at 1 ps and -1.1 % at 2 ps, the detector within 0.04 mV at 2 ps |
| model/tt, model/before, model/attempt_1, model/attempt_2 | `make runs-model` (the model bench at tt) for tt/, the same on dd2e373 for before/; the attempts' command is not kept | ilfd1's lock edges at 250 mVpp found by bisection on the extracted stage, and the behavioural model's edges from parameters extracted from block simulations at tt | figures.txt, lock.log and model.json only, with no summary or log. tt/ and before/ load ring 1 as the top does (route estimates included) and hold the pad within 1 % of 250 mVpp: before/, on dd2e373 (lock runs at 1/(50 fin)), reads the stage at 35.38-80.38 GHz and the model without the next pair's load on the collector pole at 37.23-80.35 GHz, edge_err 1.852 GHz. tt/, on 2e47899's cells, bench and model (lock runs at 1/(35 fin); a point whose records put the pad on both sides of its band counts as not divided): the stage 35.63-80.38 GHz, the model 35.79-81.60 GHz, edge_err 1.227 GHz. The attempts (added with 573281a) ran on the earlier ring 1 and a bench without the route estimates, whose stage divided 35.36-80.77 GHz: the model's edges were 39.25-79.61 GHz (attempt 1) and 36.65-82.71 GHz (attempt 2), edge_err 3.89 and 1.948 GHz |
| model/step/ | `make runs-model-step` (runs/model_step.py, runs/model_step.toml) | the model bench's bracket ends at 1/(100 fin) against the bench's 1/(35 fin), and the free-running ring and the model's edges at 0.125, 0.25 (the bench's) and 1.5 ps | step.md and lock.log only; run on 2e47899's cells, bench and model: the bracket ends read the same at 1/(100 fin) but 35.5 GHz, which divides there with its pad held in the 2:1 lock (design note 92); f0 30.483 against 30.488 GHz at 0.125 ps (30.268 at 1.5 ps), the model's edges within 0.035 GHz |
| sensitivity/ | `make runs-sensitivity` (runs/sensitivity.py, runs/sensitivity.toml) | the least pad amplitude at which the extracted first stage divides at tt, at seven frequencies from 40 to 80 GHz, by bisection from 50 to 400 mVpp | points.csv and lock.log only, with no summary or log; remade on c0e7d72's cells with the model bench of then, whose first stage is loaded by ilfd2 and the detector without the top's route estimates, its pad accepted from 0.97 to 1 of the stated amplitude and its step bound 1.5 ps: 170.3, 110.2, 71.9, 50.0 (the bracket's low end), 77.3, 148.4 and 257.8 mVpp at 40, 45, 50, 60, 70, 75 and 80 GHz. A remake on 941e9cd's bench (route estimates, pad within 1 %) stopped at 40 GHz and 50 mVpp, where three records left the pad at 49.39 mVpp, under its 1 % band |
| noise/ | `make runs-noise` (runs/noise.py, runs/noise.toml; log.txt shows `--jobs 3`) | the output phase-noise floor at tt, estimated from .noise of each stage on broken rings and the stages' slopes in the chain at 60.5 GHz and 250 mVpp | schematic, ring 1 with ilfd1's extracted wiring as loads and ilfd1 extracted in the chain; no commit named (added with c340d22). Floor -138.6 dBc/Hz, ring 4 dominant at -139.4 dBc/Hz |
| fault_tail_re/ | commands in log.txt, with tail_current.py and model_figures.py | the planted fault that halves ilfd1's tail emitter resistors: layout checks, tail current, detector_delta, trim_code and the model bench's block figures | run on 889bf2a, clean and with tests/faults/ilfd1_tail_re_halved.patch, ilfd1 extracted: DRC and LVS pass, the tail current rises from 2.97 to 4.74 mA, trim_code reads -1 at tt and ff_cold and 0 at ss_hot, and the patched model bench stopped on its pad check at 84.16 GHz. model_figures.py calls that commit's model/extract.py and does not run on later ones |
| trim/ | `make runs-trim` (runs/trim_window.py) | the tester's window of f16: each die's trim reading at its kept code against its test-mode records at the four corners | schematic, ilfd1 extracted; no commit named (added with a30ef01). Largest drifts 0.9106 down (ss_hot) and 1.0102 up (ss_cold), which give 54.29-69.20 GHz, where benches/trim.py as run has 54.30-69.20 GHz |
| soa/ | `make runs-soa` (runs/soa.py) | every HBT's largest VCE at 2.7 V and 125 C at each process (its die's code), 250 mVpp: the chain's full record at 64 GHz and the short record of benches/soa.sp at 57 and 64 GHz | run on c0e7d72's cells with ilfd1 extracted: largest 1.481 V (detector tail XQTR, ff, 57 GHz), next ring 1's follower xqf2 at 1.441 V and predrv's sinks at 1.426 V; at 64 GHz the short record reads every device's largest VCE within 4.0 mV of the full record's, ptat's QSH excepted (6.7-7.8 mV low) |
| top_of_band/ | commands and output in log.txt | three attempts at the slow die's upper lock edge at ss_hot: loop-gain bench, chain at 66 and 68 GHz, trim at the three dies | attempt 3 kept (design note 84) |
