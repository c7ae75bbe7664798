.subckt ilfd1_half VCC GND BP BM CP CM NP NM E BN2 BN1 BN0

* LOADS
xrl1 VCC CP GND rppd w=1u l=1.5u    ; 460 ohm x 1.5 mA = 0.69 V
xrl2 VCC CM GND rppd w=1u l=1.5u    ; matched to xrl1

* PAIR
xq1 CP BP E GND npn13G2 Nx=1        ; 1.5 mA, just past peak fT
xq2 CM BM E GND npn13G2 Nx=1        ; matched to xq1

* EXCESS PHASE
xrb1 CP NP GND rppd w=1u l=0.4u     ; 175 ohm: buys back the speed the drawn wiring takes
xrb2 CM NM GND rppd w=1u l=0.4u     ; matched to xrb1

* BAND BANK
* MIM pairs as before, switched by LV NMOS, whose Ron x Coff is about half the HV device's.
* Their gates sit on a static divider of the band line, so they never see more than 1.25 V.
xrg01 BN0 g0 GND rhigh w=0.5u l=40u
xrg02 g0 GND GND rhigh w=0.5u l=34u
xrg11 BN1 g1 GND rhigh w=0.5u l=40u
xrg12 g1 GND GND rhigh w=0.5u l=34u
xrg21 BN2 g2 GND rhigh w=0.5u l=40u
xrg22 g2 GND GND rhigh w=0.5u l=34u
xc01 CP s01 cap_cmim w=1.75u l=1.75u ; FB0, ~5 fF
xc02 CM s02 cap_cmim w=1.75u l=1.75u
xn0 s01 g0 s02 GND sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1
xd01 s01 g0 GND GND sg13_lv_nmos w=0.15u l=0.13u
xd02 s02 g0 GND GND sg13_lv_nmos w=0.15u l=0.13u
xc11 CP s11 cap_cmim w=2.47u l=2.47u ; FB1
xc12 CM s12 cap_cmim w=2.47u l=2.47u
xn1 s11 g1 s12 GND sg13_lv_nmos w=4u l=0.13u ng=4 rfmode=1
xd11 s11 g1 GND GND sg13_lv_nmos w=0.15u l=0.13u
xd12 s12 g1 GND GND sg13_lv_nmos w=0.15u l=0.13u
xc21 CP s21 cap_cmim w=3.5u l=3.5u  ; FB2
xc22 CM s22 cap_cmim w=3.5u l=3.5u
xn2 s21 g2 s22 GND sg13_lv_nmos w=8u l=0.13u ng=8 rfmode=1
xd21 s21 g2 GND GND sg13_lv_nmos w=0.15u l=0.13u
xd22 s22 g2 GND GND sg13_lv_nmos w=0.15u l=0.13u
xw3 s01 GND cparasitic c=1f         ; switch nodes as drawn
xw4 s02 GND cparasitic c=1f
xw5 s11 GND cparasitic c=1.5f
xw6 s12 GND cparasitic c=1.5f
xw7 s21 GND cparasitic c=2.5f
xw8 s22 GND cparasitic c=2.5f

* WIRE LOADS
xw1 CP GND cparasitic c=9f          ; drawn collector wiring
xw2 CM GND cparasitic c=9f
.ends ilfd1_half
