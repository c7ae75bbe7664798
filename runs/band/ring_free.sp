* ONARD rings 2 to 4 free-running, each loaded by its next stage
.param vsrc=0 fin=60e9 rsrc=50 test=1
.include benches/band.inc
.include cells/onard.spice

* SUPPLY, BIAS AND BAND LINES
vsup vcc 0 {vdd}
vtst test 0 {test*vdd}
vfb2 fb2 0 {floor(band/4)*vdd}
vfb1 fb1 0 {(floor(band/2)-2*floor(band/4))*vdd}
vfb0 fb0 0 {(band-2*floor(band/2))*vdd}
vdc dcin 0 {vdd-1.1}
xbias vcc 0 vcs vcso vbi ptat
xin vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
rinp inp 0 50
rinn inn 0 50

* RINGS, INPUTS HELD
x2 vcc 0 dcin dcin vcs vbi bn2 bn1 o2p o2n ilfd2
x3l vcc 0 o2p o2n vcs vbi bn2 bn1 l3p l3n ilfd3
x3 vcc 0 dcin dcin vcs vbi bn2 bn1 o3p o3n ilfd3
x4l vcc 0 o3p o3n vcs vbi bn2 bn1 l4p l4n ilfd4
x4 vcc 0 dcin dcin vcs vbi bn2 bn1 o4p o4n ilfd4
xpd vcc 0 o4p o4n vcso p1p p1n predrv

* A noiseless transient stays balanced: seed every ring with 20 mV.
.ic v(x2.a1)={vdd-0.19} v(x2.a2)={vdd-0.21} v(x3.a1)={vdd-0.19} v(x3.a2)={vdd-0.21}
+ v(x4.a1)={vdd-0.19} v(x4.a2)={vdd-0.21}
.option warn=1 method=gear reltol=1e-4
.save v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
.control
tran 2p 14n 0 2p
let s2 = v(o2p)-v(o2n)
let s3 = v(o3p)-v(o3n)
let s4 = v(o4p)-v(o4n)
meas tran a2 when s2=0 rise=40
meas tran b2 when s2=0 rise=120
meas tran a3 when s3=0 rise=20
meas tran b3 when s3=0 rise=60
meas tran a4 when s4=0 rise=10
meas tran b4 when s4=0 rise=30
let f2 = 80/(b2-a2)/1e9
let f3 = 40/(b3-a3)/1e9
let f4 = 20/(b4-a4)/1e9
echo "ring2_ghz = $&f2"
echo "ring3_ghz = $&f3"
echo "ring4_ghz = $&f4"
.endc
.end
