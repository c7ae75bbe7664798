.subckt detector VCC GND IP IN VCS VCSO DET

* INPUT COUPLING
* The limiter takes the ring's swing through MIM capacitors, so the input level does not matter
* and the ring's tail can be off without moving the detector's bias.
XRWP IP GND GND rppd w=0.5u l=96u    ; ~50 kohm: keeps IP defined when ilfd1's followers are off
XRWN IN GND GND rppd w=0.5u l=96u    ; matched to XRWP
XCCP BP IP cap_cmim w=7u l=7u        ; ~75 fF, several times the limiter's base
XCCN BN IN cap_cmim w=7u l=7u        ; matched to XCCP
XCPP IP GND cparasitic c=4f          ; XCCP bottom plate and wire
XCPN IN GND cparasitic c=4f          ; XCCN bottom plate and wire

* BIAS LINE VBD = VCC - 0.35 V
* A flat unit through rppd gives a drop that tracks the corner (VCSO follows 1/R of the rppd).
XRBD VCC VBD GND rppd w=1u l=13.3u   ; 3.5 kohm x 100 uA: limiter's off device at VCE = 0.35 V + VBE
XRBS VBD BS GND rppd w=1u l=42.3u    ; 11 kohm: 1.1 V of the source's VCE, 0.8-1.2 V left at every corner
XQBD BS VCSO EBD GND npn13G2 Nx=1    ; unit source, 100 uA flat
XREBD EBD GND GND rppd w=1u l=3.6u   ; unit emitter resistor
XCBD VBD GND cap_cmim w=8u l=8u      ; ~96 fF: quiet line
XRB1 VBD BP GND rppd w=1u l=38u      ; 10 kohm: high-pass with XCCP near 0.2 GHz
XRB2 VBD BN GND rppd w=1u l=38u      ; matched to XRB1

* LIMITER
* Two CML stages on PTAT tails, so gm*R holds over temperature; one stage had a gain of only
* 2.3 at 30 GHz (AC run at tt, schematic). Fully switched, stage 2 swings I*R = 0.4 V a side
* whatever the ring gives, so the rectified step below is set by a current.
* Each stage has split tails with a bypassed resistor between the emitters, so its gain at DC
* is ~0.9 and the stages' VBE offsets reach the rectifier unamplified. With a DC gain of ~20
* they unbalanced the rectifier with the ring off (one of six samples at tt fell to 46 mV,
* benches/detector.sp, schematic).
XQL1 LN1 BP EL1A GND npn13G2 Nx=1   ; stage 1 pair, 0.5 mA a side
XQL2 LP1 BN EL1B GND npn13G2 Nx=1   ; matched to XQL1
XRLP1 VCC LP1 GND rppd w=2u l=2.8u  ; 400 ohm load
XRLN1 VCC LN1 GND rppd w=2u l=2.8u  ; matched to XRLP1
XRD1 EL1A EL1B GND rppd w=1u l=2.8u  ; 800 ohm: DC gain 400/(400 + 52) ~ 0.9
XCD1A EL1A EL1B cap_cmim w=12u l=12u ; 2 x 216 fF, opposite plates: 12 ohm at 30 GHz, zero near 0.5 GHz
XCD1B EL1B EL1A cap_cmim w=12u l=12u ; pair of XCD1A, balances the bottom plates
XCD1P EL1A GND cparasitic c=4f      ; XCD1A bottom plate
XCD1N EL1B GND cparasitic c=4f      ; XCD1B bottom plate
XRS1A EL1A S1A GND rppd w=2u l=2.8u ; 400 ohm: 0.2 V off the tail's VCE, which reached 1.4 V at ff_cold
XQT1A S1A VCS ET1A GND npn13G2 Nx=5 ; 5-unit tail, 0.5 mA at 27 C
XRT1A ET1A GND GND rppd w=5u l=3.6u ; 5-unit emitter resistor
XRS1B EL1B S1B GND rppd w=2u l=2.8u ; matched to XRS1A
XQT1B S1B VCS ET1B GND npn13G2 Nx=5 ; matched to XQT1A
XRT1B ET1B GND GND rppd w=5u l=3.6u ; 5-unit emitter resistor
XCLP1 LP1 GND cparasitic c=3f       ; wire to stage 2
XCLN1 LN1 GND cparasitic c=3f       ; wire to stage 2
XQM1 LN LP1 EMA GND npn13G2 Nx=1    ; stage 2 pair, DC-coupled: emitters at VCC - 0.2 V - VBE
XQM2 LP LN1 EMB GND npn13G2 Nx=1    ; matched to XQM1
XRLP VCC LP GND rppd w=2u l=2.8u    ; 400 ohm load
XRLN VCC LN GND rppd w=2u l=2.8u    ; matched to XRLP
XRD2 EMA EMB GND rppd w=1u l=2.8u    ; 800 ohm, as XRD1
XCD2A EMA EMB cap_cmim w=12u l=12u  ; as XCD1A
XCD2B EMB EMA cap_cmim w=12u l=12u  ; as XCD1B
XCD2P EMA GND cparasitic c=4f       ; XCD2A bottom plate
XCD2N EMB GND cparasitic c=4f       ; XCD2B bottom plate
XRSMA EMA SMA GND rppd w=2u l=5.9u  ; 800 ohm: 0.4 V off the tail's VCE (1.42 V at ff_cold with 0.3 V)
XQTMA SMA VCS ETMA GND npn13G2 Nx=5 ; 5-unit tail, 0.5 mA at 27 C
XRTMA ETMA GND GND rppd w=5u l=3.6u ; 5-unit emitter resistor
XRSMB EMB SMB GND rppd w=2u l=5.9u  ; matched to XRSMA
XQTMB SMB VCS ETMB GND npn13G2 Nx=5 ; matched to XQTMA
XRTMB ETMB GND GND rppd w=5u l=3.6u ; 5-unit emitter resistor
XCLP LP GND cparasitic c=4f         ; wire to the rectifier
XCLN LN GND cparasitic c=4f         ; wire to the rectifier

