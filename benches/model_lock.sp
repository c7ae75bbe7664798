* ONARD first stage dividing {fin} at {vpad}: one lock run of the model bench
.param fin=60e9 vpad=0.25 vsrc={1.25*vpad} rsrc=50 test=0 kick=1 tlead=3n tstep=1.5p
.include benches/supply.inc
.include benches/detload.inc

* FIRST STAGE AND ITS LOADS
xin inp inn padp padn input_net
xbias vcc 0 vcs vcso vbi ptat
xinb vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
x1 vcc 0 ijp ijn vcs bn2 bn1 bn0 o1p o1n d1p d1n ilfd1
x2 vcc 0 o1p o1n vcs vbi bn2 bn1 o2p o2n ilfd2
xdet vcc 0 d1p d1n vcs vcso det detector
ik1 x1.a1 x1.a2 pulse(0 {kick*200u} 0 1p 1p 5p)

.option warn=1 maxwarns=20
.save v(padp) v(padn) v(o1p) v(o1n)
.control
set wr_singlescale
set wr_vecnames

* PRE-RUN AND RECORD
* 32 first-stage periods after the lead-in, the pad read over all of them
set span = 64
set window = 64
.endc
.include benches/record.inc
.control

let vpad = v(padp)-v(padn)
let s1 = v(o1p)-v(o1n)
wrdata stage1.dat vpad s1
.endc
.end
