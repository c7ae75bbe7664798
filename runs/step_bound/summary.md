# Figures against the step bound

`python3 runs/step_bound.py --out runs/step_bound` ran each bench at tt with the transient step bound tstep (schematic, ilfd1 extracted), 3 runs at a time, one ngspice thread each. CPU is the user time of the run's processes.

## chain

| tstep | ratio | vout_pp_mv | p_mw | vpad_pp_mv | vce_max_v | vce_min_v | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0.5p | 15.9999 | 432.185 | 50.818 | 246.512 | 1.340950e+00 | 5.027263e-01 | 289 |
| 1p | 15.9999 | 432.228 | 50.8179 | 246.509 | 1.340972e+00 | 5.027097e-01 | 179 |
| 1.5p | 15.9999 | 432.3 | 50.8177 | 246.475 | 1.341037e+00 | 5.028273e-01 | 122 |
| 2p | none | none | none | none | 1.341138e+00 | 5.030424e-01 | 102 |

- 2p: ratio has not settled: 15.999793 over the first 16 counted periods and 16.000044 over the last 16, 0.00025 apart (at most 0.0002)

## testmode

| tstep | f16_ghz | chain_ratio | CPU (s) |
|---|---|---|---|
| 0.5p | 59.9564, 61.2846, 61.2879 | 7.99989, 7.9999, 7.9999 | 390 |
| 1p | 59.7767, 61.1342, 61.1375 | 7.99989, 7.9999, 7.9999 | 252 |
| 2p | 59.1233, 60.5395, 60.5424 | 7.99987, 7.9999, 7.9999 | 138 |

## detector

| tstep | delta_mv | CPU (s) |
|---|---|---|
| 0.5p | 350.292 | 130 |
| 1p | 350.301 | 74 |
| 2p | 350.331 | 45 |
