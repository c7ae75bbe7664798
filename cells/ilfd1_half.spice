.subckt ilfd1_half VCC GND BP BM CP CM NP NM E BN2 BN1 BN0

* LOADS
xrl1 VCC CP GND rppd w=1u l=1.5u    ; 460 ohm x 1.5 mA = 0.69 V; low R keeps the bank's loss small
xrl2 VCC CM GND rppd w=1u l=1.5u    ; matched to xrl1

* PAIR
xq1 CP BP E GND npn13G2 Nx=1        ; 1.5 mA, just past peak fT, for loop gain at code 0
xq2 CM BM E GND npn13G2 Nx=1        ; matched to xq1

* EXCESS PHASE
xrb1 CP NP GND rppd w=1u l=0.77u    ; 270 ohm into the next pair's base: the phase a two-pole ring lacks
xrb2 CM NM GND rppd w=1u l=0.77u    ; matched to xrb1

* BAND BANK
* Each bit is a MIM capacitor on either collector with an HV NMOS switch between their lower
* plates. BNx high closes the switch and puts the two capacitors in series across CP and CM, so
* code 0 is the slowest and code 7 the fastest. Binary by area: 1.75, 2.47 and 3.5 um squares
* with 3.5, 7 and 14 um switches. The switch width sets Q ~ 5 at 30 GHz. An HV PMOS capacitor
* has Q ~ 2.5 there once its channel is modelled (rfmode=1) and stops the ring at slow codes.
* Keep rfmode=1 on the switches: the quasi-static model hides their channel loss.
xc01 CP s01 cap_cmim w=1.75u l=1.75u ; FB0, ~5 fF
xc02 CM s02 cap_cmim w=1.75u l=1.75u
xn0 s01 BN0 s02 GND sg13_hv_nmos w=3.5u l=0.45u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u rfmode=1
xd01 s01 BN0 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u ; holds the plate at ground when on
xd02 s02 BN0 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xc11 CP s11 cap_cmim w=2.47u l=2.47u ; FB1, twice the area
xc12 CM s12 cap_cmim w=2.47u l=2.47u
xn1 s11 BN1 s12 GND sg13_hv_nmos w=7u l=0.45u ng=2 as=1.19p ad=1.19p ps=7.68u pd=7.68u rfmode=1
xd11 s11 BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xd12 s12 BN1 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xc21 CP s21 cap_cmim w=3.5u l=3.5u ; FB2, four times the area
xc22 CM s22 cap_cmim w=3.5u l=3.5u
xn2 s21 BN2 s22 GND sg13_hv_nmos w=14u l=0.45u ng=4 as=2.38p ad=2.38p ps=15.4u pd=15.4u rfmode=1
xd21 s21 BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xd22 s22 BN2 GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xw3 s01 GND cparasitic c=0.3f     ; MIM bottom plates
xw4 s02 GND cparasitic c=0.3f
xw5 s11 GND cparasitic c=0.6f
xw6 s12 GND cparasitic c=0.6f
xw7 s21 GND cparasitic c=1.2f
xw8 s22 GND cparasitic c=1.2f

* WIRE LOADS
xw1 CP GND cparasitic c=2f          ; ~15 um of Metal2
xw2 CM GND cparasitic c=2f          ; ~15 um of Metal2
.ends ilfd1_half
