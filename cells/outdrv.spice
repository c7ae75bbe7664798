* outdrv: ONARD output driver, CML pair into 50 ohm back-terminations
* Ports: VCC GND IP IN VCSO OUTP OUTN
* IP/IN come from predrv's emitter followers (high level VCC - VBE, ~0.45 V swing per side);
* OUTP follows IP. Full switching gives 50 ohm * I_tail = 0.40 Vpp differential into the
* 100 ohm external load (plus 100 fF per side).
* The shared common-mode resistor XRCM holds the off device's VCE <= 1.45 V at 2.7 V, -40 C.
.subckt outdrv VCC GND IP IN VCSO VBI OUTP OUTN
* common-mode drop: 65 ohm * 8 mA = 0.52 V keeps the off device at <= 1.45 V (45 ohm gave 1.60 V at ff_cold)
XRCM VCC CM GND rppd w=20u l=4.7u  ; 65 ohm, 20 um wide for 8 mA
* back-terminations, matched pair
XRTP CM OUTP GND rppd w=20u l=3.6u ; 50 ohm back-termination, 20 um wide for up to 8 mA
XRTN CM OUTN GND rppd w=20u l=3.6u ; 50 ohm back-termination, matched to XRTP
* switching pair
XQ1 OUTP IN E GND npn13G2 Nx=8     ; IN high pulls OUTP low; Nx=8 (1 mA/Nx) lowers VBE for tail headroom at 2.3 V, -40 C
XQ2 OUTN IP E GND npn13G2 Nx=8     ; matched to XQ1
XCE E GND cparasitic c=10f         ; emitter node wire load (pair to tail bank)
XCOP OUTP GND cparasitic c=15f     ; collector wire load to the pad
XCON OUTN GND cparasitic c=15f     ; collector wire load to the pad
* tail: 80 unit sources from VCSO (temperature-flat), 8 x (Nx=10, 100 ohm) = 8.0 mA
XQT1 E VCSO ET1 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT1 ET1 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor, ~100 ohm
XQT2 E VCSO ET2 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT2 ET2 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQT3 E VCSO ET3 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT3 ET3 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQT4 E VCSO ET4 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT4 ET4 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQT5 E VCSO ET5 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT5 ET5 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQT6 E VCSO ET6 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT6 ET6 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQT7 E VCSO ET7 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT7 ET7 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
XQT8 E VCSO ET8 GND npn13G2 Nx=10  ; 10-unit source, 1 mA flat
XRT8 ET8 GND GND rppd w=10u l=3.6u ; 10-unit emitter resistor
.ends outdrv
