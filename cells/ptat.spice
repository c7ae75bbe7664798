* ptat -- delta-VBE PTAT bias generator of ONARD (IHP SG13G2, ngspice 45)
*
* Ports: VCC GND VCS VCSO VBI
*   VCS  : PTAT base line of the ring tails. A unit source (npn13G2 Nx=1, emitter to GND
*          through rppd w=1u l=3.6u) carries 100 uA at 27 C, proportional to T.
*   VCSO : the same unit definition, 100 uA flat over temperature (predrv, outdrv).
*   VBI  : DC level of the injection bases, about 1.5 V, flat over temperature and supply.
*
* Core: Q1 (Nx=1, diode) against Q2 (eight Nx=1 instances) with R_PTAT in Q2's emitter;
* an HV-PMOS mirror (L = 2 um, 12.5 uA a 10 um finger) forces equal currents, so
* I_core ~ VT*ln(8)/R_PTAT = 50 uA at 27 C.  The mirror outputs on the core's gate line PG
* are whole numbers of the same 10u/2u finger, except XM4 (2 x 14u), which sets VCSO's slope.
* VCS : 2x I_core into a unit replica (QRS + RRS), buffered by a beta-helper follower QFS.
* VCSO: 0.7x I_core (PTAT, 35 uA) + 2 VBE/RA (CTAT, 67 uA, from QA/QB/RA, mirrored 1:2) into a
*       second unit replica, buffered by QFO.  The two slopes cancel near 27 C.
* VBI : shunt regulator QSH: VBI = VBE*(1+R1/R2) + I_k*R1, where I_k is a PTAT current
*       VT*ln(4)/RK; the CTAT and PTAT parts cancel.  An npn follower cannot give 1.5 V at
*       2.3 V and -40 C (its base would need ~2.4 V), hence the shunt.  Its output
*       resistance is ~2.5 kohm (a 20 uA load step moved VBI by 50 mV at tt); the injection
*       bases draw a few uA, so VBI moves < 10 mV under them.
* Start-up: MPU pulls S high, MST (HV NMOS) then sinks current from PG; once the core runs,
*       M7's current lifts D above MOF's threshold, MOF pulls S to ground and MST is off.  By
*       hand: 0.7 V / 185 kohm = 3.8 uA of M7's 12.5 uA, about 30 % of the nominal core current
*       (the threshold itself was not simulated).
* HBT VCE is kept at or below 1.5 V at 2.7 V: RSP splits Q2's VCE, diode cascodes QCS/QCO
*       sit over the replicas, diodes QDS/QDO drop the followers' collectors, and diode QCA
*       splits QA's VCE (largest at ff/2.7 V/-40 C: Q2 1.44 V, the followers 0.97 V).
* Each beta-helper loop takes its dominant pole from a cap_cmim on the replica's collector
* (XS, XO); VBI's shunt loop from the cap on VBI.
* Operating point with ~300 unit loads on VCS and ~90 on VCSO (ngspice, schematic):
*   unit on VCS 99.9 uA (tt), 70.5 (ss/2.3 V/-40 C), 119.8 (ss/2.3 V/125 C), 85.7 (ff/2.7 V/-40 C)
*   unit on VCSO 99.7 uA (tt); tt at 2.5 V: 98.7 / 99.7 / 100.5 uA at -40 / 27 / 125 C
*   (ss/-40 C 89.9, ss/125 C 91.6, ff/-40 C 109.4: it follows 1/R of the rppd corner)
*   VBI 1.477 V (tt), 1.476 (ss/-40 C), 1.497 (ss/125 C), 1.463 (ff/-40 C)
*   supply current 0.50 mA at tt with those loads (0.39 to 0.64 mA over the corners)

.subckt ptat VCC GND VCS VCSO VBI

*---------------------------------------------------------------- PTAT core
* HV-PMOS mirror: four 10u/2u fingers for 50 uA (Vov ~0.3 V); L = 2 um for output resistance
XM1 PG PG VCC VCC sg13_hv_pmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; diode side, carries Q2's current
XM2 VB PG VCC VCC sg13_hv_pmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; same 4 fingers as XM1: feeds Q1 (1:1)
XRSP PG C2 GND rppd w=1u l=22u ; ~5.7 kohm: 0.29 V at 50 uA keeps Q2's VCE at 1.44 V at 2.7 V, -40 C
XQ1 VB VB GND GND npn13G2 Nx=1 ; unit density reference, diode
XQ2A C2 VB E2 GND npn13G2 Nx=1 ; Q2 = 8 separate unit emitters (ratio 8 gives VT*ln8 = 54 mV)
XQ2B C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 2 of 8
XQ2C C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 3 of 8
XQ2D C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 4 of 8
XQ2E C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 5 of 8
XQ2F C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 6 of 8
XQ2G C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 7 of 8
XQ2H C2 VB E2 GND npn13G2 Nx=1 ; Q2 unit 8 of 8
XRPT E2 GND GND rppd w=2u l=8.45u ; R_PTAT ~1.13 kohm: 50 uA in Q2 at 27 C (set so that a VCS unit carries 100 uA)

