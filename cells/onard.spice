.include ptat.spice
.include inbias.spice
.include ilfd1_half.spice
.include ilfd1.spice
.include ilfd2_half.spice
.include ilfd2.spice
.include ilfd3_half.spice
.include ilfd3.spice
.include ilfd4_half.spice
.include ilfd4.spice
.include predrv.spice
.include outdrv.spice
.include detector.spice

.subckt onard VCC GND INP INN OUTP OUTN TEST FB2 FB1 FB0 DET

* BIAS AND CONTROL
xbias VCC GND VCS VCSO VBI ptat
xin VCC GND VBI INP INN IJP IJN TEST FB2 FB1 FB0 BN2 BN1 BN0 inbias

* DIVIDER CHAIN
x1 VCC GND IJP IJN VCS BN2 BN1 BN0 o1p o1n d1p d1n ilfd1       ; 57-64 GHz in
x2 VCC GND o1p o1n VCS VBI BN2 BN1 o2p o2n ilfd2               ; 28.5-32 GHz in
x3 VCC GND o2p o2n VCS VBI BN2 BN1 o3p o3n ilfd3               ; 14.25-16 GHz in
x4 VCC GND o3p o3n VCS VBI BN2 BN1 o4p o4n ilfd4               ; 7.1-8 GHz in

* OUTPUT PATH
xpd VCC GND o4p o4n VCSO p1p p1n predrv
xod VCC GND p1p p1n VCSO VBI OUTP OUTN outdrv

* DETECTOR
xdet VCC GND d1p d1n VCS VCSO DET detector

* ROUTES BETWEEN BLOCKS
* Estimates until the top is drawn; ilfd1 itself is drawn and extracted.
xw1 o1p GND cparasitic c=10f        ; ~80 um from ilfd1 to ilfd2
xw2 o1n GND cparasitic c=10f
xw3 d1p GND cparasitic c=5f         ; ~40 um from ilfd1 to the detector
xw4 d1n GND cparasitic c=5f

* SUPPLY DECOUPLING
* Ten 30 x 30 um MIM, about 13 pF, resonate with the 1 nH bond wire near 1.4 GHz, well below
* the output band and damped by the core's current.
xdc0 VCC GND cap_cmim w=30u l=30u
xdc1 VCC GND cap_cmim w=30u l=30u
xdc2 VCC GND cap_cmim w=30u l=30u
xdc3 VCC GND cap_cmim w=30u l=30u
xdc4 VCC GND cap_cmim w=30u l=30u
xdc5 VCC GND cap_cmim w=30u l=30u
xdc6 VCC GND cap_cmim w=30u l=30u
xdc7 VCC GND cap_cmim w=30u l=30u
xdc8 VCC GND cap_cmim w=30u l=30u
xdc9 VCC GND cap_cmim w=30u l=30u
.ends onard
