# Safe operating area at 2.7 V and 125 C

`make runs-soa` (runs/soa.py) ran the chain at 2.7 V and 125 C with 250 mVpp at the pad, at each process with its own die and band code (schematic, ilfd1 extracted). The chain bench's full record (7 ns lead-in and 33 output periods) ran at 64 GHz, and the short record of benches/soa.sp (the same deck cut at 5 ns, which row hbt_vce_max_2v7_125c judges) at 57 and 64 GHz. Each figure is a device's largest VCE from 1 ns to the end of its record, as hbt_vce_max reads it; the limit is 1.5 V. vce_by_device.csv lists every HBT, largest first.

| process (corner) | record | largest VCE (V) | at (ns) | device | next device | CPU (s) |
|---|---|---|---|---|---|---|
| tt (tt) | chain, 64 GHz | 1.4224 | 2.66 | xdut.xdet.xqtr 1.4224 | xdut.x1.xqf2 1.4103 | 145 |
| tt (tt) | soa, 64 GHz | 1.4224 | 2.66 | xdut.xdet.xqtr 1.4224 | xdut.x1.xqf2 1.4103 | 75 |
| tt (tt) | soa, 57 GHz | 1.4405 | 2.84 | xdut.xdet.xqtr 1.4405 | xdut.x1.xqf2 1.4268 | 70 |
| ss (ss_hot) | chain, 64 GHz | 1.4091 | 4.29 | xdut.xod.xq1 (xq2) 1.4091 | xdut.x1.xqf2 1.3951 | 173 |
| ss (ss_hot) | soa, 64 GHz | 1.4091 | 4.29 | xdut.xod.xq1 (xq2) 1.4091 | xdut.x1.xqf2 1.3949 | 67 |
| ss (ss_hot) | soa, 57 GHz | 1.4072 | 1.03 | xdut.x1.xqf2 1.4072 | xdut.xod.xq2 1.4072 | 76 |
| ff (ff_cold) | chain, 64 GHz | 1.4638 | 2.87 | xdut.xdet.xqtr 1.4638 | xdut.x1.xqf2 1.4275 | 179 |
| ff (ff_cold) | soa, 64 GHz | 1.4638 | 2.87 | xdut.xdet.xqtr 1.4638 | xdut.x1.xqf2 1.4275 | 91 |
| ff (ff_cold) | soa, 57 GHz | 1.4814 | 2.90 | xdut.xdet.xqtr 1.4814 | xdut.x1.xqf2 1.4409 | 88 |

The first device's matched partner is named with it. CPU is the user time of one `signoff sim` of the record, the extraction of ilfd1 included.

The short record against the full one at 64 GHz, device by device (short less full; a device whose VCE still rises after 5 ns reads low):

| process | devices | the same to 0.05 mV | lowest | next lowest | chain's figures, full record |
|---|---|---|---|---|---|
| tt | 113 of 113 | 91 | xdut.xbias.xqsh -6.7 mV | xdut.x4.xqi2 -2.2 mV | ratio 15.9999, vout_pp_mv 433.135, p_mw 64.3803 |
| ss | 113 of 113 | 87 | xdut.x4.xqi2 -4.0 mV | xdut.x4.xqi1 -4.0 mV | ratio 16, vout_pp_mv 430.296, p_mw 58.6696 |
| ff | 113 of 113 | 88 | xdut.xbias.xqsh -7.8 mV | xdut.x3.xqi2 -1.1 mV | ratio 15.9999, vout_pp_mv 436.923, p_mw 71.2779 |
