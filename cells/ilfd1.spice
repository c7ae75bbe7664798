* ilfd1: first divide-by-2, 57-64 GHz in, 28.5-32 GHz out. Two-pair npn13G2 ring with
* tail injection, excess phase in each cross-coupling, band-switched node capacitance.
* Design: f0 is set by the phase condition atan(w*R*C) + w*tau = 90 deg per pair, so the tail
* current sets gm*R (swing, lock range) but hardly f0; the band code switches MOS capacitance
* onto the ring collectors to move f0 (f16 from 67.8 GHz at code 0 to 57.2 GHz at code 7 at tt,
* runs/band, schematic).
* One ring pair with its loads, band capacitors and the excess-phase resistors on its outputs:
* the unit that benches/loopgain.sp breaks the loop around. ilfd1 uses two of them.

.subckt ilfd1 VCC GND INP INN VCS BN2 BN1 BN0 OP ON DP DN
* --- the ring: pair A drives pair B straight; pair B drives pair A crossed (the ring's inversion)
xa VCC GND ba1 ba2 a1 a2 bb1 bb2 ea BN2 BN1 BN0 ilfd1_half   ; pair A
xb VCC GND bb1 bb2 b1 b2 ba2 ba1 eb BN2 BN1 BN0 ilfd1_half   ; pair B, outputs crossed
* --- injection pair on the two ring tails; 1.2 mA tail = 12 units of VCS (two 6-unit halves)
xqi1 ea INP et GND npn13G2 Nx=2     ; Nx=2: 600 uA average, up to 1.2 mA when steered
xqi2 eb INN et GND npn13G2 Nx=2     ; matched to xqi1
xqt1 et VCS rt1 GND npn13G2 Nx=6    ; 6 units: 600 uA at 27 C, PTAT
xrt1 rt1 GND GND rppd w=6u l=3.6u   ; 6-unit emitter resistor (0.1 V)
xqt2 et VCS rt2 GND npn13G2 Nx=6    ; the other 6 units
xrt2 rt2 GND GND rppd w=6u l=3.6u   ; 6-unit emitter resistor (0.1 V)
* --- followers: pair B drives ilfd2 (OP/ON), pair A the detector (DP/DN); both phases loaded
*     alike keeps the ring symmetric
xqf1 VCC b1 OP GND npn13G2 Nx=1     ; follower, 400 uA
xqf2 VCC b2 ON GND npn13G2 Nx=1     ; follower, 400 uA
xrc1 OP cs1 GND rppd w=1u l=2.6u    ; 750 ohm: 0.3 V of the sink's VCE (1.5 V at 2.7 V otherwise)
xqs1 cs1 VCS rs1 GND npn13G2 Nx=4   ; 4 units: 400 uA, pole gm/C ~ 100 GHz into ~20 fF
xrs1 rs1 GND GND rppd w=4u l=3.6u   ; 4-unit emitter resistor
xrc2 ON cs2 GND rppd w=1u l=2.6u    ; 750 ohm split, as xrc1
xqs2 cs2 VCS rs2 GND npn13G2 Nx=4   ; 4 units
xrs2 rs2 GND GND rppd w=4u l=3.6u   ; 4-unit emitter resistor
xqg1 VCC a1 DP GND npn13G2 Nx=1     ; detector follower, 200 uA
xqg2 VCC a2 DN GND npn13G2 Nx=1     ; detector follower, 200 uA
xrd1 DP ch1 GND rppd w=1u l=5.5u    ; 1.5 kohm: 0.3 V of the sink's VCE
xqh1 ch1 VCS rh1 GND npn13G2 Nx=2   ; 2 units: the detector input is a few fF
xrh1 rh1 GND GND rppd w=2u l=3.6u   ; 2-unit emitter resistor
xrd2 DN ch2 GND rppd w=1u l=5.5u    ; 1.5 kohm split, as xrd1
xqh2 ch2 VCS rh2 GND npn13G2 Nx=2   ; 2 units
xrh2 rh2 GND GND rppd w=2u l=3.6u   ; 2-unit emitter resistor
* --- estimated wire loads: outputs ~80 um (to ilfd2) and ~40 um (to the detector)
xw5 OP GND cparasitic c=10f         ; route to ilfd2
xw6 ON GND cparasitic c=10f         ; route to ilfd2
xw7 DP GND cparasitic c=5f          ; route to the detector
xw8 DN GND cparasitic c=5f          ; route to the detector
.ends ilfd1
