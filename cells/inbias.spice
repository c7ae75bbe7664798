.subckt inbias VCC GND VBI INP INN IJP IJN TEST FB2 FB1 FB0 BN2 BN1 BN0

* INPUT COUPLING
* A probe without bias-tee DC-terminates each pad in 50 ohm to ground; through the capacitors
* the injection bases stay on VBI (direct, the base resistors pulled 1.4 mA out of VBI).
XCIP INP IJP cap_cmim w=12u l=12u ; ~220 fF against ~25 fF of base: 0.9 of the pad swing
XCIN INN IJN cap_cmim w=12u l=12u ; matched to XCIP
XCBP INP GND cparasitic c=4f ; XCIP bottom plate, on the pad side where the coil absorbs it
XCBN INN GND cparasitic c=4f ; XCIN bottom plate
XRDP INP GND GND rppd w=0.5u l=9u ; ~5 kohm: DC level of the pad with an AC-coupled source
XRDN INN GND GND rppd w=0.5u l=9u ; matched to XRDP

* BASE RESISTORS
XRBP VBI IJP GND rppd w=0.5u l=3.6u ; ~2 kohm, narrow for < 1 fF on the 60 GHz node; < 10 mV at 4 uA
XRBN VBI IJN GND rppd w=0.5u l=3.6u ; matched to XRBP
XCWP IJP GND cparasitic c=2f ; wire from the switch to the injection base
XCWN IJN GND cparasitic c=2f ; mirror of XCWP

* TEST SWITCH
* TEST high ties IJP to IJN. The HV NMOS alone gets VCC - VBI = 0.8 V of gate drive at 2.3 V,
* under its body-raised threshold (19 Mohm at ss, 2.3 V, -40 C), so an HV PMOS with its gate
* on GND (VSG = VBI at every supply) carries the switch: 0.8-1.7 kohm over the corners, and
* about 7 fF a side with the switch off at 60 GHz (first-cut schematic).
XMTN IJP TESTI IJN GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small: ~1.1 fF a side, helps at tt and ff
XMTP IJP TESTB IJN VCC sg13_hv_pmos w=12u l=0.4u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u ; ~1.5 kohm on, ~5 fF a side off
XMPDT TEST VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA): open TEST is normal mode
XMI1N TESTB TEST GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; TESTB drives the PMOS gate
XMI1P TESTB TEST VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the NMOS width for a mid-rail trip point
XMI2N TESTI TESTB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; TESTI drives the NMOS gate
XMI2P TESTI TESTB VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMI1P

*---------------------------------------------------------------- band lines
XMPD2 FB2 VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open FB2 = 0
XMPD1 FB1 VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open FB1 = 0
XMPD0 FB0 VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open FB0 = 0
XMB2N BN2 FB2 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BN2 inverter: ~45 um of bank-switch gate in the four rings, static; BN high closes the switches
XMB2P BN2 FB2 VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width
XMB1N BN1 FB1 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BN1 inverter (half the load of BN2, same cell)
XMB1P BN1 FB1 VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width
XMB0N BN0 FB0 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BN0 inverter (a quarter of the load, same cell)
XMB0P BN0 FB0 VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width
.ends inbias
