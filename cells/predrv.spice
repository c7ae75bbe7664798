* predrv: ONARD limiting pre-driver between ilfd4's followers and outdrv
* Ports: VCC GND IP IN VCSO OP ON
* Input: common mode VCC - 0.1 V - VBE, 40 to 400 mVpp differential at 3.5-4 GHz, from
* followers of ~100-500 ohm. A cascoded CML pair (1 mA, 450 ohm loads to VCC, DC gain ~8.7
* at 27 C) and two 1 mA emitter followers that drive outdrv's ~200 fF bases.
* The cascode holds the pair's VCE below 1.5 V (without it the off device would see
* 0.1 V + 2 VBE = 1.86 V at -40 C); the loads hang straight on VCC so that the followers
* leave outdrv's tail 0.22-0.35 V of VCE at ss, 2.3 V, -40 C (simulated; its current held). OP follows IP.
.subckt predrv VCC GND IP IN VCSO OP ON
* loads and cascode bias
XRLP VCC CP GND rppd w=2u l=3.2u   ; 450 ohm load: 0.45 V per side at full switching, gain ~8.7
XRLN VCC CN GND rppd w=2u l=3.2u   ; 450 ohm load, matched to XRLP
XCCP CP GND cparasitic c=5f        ; collector wire to follower base
XCCN CN GND cparasitic c=5f        ; collector wire to follower base
XRB VCC VB GND rppd w=1u l=7.5u    ; 2 kohm * 100 uA = 0.2 V: cascode bases at VCC - 0.2 V
XRBS VB BS GND rppd w=1u l=38u    ; 10 kohm * 100 uA = 1 V: splits the bias source's VCE below 1.5 V
XQB BS VCSO EB GND npn13G2 Nx=1    ; unit source for the cascode base line
XREB EB GND GND rppd w=1u l=3.6u   ; unit emitter resistor
XCB VB GND cap_cmim w=8u l=8u      ; ~100 fF, holds VB against the 2nd-harmonic common mode
XCBP VB GND cparasitic c=10f       ; cap_cmim bottom plate and wire
* cascode and pair
XQ3 CP VB KP GND npn13G2 Nx=2      ; cascode on XQ1, Nx=2 as the pair
XQ4 CN VB KN GND npn13G2 Nx=2      ; cascode on XQ2, matched to XQ3
XQ1 KP IN E GND npn13G2 Nx=2       ; IN high pulls CP low; Nx=2 for 0.5-1 mA
XQ2 KN IP E GND npn13G2 Nx=2       ; matched to XQ1
* tail: 10 unit sources from VCSO = 1 mA, temperature-flat
XQT E VCSO ET GND npn13G2 Nx=10    ; 10-unit source
XRT ET GND GND rppd w=10u l=3.6u   ; 10-unit emitter resistor, ~100 ohm
* followers to outdrv: 1 mA each keeps the falling slope (~5 V/ns into ~200 fF)
XQFP VCC CP OP GND npn13G2 Nx=4    ; follower, Nx=4: low VBE leaves outdrv tail headroom
XQFN VCC CN ON GND npn13G2 Nx=4    ; follower, matched to XQFP
XRSP OP SP GND rppd w=2u l=2u      ; 290 ohm * 1 mA: splits the sink's VCE below 1.5 V at 2.7 V
XRSN ON SN GND rppd w=2u l=2u      ; matched to XRSP
XQSP SP VCSO ESP GND npn13G2 Nx=10 ; 10-unit sink, 1 mA flat
XRESP ESP GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQSN SN VCSO ESN GND npn13G2 Nx=10 ; 10-unit sink, matched to XQSP
XRESN ESN GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XCOP OP GND cparasitic c=10f       ; wire to outdrv's base
XCON ON GND cparasitic c=10f       ; wire to outdrv's base
.ends predrv
