# Output phase-noise floor (estimate)

The floor is an estimate from .noise at tt, not a simulation of phase noise, because ngspice has no periodic noise analysis and its devices are silent in transient. `python3 runs/noise.py --out runs/noise --jobs 3` ran the two benches of runs/noise.toml at tt, the edge bench twice, with 60.5 GHz in and 3.78125 GHz out.

- benches/noise.sp linearises every stage at its crossing, on broken rings built from the half cells (ring 1 from ilfd1_half's schematic with ilfd1's extracted wiring as loads, as in the loop-gain bench), every other block schematic. Rings 1 to 4 are opened after pair B as in the loop-gain bench, so each sits balanced and its unstable loop does not enter the small-signal solution. Ring 4's load is predrv, which drives outdrv and the 100 ohm output load, so the output path sits at its crossing. .noise gives the differential noise at each stage's output at its own frequency, and each device's share of it. A stage's own noise is the sum over its devices. The next stage's input devices count with the next stage, and the output load with outdrv.
- benches/noise_edges.sp is the chain bench at 250 mVpp (schematic, ilfd1 extracted), which also saves predrv's output. The slope is taken at every zero crossing of the last 15 output periods (1 over the root-mean-square of 1/slope). The output runs at 3.78128 GHz. The same bench at a 0.5 ps step bound gives every slope within 0.6 %.

Each stage's own noise S_v becomes jitter S_v/SR^2 at its crossings, which the output edge carries as L = (2 pi f_out)^2 S_v / SR^2. This assumes white additive noise taken at the stage's own frequency, two crossings a period, jitter that passes the following dividers unchanged, and rings that do not filter it further, so the estimate is conservative. The floor is the power sum of the stages.

| stage | output node | f (GHz) | S_v own (nV/rtHz) | S_v node total (nV/rtHz) | own from rppd (%) | swing (mVpp) | slope (mV/ps) | at the output (dBc/Hz) | odd multiples (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ring1 | r1op, r1on | 30.25 | 5.78 | 5.80 | 10 | 339 | 29.71 | -166.7 | +0.5 |
| ring2 | r2op, r2on | 15.12 | 13.76 | 13.78 | 23 | 386 | 20.62 | -156.0 | +0.4 |
| ring3 | r3op, r3on | 7.562 | 18.60 | 18.61 | 35 | 402 | 10.45 | -147.5 | +0.4 |
| ring4 | r4op, r4on | 3.781 | 26.48 | 26.48 | 41 | 469 | 5.89 | -139.4 | +0.3 |
| predrv | r4lp, r4ln | 3.781 | 10.98 | 178.79 | 11 | 918 | 17.78 | -156.7 | +3.2 |
| outdrv | outp, outn | 3.781 | 2.19 | 327.61 | 33 | 432 | 26.03 | -174.0 | +6.9 |

Floor: -138.6 dBc/Hz at the output (estimate from .noise, tt).

The node total holds the upstream noise that the stage amplifies, which is counted once, at the stage that makes it. The last column is what the noise at the odd multiples of each stage's frequency (to 200 GHz) would add if the crossings sampled it as ideal samplers: 10 log10 of the sum of S_v at f, 3f, 5f and on over S_v at f. Noise at low frequencies and at even multiples moves rising and falling crossings apart (duty cycle), not the phase. With it the floor would read -138.2 dBc/Hz.

A lone rppd of 3924 ohm in benches/noise.sp reads 1.000 of 4kTR at 100 MHz, so the kit's poly resistors make noise in .noise. Every .noise run used ngspice's default sparse solver, not KLU, which breaks .noise.

CPU time of the three runs (user, one ngspice thread each): 285 s.
