* detector: ONARD first-ring oscillation detector
* Ports: VCC GND IP IN VCS DET
* IP/IN: ilfd1's follower outputs, 24-36 GHz, 60-300 mVpp differential. Their DC level does
* not matter: the rectifier pair (Q1, Q2) takes the swing through coupling capacitors and
* sits on the same bias line VBD as the no-swing replica (Q3, Q4), each base through its
* own 10 kohm, so with no swing (ring tail off, IP = IN at any level) both halves carry
* the same current. Rectifier and replica share one tail and a hold capacitor on the
* emitters; the swing raises the rectifier's mean current by I*x^2/8 (x = peak per side
* over VT), read at the collectors (gain ~20), then one gain pair (~11) and a follower.
* DET rises with swing. Raw rectified step at 60 mVpp, 27 C: ~1.7 uA per side.
.subckt detector VCC GND IP IN VCS VCSO DET
* weak DC paths: keep IP/IN defined when ilfd1's followers are off
XRWP IP GND GND rppd w=0.5u l=96u   ; ~50 kohm: ~28 uA from the follower when on
XRWN IN GND GND rppd w=0.5u l=96u   ; matched to XRWP
* coupling: bottom plate toward the driven input, top plate on the base
XCCP BP IP cap_cmim w=6u l=6u       ; ~54 fF: 0.85 of the swing across Q1's ~10 fF input
XCCN BN IN cap_cmim w=6u l=6u       ; matched to XCCP
XCPP IP GND cparasitic c=5f         ; XCCP bottom plate and wire, seen by the follower
XCPN IN GND cparasitic c=5f         ; XCCN bottom plate and wire
* bias line VBD = VCC - 0.7 V (PTAT drop), one unit source
XRBD VCC VBD GND rppd w=1u l=26.7u  ; 7 kohm * 100 uA = 0.7 V: rectifier VCE ~ VBE + 0.2 V
XRBS VBD BS GND rppd w=1u l=38u     ; 10 kohm: splits the bias source's VCE below 1.5 V
XQBD BS VCS EBD GND npn13G2 Nx=1    ; unit source, 100 uA PTAT
XREBD EBD GND GND rppd w=1u l=3.6u  ; unit emitter resistor
XCBD VBD GND cap_cmim w=8u l=8u     ; ~96 fF, quiet bias line
* base resistors, four matched: equal base-current drops on rectifier and replica
XRB1 VBD BP GND rppd w=1u l=38u     ; 10 kohm: high-pass with XCCP at ~0.3 GHz
XRB2 VBD BN GND rppd w=1u l=38u     ; matched
XRB3 VBD BR3 GND rppd w=1u l=38u    ; matched, replica
XRB4 VBD BR4 GND rppd w=1u l=38u    ; matched, replica
* rectifier and replica, four matched unit devices on one tail
XQ1 C1 BP E0 GND npn13G2 Nx=1       ; rectifier, 25 uA
XQ2 C1 BN E0 GND npn13G2 Nx=1       ; rectifier, matched
XQ3 C2 BR3 E0 GND npn13G2 Nx=1      ; replica, matched
XQ4 C2 BR4 E0 GND npn13G2 Nx=1      ; replica, matched
XCE0 E0 GND cap_cmim w=12u l=12u    ; ~216 fF holds the emitters over the RF period (1/gm ~ 260 ohm)
XCE0P E0 GND cparasitic c=20f       ; bottom plate
XQT0 E0 VCS ET0 GND npn13G2 Nx=1    ; unit tail, 100 uA PTAT
XRT0 ET0 GND GND rppd w=1u l=3.6u   ; unit emitter resistor
XRL1 VCC C1 GND rppd w=1u l=38u     ; 10 kohm: 0.5 V drop, gain ~19 on the raw step
XRL2 VCC C2 GND rppd w=1u l=38u     ; matched
XCL1 C1 GND cap_cmim w=5u l=5u      ; ~38 fF: filters the 2nd-harmonic ripple, ~0.5 ns with XRL1
XCL2 C2 GND cap_cmim w=5u l=5u      ; matched
XCL1P C1 GND cparasitic c=8f        ; bottom plate
XCL2P C2 GND cparasitic c=8f        ; bottom plate
* gain pair: single-ended out on Q5's collector (rises with swing)
XQ5 C3 C1 E1 GND npn13G2 Nx=1       ; gain pair, 50 uA
XQ6 VCC C2 E1 GND npn13G2 Nx=1      ; matched; collector to VCC, never saturates
XRS1 E1 S1 GND rppd w=1u l=10.2u    ; 2.7 kohm: splits the tail's VCE below 1.5 V when C2 rises to VCC (2.7 V, -40 C)
XQT1 S1 VCS ET1 GND npn13G2 Nx=1    ; unit tail, 100 uA PTAT
XRT1 ET1 GND GND rppd w=1u l=3.6u   ; unit emitter resistor
XRL3 VCC C3 GND rppd w=1u l=45.9u   ; 12 kohm: 0.6 V range, gain ~11
XCL3 C3 GND cparasitic c=5f         ; wire to the follower
* output follower into 1 Mohm || 10 pF, resistive pull-down: a PTAT sink with a VCE split
* could not hold 0.3 V < VCE < 1.5 V both at 125 C (low DET) and at 2.7 V, -40 C (high DET)
XQ7 VCC C3 DET GND npn13G2 Nx=1     ; follower, 1/gm ~ 90 ohm at ~0.3 mA
XRPD DET GND GND rppd w=1u l=15.2u  ; 4 kohm pull-down: 0.2-0.45 mA over DET's range
XCDET DET GND cparasitic c=20f      ; wire to the pad
.ends detector
