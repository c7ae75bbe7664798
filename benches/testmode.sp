* ONARD test mode: the chain free-running with TEST high and no input signal, one input condition
.param test=1 vsrc=0 fin=60e9 rsrc=1e12 rdct=1e12 kick=1 trec=8n tstep=1p
.include cells/onard.spice
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net

* INPUT CONDITION (benches/testmode.py sets rsrc and rdct for each)
* rsrc, per side, is 50 ohm for the 100 ohm source at rest or 1e12 with the input open; a probe
* without bias-tee terminates each pad in rdct = 50 ohm to ground at DC, else rdct is 1e12.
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
op
let trec = v(pr_trec)
let tstep = v(pr_tstep)
set trec_s = "$&trec"
set tstep_s = "$&tstep"
tran $tstep_s $trec_s
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode.dat vout s1
.endc
.end
