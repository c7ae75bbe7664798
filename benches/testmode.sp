* ONARD test mode: the chain free-running with TEST high and no input signal
.param test=1 vsrc=0 fin=60e9 rsrc=1e12 rdct=1e12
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

* RING SEEDS
* A noiseless transient stays balanced, so every ring starts 20 mV apart.
.ic v(xdut.x1.a1)={vdd-0.19} v(xdut.x1.a2)={vdd-0.21} v(xdut.x2.a1)={vdd-0.19} v(xdut.x2.a2)={vdd-0.21}
+ v(xdut.x3.a1)={vdd-0.19} v(xdut.x3.a2)={vdd-0.21} v(xdut.x4.a1)={vdd-0.19} v(xdut.x4.a2)={vdd-0.21}
.option warn=1 maxwarns=20
.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n)
.control
set wr_singlescale
set wr_vecnames

* INPUT OPEN
tran 1p 8n
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_open.dat vout s1

* INPUT TERMINATED BY THE 100 OHM SOURCE AT REST
alterparam rsrc = 50
reset
tran 1p 8n
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_term.dat vout s1

* PADS DC-TERMINATED IN 50 OHM TO GROUND
alterparam rsrc = 1e12
alterparam rdct = 50
reset
tran 1p 8n
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_dcterm.dat vout s1
.endc
.end
