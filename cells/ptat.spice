.subckt ptat VCC GND VCS VCSO VBI

*---------------------------------------------------------------- PTAT CORE
* Q1 against eight units of Q2 with R_PTAT in Q2's emitter: I = VT ln(8) / R_PTAT, 50 uA at
* 27 C. The HV PMOS mirror fingers are all 10u/2u (12.5 uA each) except XM4.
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

*---------------------------------------------------------------- START-UP
* MPU holds S high and MST pulls PG down until M7's sense current lifts D above MOF's
* threshold (0.7 V / 185 kohm, about 30 % of the nominal core current); MOF then grounds S.
XMPU S GND VCC VCC sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, ~2 uA: S follows VCC while the core is off
XMST PG S EST GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; injector: sinks from PG (HV: sees PG up to VCC)
XREST EST GND GND rppd w=1u l=18u ; ~5 kohm: limits the injected current to a few 100 uA
XM7 D PG VCC VCC sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one finger: 12.5 uA sense of the core current
XRSD D GND GND rppd w=0.5u l=360u ; ~185 kohm: D reaches MOF's threshold at ~30 % of the nominal sense current
XMOF S D GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shut-off: turns on near 0.7 V on D (30 % of nominal) and holds S (MST's gate) near ground; a MOS, since a saturated HBT at ~2 uA stalled the transient's first step

*---------------------------------------------------------------- VCS
* 2x the core current into a unit replica, buffered by a beta-helper follower
XM3 XS PG VCC VCC sg13_hv_pmos w=80u l=2u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u ; 8 fingers = 2x core = 100 uA reference
XCXS XS GND cap_cmim w=40u l=40u ; ~2.4 pF: dominant pole of the beta-helper loop
XQCS XS XS YS GND npn13G2 Nx=1 ; diode cascode: replica VCE ~ VBE instead of 2 VBE
XQRS YS VCS ERS GND npn13G2 Nx=1 ; unit replica transistor
XRRS ERS GND GND rppd w=1u l=3.6u ; unit replica resistor (the unit definition)
XQFS CFS XS VCS GND npn13G2 Nx=2 ; beta-helper follower: supplies up to ~100 uA of tail bases
XQDS VCC VCC CFS GND npn13G2 Nx=2 ; collector diode: VCE = VCC-VBE-VCS, <= 1.5 V at 2.7 V, 0.7 V at ss_hot
XRBS VCS GND GND rppd w=0.5u l=86u ; ~44 kohm bleed: 20 uA keeps the follower alive with no load
XCWS VCS GND cparasitic c=20f ; local wire of VCS

*---------------------------------------------------------------- VCSO
* 0.7x the core current (PTAT) plus 2 VBE/RA (CTAT) into a second replica; the slopes cancel
* near 27 C
* CTAT generator: QB drives RA with VBE(QA); I_ctat = VBE/RA, taken from QB's collector
XM5 NA PG VCC VCC sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 12.5 uA bias of QA
XQCA NA NA CA GND npn13G2 Nx=1 ; diode cascode: QA's VCE ~ VBE, also while the loop turns on (a resistor drops nothing then)
XQA CA BA GND GND npn13G2 Nx=1 ; VBE reference
XQB PC NA BA GND npn13G2 Nx=1 ; follower closing the VBE loop
XRA BA GND GND rppd w=1u l=87.5u ; RA ~22.7 kohm: VBE/RA ~33 uA CTAT (x2 = 67 uA into the replica)
XMC PC PC VCC VCC sg13_hv_pmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; CTAT mirror input, 4 fingers: a low VSG leaves QB 0.42 V of VCE at ss/2.3 V/-40 C (2 fingers left 0.28)
XMD XO PC VCC VCC sg13_hv_pmos w=80u l=2u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u ; 8 fingers: 2x CTAT into the VCSO replica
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
* Shunt regulator: VBI = VBE (1 + R1/R2) + I_k R1 with a PTAT I_k, so the slopes cancel. An npn
* follower can't give 1.5 V at 2.3 V and -40 C (its base would need about 2.4 V).
XM6 VBI PG VCC VCC sg13_hv_pmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; 4 fingers = 50 uA feed of the shunt
XQSH CSH BS GND GND npn13G2 Nx=1 ; shunt transistor, ~28 uA at 27 C (50 uA feed less R1's 22 uA)
XRSH VBI CSH GND rppd w=0.5u l=20u ; ~10 kohm: takes 0.15-0.3 V of QSH's VCE, which was VBI itself (1.52 V in a mismatch sample at tt)
XR1 VBI BS GND rppd w=0.5u l=63u ; R1 ~32 kohm: carries I_k + VBE/R2
XR2 BS GND GND rppd w=0.5u l=155u ; R2 ~80 kohm: VBE multiplier k = 1 + R1/R2 ~1.41
XQK BS VB EK GND npn13G2 Nx=1 ; PTAT sink: base on the core's VB
XRK EK GND GND rppd w=1u l=10.8u ; RK ~2.9 kohm: I_k ~ VT*ln(50/12.5)/RK = 12.5 uA
XCVB VBI GND cap_cmim w=30u l=30u ; ~1.4 pF: holds VBI at RF and compensates the shunt
XCWB VBI GND cparasitic c=20f ; local wire of VBI
.ends ptat
