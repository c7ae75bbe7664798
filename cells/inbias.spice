* inbias -- injection-base bias, TEST switch and band-line inverters of ONARD
* (IHP SG13G2, ngspice 45)
*
* Ports: VCC GND VBI INP INN TEST FB2 FB1 FB0 BN2 BN1 BN0
*   VBI       : DC level from ptat (~1.5 V, low impedance)
*   INP, INN  : injection bases of the first ring (npn13G2 Nx=2, a few uA of base current)
*   TEST      : CMOS 0/VCC, high = test mode: INP and INN tied together (both stay at VBI)
*   FB2..FB0  : CMOS 0/VCC band bits, static
*   BN2..BN0  : NOT FB2..FB0, drive the HV-PMOS band switches of the first ring
*
* TEST switch: a transmission gate.  The HV NMOS alone gets only VCC - VBI = 0.8 V of gate
* drive at 2.3 V, less than its body-raised threshold (source at 1.5 V, body at GND): at
* ss/2.3 V/-40 C a 2u/0.45u NMOS measured 19 Mohm.  The HV PMOS (gate to GND) sees
* VSG = VBI = 1.5 V at every supply and carries the switch; the NMOS helps at tt and ff.
* Switch on-resistance (INP to INN, pre-layout models): 1.3 kohm at tt, 1.7 kohm at
* ss/2.3 V/125 C, 1.6 kohm at ss/2.3 V/-40 C, 0.8 kohm at ff/2.7 V/-40 C.
* Capacitance of one side with the switch off, at 60 GHz, including its base resistor and
* 2 fF of local wire: 7.2 fF at tt, 7.6 fF at ss/-40 C and ss/125 C, 6.9 fF at ff/-40 C.
* Every input pin has a weak HV-NMOS pull-down (2 uA at 2.5 V, tt), so an open pin reads 0.

.subckt inbias VCC GND VBI INP INN IJP IJN TEST FB2 FB1 FB0 BN2 BN1 BN0

*---------------------------------------------------------------- input coupling
XCIP INP IJP cap_cmim w=12u l=12u ; ~220 fF: pads may be DC-terminated to ground, the bases stay at VBI
XCIN INN IJN cap_cmim w=12u l=12u ; matched to XCIP
XCBP INP GND cparasitic c=4f ; XCIP bottom plate
XCBN INN GND cparasitic c=4f ; XCIN bottom plate
XRDP INP GND GND rppd w=0.5u l=9u ; ~5 kohm: DC level of the pad side
XRDN INN GND GND rppd w=0.5u l=9u ; matched to XRDP

*---------------------------------------------------------------- base resistors
XRBP VBI IJP GND rppd w=0.5u l=3.6u ; ~2.0 kohm, narrow for < 1 fF on the 60 GHz node; drops < 10 mV at 4 uA
XRBN VBI IJN GND rppd w=0.5u l=3.6u ; ~2.0 kohm, matched to XRBP (separate instance)
XCWP IJP GND cparasitic c=2f ; local wire from the switch to the injection base
XCWN IJN GND cparasitic c=2f ; local wire, mirror of XCWP

*---------------------------------------------------------------- TEST switch
XMTN IJP TESTI IJN GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small: ~1.1 fF a side, ~10 kohm on at tt
XMTP IJP TESTB IJN VCC sg13_hv_pmos w=12u l=0.4u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u ; ~1.5 kohm on (VSG = VBI), ~5 fF a side off
XMPDT TEST VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open TEST = normal mode
XMI1N TESTB TEST GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter 1: TESTB drives the PMOS gate
XMI1P TESTB TEST VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width for a mid-rail trip point
XMI2N TESTI TESTB GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; inverter 2: TESTI drives the NMOS gate
XMI2P TESTI TESTB VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same sizes as inverter 1

*---------------------------------------------------------------- band lines
XMPD2 FB2 VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open FB2 = 0
XMPD1 FB1 VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open FB1 = 0
XMPD0 FB0 VCC GND GND sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-down (2 uA), open FB0 = 0
XMB2N BN2 FB2 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BN2 inverter: ~40 um of band-PMOS gate, static
XMB2P BN2 FB2 VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width
XMB1N BN1 FB1 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BN1 inverter (half the load of BN2, same cell)
XMB1P BN1 FB1 VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width
XMB0N BN0 FB0 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; BN0 inverter (a quarter of the load, same cell)
XMB0P BN0 FB0 VCC VCC sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS 2x NMOS width
.ends inbias
