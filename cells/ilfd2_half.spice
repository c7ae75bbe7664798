.subckt ilfd2_half VCC GND BP BM CP CM NP NM E BN2 BN1

* LOADS
xrl1 VCC CP GND rppd w=1u l=6.5u   ; 1740 x 350 uA = 0.61 V full steering, for loop gain at code 0
xrl2 VCC CM GND rppd w=1u l=6.5u   ; matched to xrl1

* PAIR
xq1 CP BP E GND npn13G2 Nx=1        ; smallest device at 350 uA
xq2 CM BM E GND npn13G2 Nx=1        ; matched to xq1

* EXCESS PHASE
xrb1 CP NP GND rhigh w=1u l=0.47u  ; 840 ohm at 27 C into the next base; rhigh falls 20 % by 125 C, which speeds the ring where it is slowest
xrb2 CM NM GND rhigh w=1u l=0.47u  ; matched to xrb1

* BAND BANK
* A MIM capacitor on either collector of the pair, an HV NMOS switch between their
* lower plates, closed when BNx is high. FB2 has twice the area of FB1.
* The switch widths fall with each ring's frequency.
xc1p CP s1p cap_cmim w=1.75u l=1.75u ; FB1, ~5 fF
xc1m CM s1m cap_cmim w=1.75u l=1.75u
xn1 s1p BN1 s1m GND sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u rfmode=1
xd1p s1p BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xd1m s1m BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xw1p s1p GND cparasitic c=0.3f
xw1m s1m GND cparasitic c=0.3f
xc2p CP s2p cap_cmim w=2.47u l=2.47u ; FB2, ~10 fF
xc2m CM s2m cap_cmim w=2.47u l=2.47u
xn2 s2p BN2 s2m GND sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u rfmode=1
xd2p s2p BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xd2m s2m BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xw2p s2p GND cparasitic c=0.6f
xw2m s2m GND cparasitic c=0.6f

* WIRE LOADS
xw1 CP GND cparasitic c=2f
xw2 CM GND cparasitic c=2f
.ends ilfd2_half
