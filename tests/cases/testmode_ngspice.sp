record of a 3.78 GHz test-mode output and its 30.24 GHz first stage, written by ngspice's wrdata (tests/cases/testmode_ngspice.txt)
* The sines start after 0.1 ns; the record runs 5 ns (18 output periods) in 1 ps steps.
Vo a 0 sin(0 0.2 3.78e9 0.1n)
Ro a 0 100
Vs b 0 sin(0 0.3 30.24e9 0.1n)
Rs b 0 100
.control
set num_threads=1
tran 1p 5n 0 1p
let vout = v(a)
let s1 = v(b)
set wr_singlescale
set wr_vecnames
wrdata testmode_ngspice.txt vout s1
.endc
.end
