* ONARD loop gain of the first ring (broken-loop AC), at the band code {band}
* The ring is built from ilfd1's own half cell (ilfd1_half): pair A drives pair B; pair B's
* outputs would close the loop on pair A's bases crossed. The loop is broken there: a 1 H choke
* closes it at DC (so the operating point is the ring's own), a 1 F coupling injects the AC
* test signal, and a third half (xc) loads pair B's outputs exactly as pair A's bases would.
* Tails: 600 uA per pair from PTAT unit sources on ptat's VCS, as in test mode. Followers as in
* ilfd1 load both collector pairs. Prints gain (|T| where the loop phase crosses 360 degrees,
* project row >= 1.5) and f360_ghz.
.param vsrc=0 fin=60e9 rsrc=50 test=1
.include benches/band.inc
.include cells/onard.spice
.include benches/supply.inc
xbias vcc 0 vcs vcso vbi ptat
xin vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
* the three halves
xa vcc 0 ba1 ba2 a1 a2 bb1 bb2 ea bn2 bn1 bn0 ilfd1_half
xb vcc 0 bb1 bb2 b1 b2 x1 x2 eb bn2 bn1 bn0 ilfd1_half
xc vcc 0 x2 x1 c1 c2 n1 n2 ec bn2 bn1 bn0 ilfd1_half
* the break: DC closed crossed (x1 -> ba2, x2 -> ba1), AC driven differentially
lb1 x1 ba2 1
lb2 x2 ba1 1
vt1 t1 0 dc 0 ac 0.5
vt2 t2 0 dc 0 ac 0.5 180
ct1 t1 ba1 1
ct2 t2 ba2 1
* tails: 6 PTAT units each (the injection pair's share in test mode)
xta ea vcs rta 0 npn13G2 Nx=6
xrta rta 0 0 rppd w=6u l=3.6u
xtb eb vcs rtb 0 npn13G2 Nx=6
xrtb rtb 0 0 rppd w=6u l=3.6u
xtc ec vcs rtc 0 npn13G2 Nx=6
xrtc rtc 0 0 rppd w=6u l=3.6u
* followers as in ilfd1 (pair B: 400 uA each into 10 fF; pair A: 200 uA each into 5 fF)
xqf1 vcc b1 op 0 npn13G2 Nx=1
xqf2 vcc b2 on 0 npn13G2 Nx=1
xqs1 op vcs rs1 0 npn13G2 Nx=4
xrs1 rs1 0 0 rppd w=4u l=3.6u
xqs2 on vcs rs2 0 npn13G2 Nx=4
xrs2 rs2 0 0 rppd w=4u l=3.6u
xqg1 vcc a1 dp 0 npn13G2 Nx=1
xqg2 vcc a2 dn 0 npn13G2 Nx=1
xqh1 dp vcs rh1 0 npn13G2 Nx=2
xrh1 rh1 0 0 rppd w=2u l=3.6u
xqh2 dn vcs rh2 0 npn13G2 Nx=2
xrh2 rh2 0 0 rppd w=2u l=3.6u
xw5 op 0 cparasitic c=10f
xw6 on 0 cparasitic c=10f
xw7 dp 0 cparasitic c=5f
xw8 dn 0 cparasitic c=5f
.option warn=1
.control
ac dec 200 1e9 300e9
let t = (v(x2)-v(x1))/(v(ba1)-v(ba2))
let ph = 180/pi*cph(t)
let mag = abs(t)
meas ac f360 when ph=0 fall=1
meas ac gain find mag when ph=0 fall=1
let f360_ghz = f360/1e9
echo "f360_ghz = $&f360_ghz"
.endc
.end