*---------------------------------------------------------------- start-up
XMPU S GND VCC VCC sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, ~2 uA: S follows VCC while the core is off
XMST PG S EST GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; injector: sinks from PG (HV: sees PG up to VCC)
XREST EST GND GND rppd w=1u l=18u ; ~5 kohm: limits the injected current to a few 100 uA
XM7 D PG VCC VCC sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one finger: 12.5 uA sense of the core current
XRSD D GND GND rppd w=0.5u l=360u ; ~185 kohm: D reaches MOF's threshold at ~30 % of the nominal sense current
XMOF S D GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shut-off: turns on near 0.7 V on D (30 % of nominal) and holds S (MST's gate) near ground; a MOS, since a saturated HBT at ~2 uA stalled the transient's first step

*---------------------------------------------------------------- VCS (PTAT)
XM3 XS PG VCC VCC sg13_hv_pmos w=80u l=2u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u ; 8 fingers = 2x core = 100 uA reference
XCXS XS GND cap_cmim w=40u l=40u ; ~2.4 pF: dominant pole of the beta-helper loop
XQCS XS XS YS GND npn13G2 Nx=1 ; diode cascode: replica VCE ~ VBE instead of 2 VBE
XQRS YS VCS ERS GND npn13G2 Nx=1 ; unit replica transistor
XRRS ERS GND GND rppd w=1u l=3.6u ; unit replica resistor (the unit definition)
XQFS CFS XS VCS GND npn13G2 Nx=2 ; beta-helper follower: supplies up to ~100 uA of tail bases
XQDS VCC VCC CFS GND npn13G2 Nx=2 ; collector diode: VCE = VCC-VBE-VCS, <= 1.5 V at 2.7 V, 0.7 V at ss_hot
XRBS VCS GND GND rppd w=0.5u l=86u ; ~44 kohm bleed: 20 uA keeps the follower alive with no load
XCWS VCS GND cparasitic c=20f ; local wire of VCS

*---------------------------------------------------------------- VCSO (temperature-flat)
* CTAT generator: QB drives RA with VBE(QA); I_ctat = VBE/RA, taken from QB's collector
XM5 NA PG VCC VCC sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 12.5 uA bias of QA
XQCA NA NA CA GND npn13G2 Nx=1 ; diode cascode: QA's VCE ~ VBE, also while the loop turns on (a resistor drops nothing then)
XQA CA BA GND GND npn13G2 Nx=1 ; VBE reference
XQB PC NA BA GND npn13G2 Nx=1 ; follower closing the VBE loop
XRA BA GND GND rppd w=1u l=87.5u ; RA ~22.7 kohm: VBE/RA ~33 uA CTAT (x2 = 67 uA into the replica)
XMC PC PC VCC VCC sg13_hv_pmos w=20u l=2u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u ; CTAT mirror input, 2 fingers
XMD XO PC VCC VCC sg13_hv_pmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; 2x CTAT into the VCSO replica
XM4 XO PG VCC VCC sg13_hv_pmos w=28u l=2u ng=2 as=7.42p ad=7.42p ps=43.06u pd=43.06u ; 0.7x core = 35 uA PTAT part (ratio set for a flat VCSO)
XCXO XO GND cap_cmim w=40u l=40u ; ~2.4 pF: dominant pole of the VCSO beta-helper loop
XQCO XO XO YO GND npn13G2 Nx=1 ; diode cascode over the VCSO replica
XQRO YO VCSO ERO GND npn13G2 Nx=1 ; unit replica transistor
XRRO ERO GND GND rppd w=1u l=3.6u ; unit replica resistor
XQFO CFO XO VCSO GND npn13G2 Nx=1 ; beta-helper follower: ~90 unit bases, <= 25 uA
XQDO VCC VCC CFO GND npn13G2 Nx=1 ; diode in the follower's collector: splits its VCE
XRBO VCSO GND GND rppd w=0.5u l=86u ; ~44 kohm bleed: 20 uA
XCWO VCSO GND cparasitic c=20f ; local wire of VCSO

*---------------------------------------------------------------- VBI
XM6 VBI PG VCC VCC sg13_hv_pmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; 4 fingers = 50 uA feed of the shunt
XQSH VBI BS GND GND npn13G2 Nx=1 ; shunt transistor, ~28 uA at 27 C (50 uA feed less R1's 22 uA)
XR1 VBI BS GND rppd w=0.5u l=63u ; R1 ~32 kohm: carries I_k + VBE/R2
XR2 BS GND GND rppd w=0.5u l=155u ; R2 ~80 kohm: VBE multiplier k = 1 + R1/R2 ~1.41
XQK BS VB EK GND npn13G2 Nx=1 ; PTAT sink: base on the core's VB
XRK EK GND GND rppd w=1u l=10.8u ; RK ~2.9 kohm: I_k ~ VT*ln(50/12.5)/RK = 12.5 uA
XCVB VBI GND cap_cmim w=30u l=30u ; ~1.4 pF: holds VBI at RF and compensates the shunt
XCWB VBI GND cparasitic c=20f ; local wire of VBI
.ends ptat
