# Detector delta over mismatch samples at tt (schematic)

Made by `runs/mismatch/detector_samples.py`, which ran `signoff sim signoff/onard.toml detector --corner tt --samples 30 -j 2 --out /work/main/build/runs/mismatch` from the project root (log.txt). Sample k draws seed k, so samples 1 to 6 are the ones CI runs. Figures are from ngspice on the schematic of benches/detector.sp.

| | delta (mV) |
|---|---|
| nominal tt | 350.3 |
| samples | 30 of 30 |
| least | 310.3 |
| mean | 347.4 |
| standard deviation | 25.5 |
| largest | 422.9 |

30 of 30 samples reach the 300 mV design target.
No sample falls under the 100 mV row.
Per-sample figures with the ring's swing at the detector input are in samples.csv.
