# Chain at 60 GHz, 150 mVpp, tt, mismatch samples (ngspice)

Made by `python3 runs/lock_mismatch.py --out runs/lock_mismatch --seed 11` (30 samples, seed 11); the netlists are those that signoff simulates for this commit (schematic, or extracted where a block has a layout).

30 of 30 samples locked with every HBT at VCE <= 1.5 V.

| sample | seed | ratio | largest VCE (V) | least source VCE (V) | lock | VCE |
|---|---|---|---|---|---|---|
| 1 | 110001 | 15.9979 | 1.325626 | 0.479143 | locked | met |
| 2 | 110002 | 15.998 | 1.369892 | 0.527436 | locked | met |
| 3 | 110003 | 15.9983 | 1.385222 | 0.4909221 | locked | met |
| 4 | 110004 | 15.9977 | 1.371168 | 0.5233317 | locked | met |
| 5 | 110005 | 15.9983 | 1.335307 | 0.4685423 | locked | met |
| 6 | 110006 | 15.9971 | 1.358935 | 0.4853692 | locked | met |
| 7 | 110007 | 15.9974 | 1.335986 | 0.4334306 | locked | met |
| 8 | 110008 | 15.998 | 1.365286 | 0.5169541 | locked | met |
| 9 | 110009 | 15.9969 | 1.29819 | 0.4806384 | locked | met |
| 10 | 110010 | 15.9973 | 1.323893 | 0.5196223 | locked | met |
| 11 | 110011 | 15.9979 | 1.307547 | 0.4616697 | locked | met |
| 12 | 110012 | 15.9973 | 1.317469 | 0.4950846 | locked | met |
| 13 | 110013 | 15.9976 | 1.35018 | 0.5317582 | locked | met |
| 14 | 110014 | 15.9976 | 1.406149 | 0.533594 | locked | met |
| 15 | 110015 | 15.9975 | 1.361951 | 0.5262855 | locked | met |
| 16 | 110016 | 15.9974 | 1.334916 | 0.4786519 | locked | met |
| 17 | 110017 | 15.9973 | 1.322063 | 0.5114599 | locked | met |
| 18 | 110018 | 15.9972 | 1.314384 | 0.5041633 | locked | met |
| 19 | 110019 | 15.9969 | 1.332207 | 0.454582 | locked | met |
| 20 | 110020 | 15.9972 | 1.305701 | 0.4877397 | locked | met |
| 21 | 110021 | 15.9979 | 1.342722 | 0.4451956 | locked | met |
| 22 | 110022 | 15.9978 | 1.368432 | 0.5348845 | locked | met |
| 23 | 110023 | 15.9973 | 1.347682 | 0.4210941 | locked | met |
| 24 | 110024 | 15.9976 | 1.405914 | 0.5043067 | locked | met |
| 25 | 110025 | 15.9981 | 1.349995 | 0.5028342 | locked | met |
| 26 | 110026 | 15.9979 | 1.342537 | 0.4468646 | locked | met |
| 27 | 110027 | 15.9981 | 1.3415 | 0.4982435 | locked | met |
| 28 | 110028 | 15.9976 | 1.364204 | 0.501441 | locked | met |
| 29 | 110029 | 15.9973 | 1.338319 | 0.5069493 | locked | met |
| 30 | 110030 | 15.9981 | 1.328759 | 0.465768 | locked | met |
