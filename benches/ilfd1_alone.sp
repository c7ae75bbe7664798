* ilfd1 alone: does the first stage divide {fin} by 2 at {vpad}?
.param fin=60.5e9 vpad=0.25 test=0 vsrc={1.25*vpad} rsrc=50 kick=1 tlead=3n tstep=1.5p
* A 2 ns lead-in left the slow die at ss_cold, 64 GHz, still pulling in (count halves 2.2e-4 apart).
.include benches/band.inc
.include cells/ptat.spice
.include cells/inbias.spice
.include benches/input.inc
.include benches/supply.inc

* BIAS AND INPUT FIXTURES
xbias vcc 0 vcs vcso vbi ptat
xinb vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
xin inp inn padp padn input_net

* DEVICE UNDER TEST
xdut vcc 0 ijp ijn vcs bn2 bn1 bn0 o1p o1n d1p d1n ilfd1

* NEXT STAGE'S INPUT ON OP/ON
* ilfd2's coupling capacitors, base bias from VBI and injection pair. The pair's collectors sit one
* VBE under VCC on diodes, where ilfd2's ring emitters would hold them.
xnc1 nb1 o1p cap_cmim w=5.8u l=5.8u
xnc2 nb2 o1n cap_cmim w=5.8u l=5.8u
xnv1 vbi nb1 0 rppd w=1u l=4.0u
xnv2 vbi nb2 0 rppd w=1u l=4.0u
xnq1 nc1 nb1 nt 0 npn13G2 Nx=1
xnq2 nc2 nb2 nt 0 npn13G2 Nx=1
xnd1 vcc vcc nc1 0 npn13G2 Nx=1
xnd2 vcc vcc nc2 0 npn13G2 Nx=1
xnqt nt vcs nrt 0 npn13G2 Nx=4
xnrt nrt 0 0 rppd w=4u l=3.6u
xnw1 o1p 0 cparasitic c=15f              ; route to ilfd2 and the capacitor's bottom plate
xnw2 o1n 0 cparasitic c=15f

* DETECTOR INPUT ON DP/DN
* Coupling capacitor into the limiter's base, taken as 13 fF, with the detector's own DC paths.
xdc1 db1 d1p cap_cmim w=7u l=7u
xdc2 db2 d1n cap_cmim w=7u l=7u
xdb1 db1 0 cparasitic c=13f
xdb2 db2 0 cparasitic c=13f
xdr1 db1 0 0 rppd w=1u l=38u
xdr2 db2 0 0 rppd w=1u l=38u
xdk1 d1p 0 0 rppd w=0.5u l=96u
xdk2 d1n 0 0 rppd w=0.5u l=96u
xdw1 d1p 0 cparasitic c=9f               ; route and the capacitor's bottom plate
xdw2 d1n 0 cparasitic c=9f

* RING START
* A 5 ps current kick starts the ring from its operating point.
ik1 xdut.a1 xdut.a2 pulse(0 {kick*200u} 0 1p 1p 5p)
.option warn=1 maxwarns=20
.save v(padp) v(padn) v(o1p) v(o1n)

.control
set wr_singlescale
set wr_vecnames

* PRE-RUN AND RECORD
* 36 first-stage periods after the lead-in, the pad read over the last 32
set span = 72
set window = 64
.endc
.include benches/record.inc
.control

let vpad = v(padp)-v(padn)
let s1 = v(o1p)-v(o1n)
wrdata stage1.dat vpad s1
.endc
.end
