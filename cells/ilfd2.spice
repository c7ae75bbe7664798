.subckt ilfd2 VCC GND IP IN VCS VBI BN2 BN1 OP ON

* INPUT COUPLING
xcc1 injp IP cap_cmim w=5.8u l=5.8u     ; ~50 fF: 0.8 of the swing against ~12 fF of base
xcc2 injn IN cap_cmim w=5.8u l=5.8u     ; matched to xcc1
xcb1 IP GND cparasitic c=3f         ; bottom plate, on the driven side
xcb2 IN GND cparasitic c=3f         ; bottom plate
xrv1 VBI injp GND rppd w=1u l=4.0u  ; 1.1 k from VBI: 56 ps with xcc1, a decade under 28.5 GHz, so the bases settle in about 1 ns
xrv2 VBI injn GND rppd w=1u l=4.0u  ; matched to xrv1

* RING
xa VCC GND ba1 ba2 a1 a2 bb1 bb2 ea BN2 BN1 ilfd2_half   ; pair A drives pair B straight
xb VCC GND bb1 bb2 b1 b2 ba2 ba1 eb BN2 BN1 ilfd2_half   ; pair B drives pair A crossed: the cross-over

* INJECTION AND TAIL
xqi1 ea injp et GND npn13G2 Nx=1      ; injection, half the tail on average
xqi2 eb injn et GND npn13G2 Nx=1      ; matched to xqi1
xqt et VCS rt GND npn13G2 Nx=7     ; 7 units: 700 uA at 27 C, PTAT; holds loop gain at ss_hot, code 0, against the falling rhigh
xrt rt GND GND rppd w=7u l=3.6u   ; 7-unit emitter resistor

* FOLLOWERS
xqf1 VCC b1 OP GND npn13G2 Nx=1
xqf2 VCC b2 ON GND npn13G2 Nx=1
xrc1 OP cs1 GND rppd w=1u l=5.5u  ; 1.5 k takes 0.3 V of the sink's VCE
xqs1 cs1 VCS rs1 GND npn13G2 Nx=2
xrs1 rs1 GND GND rppd w=2u l=3.6u
xrc2 ON cs2 GND rppd w=1u l=5.5u
xqs2 cs2 VCS rs2 GND npn13G2 Nx=2
xrs2 rs2 GND GND rppd w=2u l=3.6u

* WIRE LOADS
xw1 OP GND cparasitic c=5f          ; route to ilfd3
xw2 ON GND cparasitic c=5f
.ends ilfd2
