* ilfd4: divide-by-2 stage 4, 7.1-8 GHz in, 3.56-4 GHz out. Same ring as ilfd1 without the
* band switches: it relies on its lock range (tens of percent in trial rings) to cover the
* spread of its own f0, which moves with the first stage's through the same process; the
* previous stage's followers drive the injection bases directly (DC ~ VCC - 0.2 V - VBE).
.subckt ilfd4 VCC GND IP IN VCS VBI BN2 BN1 OP ON
* --- ring loads: 4.0 k x 100 uA per pair: I*R = 400 mV
xra1 VCC a1 GND rppd w=1u l=15u   ; 4.0 k load
xra2 VCC a2 GND rppd w=1u l=15u   ; matched to xra1
xrb1 VCC b1 GND rppd w=1u l=15u   ; 4.0 k load, pair B
xrb2 VCC b2 GND rppd w=1u l=15u   ; matched to xrb1
* --- ring pairs: Nx=1, smallest device; 100 uA per pair
xqa1 a1 ba1 ea GND npn13G2 Nx=1     ; pair A, driven crossed from pair B
xqa2 a2 ba2 ea GND npn13G2 Nx=1     ; pair A
xqb1 b1 bb1 eb GND npn13G2 Nx=1     ; pair B, driven straight from pair A
xqb2 b2 bb2 eb GND npn13G2 Nx=1     ; pair B
* --- excess phase in every base (~4.2 k ohm), as in ilfd1
xr1 a1 bb1 GND rppd w=1u l=16u    ; A+ to B+
xr2 a2 bb2 GND rppd w=1u l=16u    ; A- to B-
xr3 b1 ba2 GND rppd w=1u l=16u    ; B+ to A- (the cross-over)
xr4 b2 ba1 GND rppd w=1u l=16u    ; B- to A+ (the cross-over)
* --- node capacitance that slows the ring to its band (the load resistor would grow too large)
xm1 a1 GND cap_cmim w=3.5u l=3.5u  ; ~19 fF
xm2 a2 GND cap_cmim w=3.5u l=3.5u  ; ~19 fF
xm3 b1 GND cap_cmim w=3.5u l=3.5u  ; ~19 fF
xm4 b2 GND cap_cmim w=3.5u l=3.5u  ; ~19 fF
* --- injection pair on the two ring tails; 200 uA tail = 2 units of VCS
xqi1 ea IP et GND npn13G2 Nx=1     ; injection, half the tail on average
xqi2 eb IN et GND npn13G2 Nx=1     ; matched to xqi1
xqt et VCS rt GND npn13G2 Nx=2      ; 2 units: 200 uA at 27 C, PTAT
xrt rt GND GND rppd w=2u l=3.6u     ; 2-unit emitter resistor (0.1 V)
* --- followers on pair B drive the next stage
xqf1 VCC b1 OP GND npn13G2 Nx=1     ; follower
xqf2 VCC b2 ON GND npn13G2 Nx=1     ; follower
xrc1 OP cs1 GND rppd w=1u l=11.3u   ; 3 kohm: 0.3 V of the sink's VCE (1.5 V at 2.5 V otherwise)
xqs1 cs1 VCS rs1 GND npn13G2 Nx=1   ; 1 unit: 100 uA
xrs1 rs1 GND GND rppd w=1u l=3.6u   ; 1-unit emitter resistor
xrc2 ON cs2 GND rppd w=1u l=11.3u   ; 3 kohm split, as xrc1
xqs2 cs2 VCS rs2 GND npn13G2 Nx=1   ; 1 unit: 100 uA
xrs2 rs2 GND GND rppd w=1u l=3.6u   ; 1-unit emitter resistor
* --- estimated wire loads
xw1 a1 GND cparasitic c=2f          ; ring wire
xw2 a2 GND cparasitic c=2f          ; ring wire
xw3 b1 GND cparasitic c=2f          ; ring wire
xw4 b2 GND cparasitic c=2f          ; ring wire
xw5 OP GND cparasitic c=5f         ; route to predrv
xw6 ON GND cparasitic c=5f         ; route to predrv
.ends ilfd4
