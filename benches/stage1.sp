* ONARD first stage in the whole chip: does ilfd1 divide {fin} by 2 at {vpad}?
.param fin=60.5e9 vpad=0.25 test=0 vsrc={1.25*vpad} rsrc=50 kick=1 tlead=4n tstep=1.5p
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net

.include benches/kick.inc

.option warn=1 maxwarns=20
.save v(padp) v(padn) v(xdut.o1p) v(xdut.o1n)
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
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata stage1.dat vpad s1
.endc
.end
