.subckt outdrv VCC GND IP IN VCSO VBI OUTP OUTN

* INPUT COUPLING
* The bases sit on a local two-diode level, not on predrv's followers: DC-coupled, the
* follower and the pair stacked two VBE on the tail and left it 0.27 V (first cut, chain at
* ss_cold). The pair's emitters now sit one diode drop up, which tracks the pair's own VBE over
* temperature. Bases on VBI were tried first: its shunt regulator sagged by 84 mV under their
* base current (ss_hot, output path alone, schematic).
XCIP IP BP cap_cmim w=18u l=18u     ; ~0.5 pF against ~0.2 pF of base: 0.7 of the swing, still fully switching
XCIN IN BN cap_cmim w=18u l=18u     ; matched to XCIP
XCPP IP GND cparasitic c=10f        ; XCIP bottom plate, on predrv's follower
XCPN IN GND cparasitic c=10f        ; XCIN bottom plate
XRBP VBO BP GND rppd w=1u l=3.6u    ; 1 kohm: 0.5 ns with XCIP, so the bases recentre within the settling time
XRBN VBO BN GND rppd w=1u l=3.6u    ; matched to XRBP
XRVO VCC VBO GND rppd w=1u l=15.2u  ; 4 kohm: 140-280 uA into the diodes over the corners, well above the pair's base current
XQD1 VBO VBO D1 GND npn13G2 Nx=2    ; diode
XQD2 D1 D1 GND GND npn13G2 Nx=2     ; diode
XCVO VBO GND cap_cmim w=12u l=12u   ; ~216 fF: quiet level

* LOADS
XRCM VCC CM GND rppd w=20u l=4.7u   ; 65 ohm x 8 mA = 0.52 V: off device at 1.30 V at ff_cold (path alone, schematic)
XRTP CM OUTP GND rppd w=20u l=3.6u  ; 50 ohm back-termination, 20 um wide for 8 mA
XRTN CM OUTN GND rppd w=20u l=3.6u  ; matched to XRTP
XCOP OUTP GND cparasitic c=15f      ; wire to the pad
XCON OUTN GND cparasitic c=15f      ; wire to the pad

* PAIR
XQ1 OUTP BN E GND npn13G2 Nx=8      ; Nx=8: 0.5-1 mA a unit, low VBE for tail headroom
XQ2 OUTN BP E GND npn13G2 Nx=8      ; matched to XQ1
XCE E GND cparasitic c=10f          ; wire to the tail bank

* TAIL
* Eight 10-unit sources on the flat line VCSO give 8 mA over temperature.
XQT1 E VCSO ET1 GND npn13G2 Nx=10
XRT1 ET1 GND GND rppd w=10u l=3.6u
XQT2 E VCSO ET2 GND npn13G2 Nx=10
XRT2 ET2 GND GND rppd w=10u l=3.6u
XQT3 E VCSO ET3 GND npn13G2 Nx=10
XRT3 ET3 GND GND rppd w=10u l=3.6u
XQT4 E VCSO ET4 GND npn13G2 Nx=10
XRT4 ET4 GND GND rppd w=10u l=3.6u
XQT5 E VCSO ET5 GND npn13G2 Nx=10
XRT5 ET5 GND GND rppd w=10u l=3.6u
XQT6 E VCSO ET6 GND npn13G2 Nx=10
XRT6 ET6 GND GND rppd w=10u l=3.6u
XQT7 E VCSO ET7 GND npn13G2 Nx=10
XRT7 ET7 GND GND rppd w=10u l=3.6u
XQT8 E VCSO ET8 GND npn13G2 Nx=10
XRT8 ET8 GND GND rppd w=10u l=3.6u
.ends outdrv
