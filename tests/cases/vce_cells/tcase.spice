* Test top for gen_vce.py: five quads on P1, then one quad on P2 and one nested two levels
* down on P2.
.subckt tcase P1 P2 LO GND
xa1 P1 LO GND quad
xa2 P1 LO GND quad
xa3 P1 LO GND quad
xa4 P1 LO GND quad
xa5 P1 LO GND quad
xb1 P2 LO GND quad
xn1 P2 LO GND nest
.ends

.subckt nest A B GND
x1 A mid GND quad
xr1 mid B GND rppd w=1u l=3.6u
.ends
