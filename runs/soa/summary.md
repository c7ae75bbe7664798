# Safe operating area at 2.7 V and 125 C

`make runs-soa` (runs/soa.py) ran the chain at 2.7 V and 125 C with 250 mVpp at the pad, at each process with its own die and band code (schematic, ilfd1 extracted). The chain bench's full record (7 ns lead-in and 33 output periods) ran at 64 GHz, and the short record of benches/soa.sp (the same deck cut at 5 ns, which row hbt_vce_max_2v7_125c judges) at 57 and 64 GHz. Each figure is a device's largest VCE from 1 ns to the end of its record, as hbt_vce_max reads it; the limit is 1.5 V. vce_by_device.csv lists every HBT, largest first.

| process (corner) | record | largest VCE (V) | at (ns) | device | next device | CPU (s) |
|---|---|---|---|---|---|---|
| tt (tt) | chain, 64 GHz | 1.4207 | 2.72 | xdut.xdet.xqtr 1.4207 | xdut.xpd.xqsp 1.4013 | 107 |
| tt (tt) | soa, 64 GHz | 1.4207 | 2.72 | xdut.xdet.xqtr 1.4207 | xdut.xpd.xqsp 1.4013 | 46 |
| tt (tt) | soa, 57 GHz | 1.4387 | 2.62 | xdut.xdet.xqtr 1.4387 | xdut.xpd.xqsn 1.4086 | 47 |
| ss (ss_hot) | chain, 64 GHz | 1.4093 | 4.24 | xdut.xod.xq2 (xq1) 1.4093 | xdut.xdet.xqtr 1.3773 | 120 |
| ss (ss_hot) | soa, 64 GHz | 1.4093 | 4.24 | xdut.xod.xq2 (xq1) 1.4093 | xdut.xdet.xqtr 1.3773 | 50 |
| ss (ss_hot) | soa, 57 GHz | 1.4075 | 3.75 | xdut.xod.xq1 (xq2) 1.4075 | xdut.xdet.xqtr 1.3985 | 55 |
| ff (ff_cold) | chain, 64 GHz | 1.4627 | 2.83 | xdut.xdet.xqtr 1.4627 | xdut.xpd.xqsp 1.4216 | 110 |
| ff (ff_cold) | soa, 64 GHz | 1.4627 | 2.83 | xdut.xdet.xqtr 1.4627 | xdut.xpd.xqsp 1.4216 | 45 |
| ff (ff_cold) | soa, 57 GHz | 1.4788 | 2.89 | xdut.xdet.xqtr 1.4788 | xdut.xpd.xqsp 1.4289 | 46 |

The first device's matched partner is named with it. CPU is the user time of one `signoff sim` of the record, the extraction of ilfd1 included.

The short record against the full one at 64 GHz, device by device (short less full; a device whose VCE still rises after 5 ns reads low):

| process | devices | the same to 0.05 mV | lowest | next lowest | chain's figures, full record |
|---|---|---|---|---|---|
| tt | 113 of 113 | 88 | xdut.xbias.xqsh -7.5 mV | xdut.x4.xqi2 -2.1 mV | ratio 15.9999, vout_pp_mv 433.335, p_mw 62.9713 |
| ss | 113 of 113 | 94 | xdut.xbias.xqsh -4.2 mV | xdut.x4.xqi2 -3.1 mV | ratio 15.9999, vout_pp_mv 430.285, p_mw 57.391 |
| ff | 113 of 113 | 89 | xdut.xbias.xqsh -6.4 mV | xdut.xdet.xqm1 -1.0 mV | ratio 15.9999, vout_pp_mv 437.312, p_mw 69.7193 |
