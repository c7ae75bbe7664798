* ONARD chain at one input frequency and pad amplitude
.param fin=60.5e9 vpad=0.25 test=0 vsrc={1.25*vpad} rsrc=50 kick=1 tlead=7n tstep=1.5p
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
.include benches/vce_chain.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net

.include benches/kick.inc

.option warn=1 maxwarns=20
.save v(padp) v(padn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(outp) v(outn) i(vsup)
.control
set wr_singlescale
set wr_vecnames

* PRE-RUN AND RECORD
* 33 output periods after the lead-in, the pad read over the last 32
set span = 528
set window = 512
.endc
.include benches/record.inc
.control

let vpad = v(padp)-v(padn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
let s2 = v(xdut.o2p)-v(xdut.o2n)
let s3 = v(xdut.o3p)-v(xdut.o3n)
let s4 = v(xdut.o4p)-v(xdut.o4n)
let vout = v(outp)-v(outn)
let ivcc = -i(vsup)
wrdata chain.dat vpad s1 s2 s3 s4 vout ivcc
source benches/vce_chain.cmd
meas tran vce_max_v max vce_all from=1n
meas tran vce_min_v min vce_src from=$&t0 to=$tstop_s
let vce_from = 1n
source benches/vce_chain_peaks.cmd
.endc
.end
