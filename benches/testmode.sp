* ONARD test mode: the chain free-running with TEST high and no input signal
.param test=1 vsrc=0 fin=60e9 rsrc=1e12 rdct=1e12 kick=1 trec=8n tstep=1p
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net

* PROBE TERMINATION
* A probe without bias-tee terminates each pad in 50 ohm to ground at DC.
rdtp padp 0 {rdct}
rdtn padn 0 {rdct}

.include benches/kick.inc
vpr_trec pr_trec 0 {trec}
vpr_tstep pr_tstep 0 {tstep}

.option warn=1 maxwarns=20
.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(pr_trec) v(pr_tstep)
.control
set wr_singlescale
set wr_vecnames

* INPUT OPEN
op
let trec = v(pr_trec)
let tstep = v(pr_tstep)
set trec_s = "$&trec"
set tstep_s = "$&tstep"
tran $tstep_s $trec_s
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_open.dat vout s1

* INPUT TERMINATED BY THE 100 OHM SOURCE AT REST
alterparam rsrc = 50
reset
tran $tstep_s $trec_s
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_term.dat vout s1

* PADS DC-TERMINATED IN 50 OHM TO GROUND
alterparam rsrc = 1e12
alterparam rdct = 50
reset
tran $tstep_s $trec_s
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_dcterm.dat vout s1
.endc
.end
