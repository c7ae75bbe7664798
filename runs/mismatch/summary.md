# Detector delta over mismatch samples at tt (schematic)

Made by `runs/mismatch/detector_samples.py`, which ran `signoff sim signoff/onard.toml detector --corner tt --samples 30 -j 2 --out /tmp/detio/mm30/out2` from the project root (log.txt). Sample k draws seed k, so samples 1 to 6 are the ones CI runs. Figures are from ngspice on the schematic of benches/detector.sp.

| | delta (mV) |
|---|---|
| nominal tt | 348.1 |
| samples | 30 of 30 |
| least | 275.5 |
| mean | 346.7 |
| standard deviation | 23.6 |
| largest | 389.9 |

29 of 30 samples reach the 300 mV design target.
No sample falls under the 100 mV row.
Per-sample figures with the ring's swing at the detector input are in samples.csv.
