record of a 3.78 GHz test-mode output, written by ngspice's wrdata (tests/cases/testmode_ngspice.txt)
* The sine starts after 0.1 ns; the record runs 5 ns (18 output periods) in 5 ps steps.
Vo a 0 sin(0 0.2 3.78e9 0.1n)
Ro a 0 100
.control
set num_threads=1
tran 5p 5n 0 5p
let vout = v(a)
set wr_singlescale
set wr_vecnames
wrdata testmode_ngspice.txt vout
.endc
.end
