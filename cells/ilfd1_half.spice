.subckt ilfd1_half VCC GND BP BM CP CM NP NM E BN2 BN1 BN0
* --- loads: 870 ohm x 600 uA per pair: I*R = 0.52 V full steering, gm*R = 10 at balance; with
*     400 uA and 1 kohm the loop gain at 360 deg was 1.33 (benches/loopgain.sp, tt)
xrl1 VCC CP GND rppd w=1u l=3.1u    ; 870 ohm, w=1u keeps its body capacitance ~1 fF
xrl2 VCC CM GND rppd w=1u l=3.1u    ; matched to xrl1
* --- pair: Nx=1, 600 uA is about half the peak-fT current; smallest Cbc and Ccs
xq1 CP BP E GND npn13G2 Nx=1        ; pair device
xq2 CM BM E GND npn13G2 Nx=1        ; matched to xq1
* --- excess phase: ~270 ohm into the next pair's ~10 fF base input adds the phase that a pure
*     two-pole ring lacks (loop gain at 360 deg >= 1.5, benches/loopgain.sp)
xrb1 CP NP GND rppd w=1u l=0.77u    ; 270 ohm (70 ohm of it the two contacts)
xrb2 CM NM GND rppd w=1u l=0.77u    ; 270 ohm, matched to xrb1
* --- band: HV PMOS capacitors, source and drain on the collector, gate on a band line. BNx low
*     inverts the channel (~0.5 fF per 0.5 um of width at L = 0.45 um); BNx high leaves overlap
*     and junction only. Binary 1:2:4 for FB0:FB1:FB2. CP and CM swing in antiphase, so a band
*     line is a virtual ground for the ring.
xp11 CP BN0 CP VCC sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 unit
xp12 CP BN1 CP VCC sg13_hv_pmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 units
xp14 CP BN2 CP VCC sg13_hv_pmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 units
xp21 CM BN0 CM VCC sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 unit
xp22 CM BN1 CM VCC sg13_hv_pmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 units
xp24 CM BN2 CM VCC sg13_hv_pmos w=2.0u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 units
* --- estimated wire loads (core ~58 x 40 um): ~15 um of Metal2 a collector
xw1 CP GND cparasitic c=2f          ; collector wire
xw2 CM GND cparasitic c=2f          ; collector wire
.ends ilfd1_half
