.subckt ilfd1_half VCC GND BP BM CP CM NP NM E BN2 BN1 BN0

* LOADS
xrl1 VCC CP GND rppd w=1u l=1.8u    ; 530 ohm: buys back the loop gain the band capacitors' loss takes
xrl2 VCC CM GND rppd w=1u l=1.8u    ; matched to xrl1

* PAIR
xq1 CP BP E GND npn13G2 Nx=1        ; 1.65 mA, just past peak fT
xq2 CM BM E GND npn13G2 Nx=1        ; matched to xq1

* EXCESS PHASE
xrb1 CP NP GND rppd w=3.2u l=0.5u  ; 62 ohm: the base capacitors give the rest of the phase; 80 ohm left the slow die's ring too slow at 125 C to divide 66 GHz
xrb2 CM NM GND rppd w=3.2u l=0.5u  ; matched to xrb1

* BAND BANK
* Each bit is a set of HV NMOS capacitors, gates on both collectors and on both bases, with
* sources and drains on one net per bit. That net is a virtual ground for the ring, so the
* channel current of the two sides cancels there. BNx high pulls the net low and inverts the
* channels (capacitance in), so code 0 is the slowest and code 7 the fastest. With the net
* high the gates sit 0.4 V under it and only overlap and depletion capacitance remains,
* about a third. The base capacitors count more than the collector ones (sensitivity 0.8
* against 0.5), so the bank works on both nodes.
* signoff simulates the extracted bank finger by finger, so each capacitor is one wide finger
* repeated 1, 2 and 4 times: the weights stay exact and the bank has 56 instances in place of
* 140. The kit's RF model gives every finger some capacitance of its own, and the drawn wiring
* shrinks with the finger count, so the earlier area in fewer fingers ran ring 1 7 % fast. The
* widths hold its test-mode frequency instead, and their Q at 30 GHz is at least the earlier
* 0.4 um fingers'. pre_layout=0 because the benches add the extracted wiring, which already
* holds the fringe that the kit's pre-layout estimate would add again.
xi01 t0 BN0 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter: the bit net is a virtual ground for the ring, so a small one holds it
xi02 t0 BN0 GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the bit net low: capacitance in
xmc01 t0 CP t0 GND sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u rfmode=1 pre_layout=0 ; FB0: one 1.6 um finger, the width that holds ring 1's frequency
xmc02 t0 CM t0 GND sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u rfmode=1 pre_layout=0
xmb01 t0 BP t0 GND sg13_hv_nmos w=0.92u l=0.45u ng=1 as=0.31p ad=0.31p ps=2.52u pd=2.52u rfmode=1 pre_layout=0 ; one 0.92 um finger, likewise
xmb02 t0 BM t0 GND sg13_hv_nmos w=0.92u l=0.45u ng=1 as=0.31p ad=0.31p ps=2.52u pd=2.52u rfmode=1 pre_layout=0
xi11 t1 BN1 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi12 t1 BN1 GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc11 t1 CP t1 GND sg13_hv_nmos w=3.2u l=0.45u ng=2 as=0.85p ad=0.85p ps=5.86u pd=5.86u rfmode=1 pre_layout=0 ; FB1, twice FB0: two fingers on a shared strip
xmc12 t1 CM t1 GND sg13_hv_nmos w=3.2u l=0.45u ng=2 as=0.85p ad=0.85p ps=5.86u pd=5.86u rfmode=1 pre_layout=0
xmb11 t1 BP t1 GND sg13_hv_nmos w=1.84u l=0.45u ng=2 as=0.49p ad=0.49p ps=3.82u pd=3.82u rfmode=1 pre_layout=0
xmb12 t1 BM t1 GND sg13_hv_nmos w=1.84u l=0.45u ng=2 as=0.49p ad=0.49p ps=3.82u pd=3.82u rfmode=1 pre_layout=0
xi21 t2 BN2 VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi22 t2 BN2 GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc21 t2 CP t2 GND sg13_hv_nmos w=6.4u l=0.45u ng=4 as=1.7p ad=1.7p ps=11.72u pd=11.72u rfmode=1 pre_layout=0 ; FB2, four times FB0: drawn as two rows of FB1
xmc22 t2 CM t2 GND sg13_hv_nmos w=6.4u l=0.45u ng=4 as=1.7p ad=1.7p ps=11.72u pd=11.72u rfmode=1 pre_layout=0
xmb21 t2 BP t2 GND sg13_hv_nmos w=3.68u l=0.45u ng=4 as=0.98p ad=0.98p ps=7.64u pd=7.64u rfmode=1 pre_layout=0
xmb22 t2 BM t2 GND sg13_hv_nmos w=3.68u l=0.45u ng=4 as=0.98p ad=0.98p ps=7.64u pd=7.64u rfmode=1 pre_layout=0
.ends ilfd1_half
