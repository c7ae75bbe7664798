.subckt ilfd1 VCC GND INP INN VCS BN2 BN1 BN0 OP ON DP DN

* RING
xa VCC GND ba1 ba2 a1 a2 bb1 bb2 ea BN2 BN1 BN0 ilfd1_half   ; pair A drives pair B straight
xb VCC GND bb1 bb2 b1 b2 ba2 ba1 eb BN2 BN1 BN0 ilfd1_half   ; pair B drives pair A crossed

* INJECTION AND TAIL
xqi1 ea INP et GND npn13G2 Nx=2     ; 1.65 mA average, up to 3.3 mA when steered
xqi2 eb INN et GND npn13G2 Nx=2     ; matched to xqi1
xqt1 et VCS rt1 GND npn13G2 Nx=11   ; 33 units in three devices: 3.3 mA at 27 C, PTAT; the extra 10 % holds loop gain at ss_cold, code 0, with the smaller phase resistors
xrt1 rt1 GND GND rppd w=11u l=3.6u  ; 11-unit emitter resistor, 0.1 V
xqt2 et VCS rt2 GND npn13G2 Nx=11
xrt2 rt2 GND GND rppd w=11u l=3.6u
xqt3 et VCS rt3 GND npn13G2 Nx=11
xrt3 rt3 GND GND rppd w=11u l=3.6u

* FOLLOWERS
* Pair B drives ilfd2 and pair A the detector. Both pairs are loaded alike to keep the ring
* symmetric.
xqf1 VCC b1 OP GND npn13G2 Nx=1     ; 400 uA into ilfd2's coupling capacitors
xqf2 VCC b2 ON GND npn13G2 Nx=1
xrc1 OP cs1 GND rppd w=1u l=2.6u    ; 750 ohm takes 0.3 V of the sink's VCE
xqs1 cs1 VCS rs1 GND npn13G2 Nx=4   ; 4 units: pole gm/C ~ 100 GHz into ~20 fF
xrs1 rs1 GND GND rppd w=4u l=3.6u
xrc2 ON cs2 GND rppd w=1u l=2.6u
xqs2 cs2 VCS rs2 GND npn13G2 Nx=4
xrs2 rs2 GND GND rppd w=4u l=3.6u
xqg1 VCC a1 DP GND npn13G2 Nx=1     ; 200 uA, the detector input is a few fF
xqg2 VCC a2 DN GND npn13G2 Nx=1
xrd1 DP ch1 GND rppd w=1u l=5.5u    ; 1.5 k takes 0.3 V of the sink's VCE
xqh1 ch1 VCS rh1 GND npn13G2 Nx=2
xrh1 rh1 GND GND rppd w=2u l=3.6u
xrd2 DN ch2 GND rppd w=1u l=5.5u
xqh2 ch2 VCS rh2 GND npn13G2 Nx=2
xrh2 rh2 GND GND rppd w=2u l=3.6u
.ends ilfd1
