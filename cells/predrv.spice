.subckt predrv VCC GND IP IN VCSO OP ON

* LOADS AND CASCODE BIAS
XRLP VCC CP GND rppd w=2u l=3.2u    ; 450 ohm: 0.45 V a side fully switched, gain ~8.7
XRLN VCC CN GND rppd w=2u l=3.2u    ; matched to XRLP
XCCP CP GND cparasitic c=5f         ; wire to the follower
XCCN CN GND cparasitic c=5f         ; wire to the follower
XRB VCC VB GND rppd w=1u l=7.5u     ; 2 kohm x 100 uA: cascode bases at VCC - 0.2 V
XRBS VB BS GND rppd w=1u l=45.9u    ; 12 kohm: source at VCE <= 1.35 V at ff_cold (10 kohm left 1.53 V)
XQB BS VCSO EB GND npn13G2 Nx=1     ; unit source, 100 uA flat
XREB EB GND GND rppd w=1u l=3.6u    ; unit emitter resistor
XCB VB GND cap_cmim w=8u l=8u       ; ~96 fF: holds VB against the 2nd-harmonic common mode
XCBP VB GND cparasitic c=10f        ; XCB bottom plate and wire

* CASCODED PAIR
* The cascode holds the pair's VCE under 1.5 V; without it the off device saw 1.86 V at -40 C.
XQ3 CP VB KP GND npn13G2 Nx=2       ; cascode on XQ1
XQ4 CN VB KN GND npn13G2 Nx=2       ; matched to XQ3
XQ1 KP IN E GND npn13G2 Nx=4        ; IN high pulls CP low; Nx=4 lowers VBE: tail 0.34 V at ss_cold (0.32 V with Nx=2)
XQ2 KN IP E GND npn13G2 Nx=4        ; matched to XQ1
XQT E VCSO ET GND npn13G2 Nx=10     ; 10-unit tail, 1 mA flat
XRT ET GND GND rppd w=10u l=3.6u    ; 10-unit emitter resistor

* FOLLOWERS
* 1 mA each keeps the falling edge at ~5 V/ns into outdrv's coupling capacitor and base.
XQFP VCC CP OP GND npn13G2 Nx=4     ; follower
XQFN VCC CN ON GND npn13G2 Nx=4     ; matched to XQFP
XRSP OP SP GND rppd w=2u l=3.2u     ; 450 ohm: sink under 1.43 V at 2.7 V and 125 C (290 ohm gave 1.57 V), over 0.41 V at ss_cold
XRSN ON SN GND rppd w=2u l=3.2u     ; matched to XRSP
XQSP SP VCSO ESP GND npn13G2 Nx=10  ; 10-unit sink, 1 mA flat
XRESP ESP GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQSN SN VCSO ESN GND npn13G2 Nx=10  ; matched to XQSP
XRESN ESN GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XCOP OP GND cparasitic c=10f        ; wire to outdrv
XCON ON GND cparasitic c=10f        ; wire to outdrv
.ends predrv
