* ONARD loop gain of the four rings, broken-loop AC
.param vsrc=0 fin=60e9 rsrc=50 test=1
.include benches/band.inc
.include cells/onard.spice
.include benches/open_rings.inc

* BAND UNIT
* ilfd1's FB0 collector capacitors alone, inverted (bit net low), across two collectors at
* their mean level (530 ohm x 0.75 mA under VCC).
vup up 0 dc {vdd-0.4} ac 0.5
vum um 0 dc {vdd-0.4} ac 0.5 180
xmu1 0 up 0 0 sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u rfmode=1 pre_layout=0
xmu2 0 um 0 0 sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u rfmode=1 pre_layout=0

.option warn=1
.control
* CORNER'S CODE
ac dec 100 1e8 2e11
let t1 = (v(r1x2)-v(r1x1))/(v(r1ba1)-v(r1ba2))
let ph1 = 180/pi*cph(t1)
let mag1 = abs(t1)
meas ac f1c when ph1=0 fall=1
meas ac g1c find mag1 when ph1=0 fall=1
echo "gain = $&g1c"
let fg = f1c/1e9
echo "f360_ring1_code_c_ghz = $&fg"
let t2 = (v(r2x2)-v(r2x1))/(v(r2ba1)-v(r2ba2))
let ph2 = 180/pi*cph(t2)
let mag2 = abs(t2)
meas ac f2c when ph2=0 fall=1
meas ac g2c find mag2 when ph2=0 fall=1
echo "gain = $&g2c"
let fg = f2c/1e9
echo "f360_ring2_code_c_ghz = $&fg"
let t3 = (v(r3x2)-v(r3x1))/(v(r3ba1)-v(r3ba2))
let ph3 = 180/pi*cph(t3)
let mag3 = abs(t3)
meas ac f3c when ph3=0 fall=1
meas ac g3c find mag3 when ph3=0 fall=1
echo "gain = $&g3c"
let fg = f3c/1e9
echo "f360_ring3_code_c_ghz = $&fg"
let t4 = (v(r4x2)-v(r4x1))/(v(r4ba1)-v(r4ba2))
let ph4 = 180/pi*cph(t4)
let mag4 = abs(t4)
meas ac f4c when ph4=0 fall=1
meas ac g4c find mag4 when ph4=0 fall=1
echo "gain = $&g4c"
let fg = f4c/1e9
echo "f360_ring4_code_c_ghz = $&fg"
let y = -i(vup)/(v(up)-v(um))
let qu = imag(y)/real(y)
let cu = 2e15*imag(y)/(2*pi*frequency)
meas ac bank_q find qu at=30e9
meas ac bank_c_ff find cu at=30e9

* SLOWEST CODE
* Code 0, every bank switched in, where the loop gain is least.
alterparam band=0
reset
ac dec 100 1e8 2e11
let t1 = (v(r1x2)-v(r1x1))/(v(r1ba1)-v(r1ba2))
let ph1 = 180/pi*cph(t1)
let mag1 = abs(t1)
meas ac f1s when ph1=0 fall=1
meas ac g1s find mag1 when ph1=0 fall=1
echo "gain = $&g1s"
let fg = f1s/1e9
echo "f360_ring1_code_s_ghz = $&fg"
let t2 = (v(r2x2)-v(r2x1))/(v(r2ba1)-v(r2ba2))
let ph2 = 180/pi*cph(t2)
let mag2 = abs(t2)
meas ac f2s when ph2=0 fall=1
meas ac g2s find mag2 when ph2=0 fall=1
echo "gain = $&g2s"
let fg = f2s/1e9
echo "f360_ring2_code_s_ghz = $&fg"
let t3 = (v(r3x2)-v(r3x1))/(v(r3ba1)-v(r3ba2))
let ph3 = 180/pi*cph(t3)
let mag3 = abs(t3)
meas ac f3s when ph3=0 fall=1
meas ac g3s find mag3 when ph3=0 fall=1
echo "gain = $&g3s"
let fg = f3s/1e9
echo "f360_ring3_code_s_ghz = $&fg"
let t4 = (v(r4x2)-v(r4x1))/(v(r4ba1)-v(r4ba2))
let ph4 = 180/pi*cph(t4)
let mag4 = abs(t4)
meas ac f4s when ph4=0 fall=1
meas ac g4s find mag4 when ph4=0 fall=1
echo "gain = $&g4s"
let fg = f4s/1e9
echo "f360_ring4_code_s_ghz = $&fg"
.endc
.end
