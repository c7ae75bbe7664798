* ONARD production trim: first ring free-running in test mode, input terminated
.param test=1 vsrc=0 fin=60e9 rsrc=50

* SUPPLY AND PINS
vsup vcc 0 {vdd}
vtst test 0 {test*vdd}
vfb2 fb2 0 {floor(band/4)*vdd}
vfb1 fb1 0 {(floor(band/2)-2*floor(band/4))*vdd}
vfb0 fb0 0 {(band-2*floor(band/2))*vdd}
xpad inp inn padp padn input_net

* FIRST RING AND ITS LOADS
* Rings 3 and 4 and the output path are left out. In test mode they follow the first ring (the
* chain ratio is 8), so the tester's 16 x fout is twice the first ring's frequency, and they do
* not load it. ilfd2 and the detector do, so they stay.
xbias vcc 0 vcs vcso vbi ptat
xin vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
x1 vcc 0 ijp ijn vcs bn2 bn1 bn0 o1p o1n d1p d1n ilfd1
x2 vcc 0 o1p o1n vcs vbi bn2 bn1 o2p o2n ilfd2
xdet vcc 0 d1p d1n vcs vcso det detector
rdet det 0 1meg

* A noiseless transient stays balanced: seed the ring with 20 mV.
.ic v(x1.a1)={vdd-0.19} v(x1.a2)={vdd-0.21}
* ngspice's default integration and tolerances, as the test-mode bench: gear with reltol=1e-4
* cost 2.7 times the CPU and read f16 0.13 % lower (tt, code 6: 61.92 against 61.99 GHz).
.option warn=1
.save v(o1p) v(o1n)
.control
tran 1p 3.5n 0 1p
let s1 = v(o1p)-v(o1n)
set wr_singlescale
set wr_vecnames
wrdata trim.dat s1
.endc
.end
