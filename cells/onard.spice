* ONARD: divide-by-16 injection-locked prescaler, 57-64 GHz in, 3.56-4 GHz out (top level).
* Not a signoff cell itself: it wires the nine leaf cells; benches .include this file.
.include ptat.spice
.include inbias.spice
.include ilfd1.spice
.include ilfd2.spice
.include ilfd3.spice
.include ilfd4.spice
.include predrv.spice
.include outdrv.spice
.include detector.spice

.subckt onard VCC GND INP INN OUTP OUTN TEST FB2 FB1 FB0 DET
xbias VCC GND VCS VCSO VBI ptat                                   ; bias: PTAT VCS, flat VCSO, VBI
xin VCC GND VBI INP INN TEST FB2 FB1 FB0 BN2 BN1 BN0 inbias       ; input bias, TEST, band lines
x1 VCC GND INP INN VCS BN2 BN1 BN0 o1p o1n d1p d1n ilfd1          ; 57-64 GHz in
x2 VCC GND o1p o1n VCS o2p o2n ilfd2                              ; 28.5-32 GHz in
x3 VCC GND o2p o2n VCS o3p o3n ilfd3                              ; 14.25-16 GHz in
x4 VCC GND o3p o3n VCS o4p o4n ilfd4                              ; 7.1-8 GHz in
xpd VCC GND o4p o4n VCSO p1p p1n predrv                           ; limiter
xod VCC GND p1p p1n VCSO OUTP OUTN outdrv                         ; 100 ohm CML driver
xdet VCC GND d1p d1n VCS DET detector                             ; ring-running detector
* --- on-chip supply decoupling: 10 x 30 x 30 um MIM, ~13 pF, holds VCC against the bond wire's
*     1 nH (resonance ~1.4 GHz, well below the 3.56 GHz output and damped by the core's current)
xdc0 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc1 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc2 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc3 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc4 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc5 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc6 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc7 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc8 VCC GND cap_cmim w=30u l=30u   ; decoupling
xdc9 VCC GND cap_cmim w=30u l=30u   ; decoupling
.ends onard