* RECTIFIER AGAINST A REPLICA
* Four rectifier and four replica devices share one tail and a hold capacitor. The replica
* sits on the limiter's output common mode LM, which does not move with the swing.
* Budget at ss_cold, the detector alone driven with 190 mVpp at 30 GHz (schematic): the
* limiter gives 380 mVpp and the emitters rise by 44 mV. That exceeds 3 sigma of the offset
* (3 x 1.4 mV at -40 C, from 10 % area sigma per device and four devices a group) plus the
* wanted 300 mV over the gain after the rectifier (R_out * I_tail / 4 VT = 9.5, so 32 mV).
* The limiter's own offset (about 12 mV at LP - LN in the worst of six samples) moves the
* rectifier only to second order.
XRMP LP LM GND rppd w=1u l=19u       ; 5 kohm: LM is the mean of LP and LN
XRMN LN LM GND rppd w=1u l=19u       ; matched to XRMP
XCM LM GND cap_cmim w=8u l=8u        ; ~96 fF: removes the 2nd-harmonic common mode from LM
XQ1A VCC LP E GND npn13G2 Nx=1       ; rectifier, LP side
XQ1B VCC LP E GND npn13G2 Nx=1       ; rectifier, LP side
XQ2A VCC LN E GND npn13G2 Nx=1       ; rectifier, LN side
XQ2B VCC LN E GND npn13G2 Nx=1       ; rectifier, LN side
XQ3A CR LM E GND npn13G2 Nx=1        ; replica
XQ3B CR LM E GND npn13G2 Nx=1        ; replica
XQ3C CR LM E GND npn13G2 Nx=1        ; replica
XQ3D CR LM E GND npn13G2 Nx=1        ; replica
XCE E GND cap_cmim w=12u l=12u       ; ~216 fF: holds the emitters over the ring period
XCEP E GND cparasitic c=5f           ; XCE bottom plate
XRSR E SR GND rppd w=1u l=7.5u       ; 2 kohm: 0.4 V off the tail's VCE, <= 1.3 V at ff_cold
XQTR SR VCSO ETR GND npn13G2 Nx=2    ; 2-unit tail, 200 uA flat
XRTR ETR GND GND rppd w=2u l=3.6u    ; 2-unit emitter resistor

* OUTPUT
* The replica's half of the tail (100 uA) drops 0.4 V with the ring off and nearly nothing
* with it running. DET = CR - VBE sits at VCC - 1.25 V with the ring off at ss_cold
* (benches/detector.sp, schematic), so the follower stays under 1.5 V.
XRO VCC CR GND rppd w=1u l=15.2u     ; 4 kohm: 0.4 V step
XCR CR GND cap_cmim w=5u l=5u        ; ~38 fF: filters the replica's ripple, 0.15 ns with XRO
XQF VCC CR DET GND npn13G2 Nx=1      ; follower: pulls DET up fast into the pad's 10 pF
XRPD DET GND GND rppd w=1u l=38u     ; 10 kohm pull-down, 100-200 uA
XCDET DET GND cparasitic c=20f       ; wire to the pad
.ends detector
