.subckt ilfd2 VCC GND IP IN VCS VBI BN2 BN1 OP ON

* INPUT COUPLING
xcc1 injp IP cap_cmim w=8u l=8u     ; ~100 fF against ~12 fF of base: 0.9 of the swing reaches it
xcc2 injn IN cap_cmim w=8u l=8u     ; matched to xcc1
xcb1 IP GND cparasitic c=5f         ; bottom plate, on the driven side
xcb2 IN GND cparasitic c=5f         ; bottom plate
xrv1 VBI injp GND rppd w=0.5u l=19u  ; 10 k from VBI: a follower's level would leave the tail < 0.3 V at ss_cold
xrv2 VBI injn GND rppd w=0.5u l=19u  ; matched to xrv1

* LOADS
xra1 VCC a1 GND rppd w=1u l=6.5u   ; 1740 x 300 uA = 0.52 V full steering, for loop gain at code 0
xra2 VCC a2 GND rppd w=1u l=6.5u   ; matched to xra1
xrb1 VCC b1 GND rppd w=1u l=6.5u   ; pair B, as xra1
xrb2 VCC b2 GND rppd w=1u l=6.5u   ; matched to xrb1

* PAIRS
xqa1 a1 ba1 ea GND npn13G2 Nx=1     ; pair A, driven crossed from pair B
xqa2 a2 ba2 ea GND npn13G2 Nx=1     ; smallest device at 300 uA
xqb1 b1 bb1 eb GND npn13G2 Nx=1     ; pair B, driven straight from pair A
xqb2 b2 bb2 eb GND npn13G2 Nx=1

* EXCESS PHASE
xr1 a1 bb1 GND rppd w=1u l=3.0u    ; 840 ohm into the next base: holds f0 against the larger loads
xr2 a2 bb2 GND rppd w=1u l=3.0u
xr3 b1 ba2 GND rppd w=1u l=3.0u    ; the cross-over
xr4 b2 ba1 GND rppd w=1u l=3.0u

* BAND BANK
* As in ilfd1: a MIM capacitor on either collector of a pair, an HV NMOS switch between their
* lower plates, closed when BNx is high. FB2 has twice the area of FB1.
* The switches are half as wide as in ilfd1, at half its frequency.
xca1p a1 sa1p cap_cmim w=1.75u l=1.75u ; FB1, ~5 fF
xca1m a2 sa1m cap_cmim w=1.75u l=1.75u
xna1 sa1p BN1 sa1m GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u rfmode=1
xda1p sa1p BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xda1m sa1m BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwa1p sa1p GND cparasitic c=0.3f
xwa1m sa1m GND cparasitic c=0.3f
xca2p a1 sa2p cap_cmim w=2.47u l=2.47u ; FB2, ~10 fF
xca2m a2 sa2m cap_cmim w=2.47u l=2.47u
xna2 sa2p BN2 sa2m GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u rfmode=1
xda2p sa2p BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xda2m sa2m BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwa2p sa2p GND cparasitic c=0.6f
xwa2m sa2m GND cparasitic c=0.6f
xcb1p b1 sb1p cap_cmim w=1.75u l=1.75u
xcb1m b2 sb1m cap_cmim w=1.75u l=1.75u
xnb1 sb1p BN1 sb1m GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u rfmode=1
xdb1p sb1p BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdb1m sb1m BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwb1p sb1p GND cparasitic c=0.3f
xwb1m sb1m GND cparasitic c=0.3f
xcb2p b1 sb2p cap_cmim w=2.47u l=2.47u
xcb2m b2 sb2m cap_cmim w=2.47u l=2.47u
xnb2 sb2p BN2 sb2m GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u rfmode=1
xdb2p sb2p BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdb2m sb2m BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwb2p sb2p GND cparasitic c=0.6f
xwb2m sb2m GND cparasitic c=0.6f

* INJECTION AND TAIL
xqi1 ea injp et GND npn13G2 Nx=1      ; injection, half the tail on average
xqi2 eb injn et GND npn13G2 Nx=1      ; matched to xqi1
xqt et VCS rt GND npn13G2 Nx=6     ; 6 units: 600 uA at 27 C, PTAT
xrt rt GND GND rppd w=6u l=3.6u   ; 6-unit emitter resistor

* FOLLOWERS
xqf1 VCC b1 OP GND npn13G2 Nx=1
xqf2 VCC b2 ON GND npn13G2 Nx=1
xrc1 OP cs1 GND rppd w=1u l=5.5u  ; 1.5 k takes 0.3 V of the sink's VCE
xqs1 cs1 VCS rs1 GND npn13G2 Nx=2
xrs1 rs1 GND GND rppd w=2u l=3.6u
xrc2 ON cs2 GND rppd w=1u l=5.5u
xqs2 cs2 VCS rs2 GND npn13G2 Nx=2
xrs2 rs2 GND GND rppd w=2u l=3.6u

* WIRE LOADS
xw1 a1 GND cparasitic c=2f
xw2 a2 GND cparasitic c=2f
xw3 b1 GND cparasitic c=2f
xw4 b2 GND cparasitic c=2f
xw5 OP GND cparasitic c=5f          ; route to ilfd3
xw6 ON GND cparasitic c=5f
.ends ilfd2
