.subckt ilfd1_half VCC GND BP BM CP CM NP NM E BN2 BN1 BN0

* LOADS
xrl1 VCC CP GND rppd w=1u l=1.8u    ; 530 ohm: buys back the loop gain the band capacitors' loss takes
xrl2 VCC CM GND rppd w=1u l=1.8u    ; matched to xrl1

* PAIR
xq1 CP BP E GND npn13G2 Nx=1        ; 1.5 mA, just past peak fT
xq2 CM BM E GND npn13G2 Nx=1        ; matched to xq1

* EXCESS PHASE
xrb1 CP NP GND rppd w=2.5u l=0.5u  ; 80 ohm: the base capacitors give the rest of the phase
xrb2 CM NM GND rppd w=2.5u l=0.5u  ; matched to xrb1

* BAND BANK
* Each bit is a set of HV NMOS capacitors, gates on both collectors and on both bases, with
* sources and drains on one net per bit. That net is a virtual ground for the ring, so the
* channel current of the two sides cancels there. BNx high pulls the net low and inverts the
* channels (capacitance in), so code 0 is the slowest and code 7 the fastest. With the net
* high the gates sit 0.4 V under it and only overlap and depletion capacitance remains,
* about a third. The base capacitors count more than the collector ones (sensitivity 0.8
* against 0.5), so the bank works on both nodes. Fingers of about 0.4 um keep Q at 7-10 at
* 30 GHz with rfmode=1.
xi01 t0 BN0 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter: the bit net is a virtual ground for the ring, so a small one holds it
xi02 t0 BN0 GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the bit net low: capacitance in
xmc01 t0 CP t0 GND sg13_hv_nmos w=1.25u l=0.45u ng=3 as=0.28p ad=0.28p ps=3.4u pd=3.4u rfmode=1 ; FB0
xmc02 t0 CM t0 GND sg13_hv_nmos w=1.25u l=0.45u ng=3 as=0.28p ad=0.28p ps=3.4u pd=3.4u rfmode=1
xmb01 t0 BP t0 GND sg13_hv_nmos w=0.75u l=0.45u ng=2 as=0.19p ad=0.19p ps=2.6u pd=2.6u rfmode=1
xmb02 t0 BM t0 GND sg13_hv_nmos w=0.75u l=0.45u ng=2 as=0.19p ad=0.19p ps=2.6u pd=2.6u rfmode=1
xi11 t1 BN1 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi12 t1 BN1 GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc11 t1 CP t1 GND sg13_hv_nmos w=2.5u l=0.45u ng=6 as=0.5p ad=0.5p ps=6u pd=6u rfmode=1 ; FB1, twice FB0
xmc12 t1 CM t1 GND sg13_hv_nmos w=2.5u l=0.45u ng=6 as=0.5p ad=0.5p ps=6u pd=6u rfmode=1
xmb11 t1 BP t1 GND sg13_hv_nmos w=1.5u l=0.45u ng=4 as=0.32p ad=0.32p ps=4.4u pd=4.4u rfmode=1
xmb12 t1 BM t1 GND sg13_hv_nmos w=1.5u l=0.45u ng=4 as=0.32p ad=0.32p ps=4.4u pd=4.4u rfmode=1
xi21 t2 BN2 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi22 t2 BN2 GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc21 t2 CP t2 GND sg13_hv_nmos w=5u l=0.45u ng=12 as=0.93p ad=0.93p ps=11.3u pd=11.3u rfmode=1 ; FB2, four times FB0
xmc22 t2 CM t2 GND sg13_hv_nmos w=5u l=0.45u ng=12 as=0.93p ad=0.93p ps=11.3u pd=11.3u rfmode=1
xmb21 t2 BP t2 GND sg13_hv_nmos w=3u l=0.45u ng=8 as=0.58p ad=0.58p ps=8u pd=8u rfmode=1
xmb22 t2 BM t2 GND sg13_hv_nmos w=3u l=0.45u ng=8 as=0.58p ad=0.58p ps=8u pd=8u rfmode=1
.ends ilfd1_half
