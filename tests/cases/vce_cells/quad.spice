* Test cell for gen_vce.py: four HBTs whose collector-emitter voltages are VC-VE, (VC-VE)/2,
* VC and VE (the last two with an emitter or collector on ground).
.subckt quad VC VE GND
XQ1 VC b VE GND npn13G2 Nx=1     ; vce = VC - VE
xq2 n2 b VE gnd
+ npn13G2 Nx = 2                  $ vce = (VC - VE) / 2, an inner collector net
xr1 VC n2 GND rppd w=1u l={2*1.8u}
xr2 n2 VE GND rppd w=1u l=3.6u
xr3 b VE GND rppd w=1u l=3.6u
xq3 VC b 0 GND npn13G2            ; vce = VC
xq4 VE b gnd 0 npn13G2            ; vce = VE
.ends quad
