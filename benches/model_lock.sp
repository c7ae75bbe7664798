* ONARD first stage dividing {fin} at {vpad}: one lock run of the model bench
.param fin=60e9 vpad=0.25 vsrc={1.25*vpad} rsrc=50 test=0 kick=1 tlead=3n tstep={1/(35*fin)}
.include benches/supply.inc
.include benches/detload.inc

.include benches/stage1_loads.inc

.option warn=1 maxwarns=20
.save v(padp) v(padn) v(o1p) v(o1n)
.control
set wr_singlescale
set wr_vecnames

* PRE-RUN AND RECORD
* 32 first-stage periods after the lead-in, the pad read over all of them and held within 1 %
* of vpad, since the lower edge moves with it. Two short pre-runs take out the pad's compression.
set span = 64
set window = 64
set pad_low = 0.99
set pad_high = 1.01
set pad_aim = 1
set pre_runs = 2
set pre_stop = 0.75n
.endc
.include benches/record.inc
.control

let vpad = v(padp)-v(padn)
let s1 = v(o1p)-v(o1n)
wrdata stage1.dat vpad s1
.endc
.end
