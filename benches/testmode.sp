* ONARD test mode: TEST high, no input signal; the chain free-runs at the first ring's f0.
* Two records: the input open (source removed) and the input terminated (100 ohm source at
* rest). benches/measure.py (post) prints f16_ghz = 16 x the output frequency for each.
.param band=4 test=1 vsrc=0 fin=60e9 rsrc=1e12
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/outload.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net
* seed every ring with a 20 mV differential start (a noiseless transient stays balanced)
.ic v(xdut.x1.a1)={vdd-0.19} v(xdut.x1.a2)={vdd-0.21} v(xdut.x2.a1)={vdd-0.19} v(xdut.x2.a2)={vdd-0.21}
+ v(xdut.x3.a1)={vdd-0.19} v(xdut.x3.a2)={vdd-0.21} v(xdut.x4.a1)={vdd-0.19} v(xdut.x4.a2)={vdd-0.21}
.option warn=1 maxwarns=20
.save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n)
.control
set wr_singlescale
set wr_vecnames
* input open
tran 0.5p 8n
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_open.dat vout s1
* input terminated: 100 ohm differential source at rest
alterparam rsrc = 50
reset
tran 0.5p 8n
let vout = v(outp)-v(outn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata testmode_term.dat vout s1
.endc
.end
