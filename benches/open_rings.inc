* BROKEN RINGS
* The four rings opened after pair B, each loaded as in the chain, for the loop-gain and noise
* benches. The deck includes band.inc and cells/onard.spice first and defines test (1).

* SUPPLY, BIAS AND BAND LINES
* An ideal supply keeps the four broken loops apart.
vsup vcc 0 {vdd}
vtst test 0 {test*vdd}
vfb2 fb2 0 {floor(band/4)*vdd}
vfb1 fb1 0 {(floor(band/2)-2*floor(band/4))*vdd}
vfb0 fb0 0 {(band-2*floor(band/2))*vdd}
xbias vcc 0 vcs vcso vbi ptat
xin vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
rinp inp 0 50
rinn inn 0 50

* BROKEN LOOPS
* Pair A drives pair B, whose outputs would close the loop on pair A's bases crossed. A 1 H choke
* closes it at DC, a 1 F capacitor injects the test signal, and a third half loads pair B's
* outputs as pair A's bases would. Each pair gets half its ring's tail through an injection
* device on VBI, as in test mode. Followers and the next stage load pair B as in the chain.
* Each ring is built from its ring cell's half. The tails, followers and sinks below are copied
* from the ring cells and must be changed with them.

* RING 1
xr1a vcc 0 r1ba1 r1ba2 r1a1 r1a2 r1bb1 r1bb2 r1ea bn2 bn1 bn0 ilfd1_half
xr1b vcc 0 r1bb1 r1bb2 r1b1 r1b2 r1x1 r1x2 r1eb bn2 bn1 bn0 ilfd1_half
xr1c vcc 0 r1x2 r1x1 r1c1 r1c2 r1n1 r1n2 r1ec bn2 bn1 bn0 ilfd1_half
* drawn ilfd1's wiring, extracted (runs/layout); the half cell carries none of its own
xwr1a1 r1a1 0 cparasitic c=8.0f
xwr1a2 r1a2 0 cparasitic c=8.0f
xwr1b1 r1b1 0 cparasitic c=8.0f
xwr1b2 r1b2 0 cparasitic c=8.0f
xwr1c1 r1c1 0 cparasitic c=8.0f
xwr1c2 r1c2 0 cparasitic c=8.0f
xwr1ba1 r1ba1 0 cparasitic c=5.2f
xwr1ba2 r1ba2 0 cparasitic c=5.2f
xwr1x1 r1x1 0 cparasitic c=5.2f
xwr1x2 r1x2 0 cparasitic c=5.2f
xwr1bb1 r1bb1 0 cparasitic c=4.1f
xwr1bb2 r1bb2 0 cparasitic c=4.1f
lr11 r1x1 r1ba2 1
lr12 r1x2 r1ba1 1
vr1t1 r1t1 0 dc 0 ac 0.5
vr1t2 r1t2 0 dc 0 ac 0.5 180
cr1t1 r1t1 r1ba1 1
cr1t2 r1t2 r1ba2 1
xqr1t0 r1et vcs r1rt0 0 npn13G2 Nx=11
xrr1t0 r1rt0 0 0 rppd w=11u l=3.6u
xqr1t1 r1et vcs r1rt1 0 npn13G2 Nx=11
xrr1t1 r1rt1 0 0 rppd w=11u l=3.6u
xqr1t2 r1et vcs r1rt2 0 npn13G2 Nx=11
xrr1t2 r1rt2 0 0 rppd w=11u l=3.6u
xqr1i1 r1ea vbi r1et 0 npn13G2 Nx=2
xqr1i2 r1eb vbi r1et 0 npn13G2 Nx=2
xqr1td0 r1etd vcs r1rtd0 0 npn13G2 Nx=11
xrr1td0 r1rtd0 0 0 rppd w=11u l=3.6u
xqr1td1 r1etd vcs r1rtd1 0 npn13G2 Nx=11
xrr1td1 r1rtd1 0 0 rppd w=11u l=3.6u
xqr1td2 r1etd vcs r1rtd2 0 npn13G2 Nx=11
xrr1td2 r1rtd2 0 0 rppd w=11u l=3.6u
xqr1id1 r1ec vbi r1etd 0 npn13G2 Nx=2
xqr1id2 vcc vbi r1etd 0 npn13G2 Nx=2
xqr1f1 vcc r1b1 r1op 0 npn13G2 Nx=1
xqr1f2 vcc r1b2 r1on 0 npn13G2 Nx=1
xrr1c1 r1op r1cs1 0 rppd w=1u l=2.6u
xqr1s1 r1cs1 vcs r1rs1 0 npn13G2 Nx=4
xrr1s1 r1rs1 0 0 rppd w=4u l=3.6u
xrr1c2 r1on r1cs2 0 rppd w=1u l=2.6u
xqr1s2 r1cs2 vcs r1rs2 0 npn13G2 Nx=4
xrr1s2 r1rs2 0 0 rppd w=4u l=3.6u
xwr11 r1op 0 cparasitic c=10f
xwr12 r1on 0 cparasitic c=10f
xqr1fg1 vcc r1a1 r1dp 0 npn13G2 Nx=1
xqr1fg2 vcc r1a2 r1dn 0 npn13G2 Nx=1
xrr1cg1 r1dp r1csg1 0 rppd w=1u l=5.5u
xqr1sg1 r1csg1 vcs r1rsg1 0 npn13G2 Nx=2
xrr1sg1 r1rsg1 0 0 rppd w=2u l=3.6u
xrr1cg2 r1dn r1csg2 0 rppd w=1u l=5.5u
xqr1sg2 r1csg2 vcs r1rsg2 0 npn13G2 Nx=2
xrr1sg2 r1rsg2 0 0 rppd w=2u l=3.6u
xwr1g1 r1dp 0 cparasitic c=5f
xwr1g2 r1dn 0 cparasitic c=5f
xr1l vcc 0 r1op r1on vcs vbi bn2 bn1 r1lp r1ln ilfd2
xr1d vcc 0 r1dp r1dn vcs vcso r1det detector
rr1det r1det 0 1meg

* RING 2
xr2a vcc 0 r2ba1 r2ba2 r2a1 r2a2 r2bb1 r2bb2 r2ea bn2 bn1 ilfd2_half
xr2b vcc 0 r2bb1 r2bb2 r2b1 r2b2 r2x1 r2x2 r2eb bn2 bn1 ilfd2_half
xr2c vcc 0 r2x2 r2x1 r2c1 r2c2 r2n1 r2n2 r2ec bn2 bn1 ilfd2_half
lr21 r2x1 r2ba2 1
lr22 r2x2 r2ba1 1
vr2t1 r2t1 0 dc 0 ac 0.5
vr2t2 r2t2 0 dc 0 ac 0.5 180
cr2t1 r2t1 r2ba1 1
cr2t2 r2t2 r2ba2 1
xqr2t0 r2et vcs r2rt0 0 npn13G2 Nx=7
xrr2t0 r2rt0 0 0 rppd w=7u l=3.6u
xqr2i1 r2ea vbi r2et 0 npn13G2 Nx=1
xqr2i2 r2eb vbi r2et 0 npn13G2 Nx=1
xqr2td0 r2etd vcs r2rtd0 0 npn13G2 Nx=7
xrr2td0 r2rtd0 0 0 rppd w=7u l=3.6u
xqr2id1 r2ec vbi r2etd 0 npn13G2 Nx=1
xqr2id2 vcc vbi r2etd 0 npn13G2 Nx=1
xqr2f1 vcc r2b1 r2op 0 npn13G2 Nx=1
xqr2f2 vcc r2b2 r2on 0 npn13G2 Nx=1
xrr2c1 r2op r2cs1 0 rppd w=1u l=5.5u
xqr2s1 r2cs1 vcs r2rs1 0 npn13G2 Nx=2
xrr2s1 r2rs1 0 0 rppd w=2u l=3.6u
xrr2c2 r2on r2cs2 0 rppd w=1u l=5.5u
xqr2s2 r2cs2 vcs r2rs2 0 npn13G2 Nx=2
xrr2s2 r2rs2 0 0 rppd w=2u l=3.6u
xwr21 r2op 0 cparasitic c=5f
xwr22 r2on 0 cparasitic c=5f
xr2l vcc 0 r2op r2on vcs vbi bn2 bn1 r2lp r2ln ilfd3

* RING 3
xr3a vcc 0 r3ba1 r3ba2 r3a1 r3a2 r3bb1 r3bb2 r3ea bn2 bn1 ilfd3_half
xr3b vcc 0 r3bb1 r3bb2 r3b1 r3b2 r3x1 r3x2 r3eb bn2 bn1 ilfd3_half
xr3c vcc 0 r3x2 r3x1 r3c1 r3c2 r3n1 r3n2 r3ec bn2 bn1 ilfd3_half
lr31 r3x1 r3ba2 1
lr32 r3x2 r3ba1 1
vr3t1 r3t1 0 dc 0 ac 0.5
vr3t2 r3t2 0 dc 0 ac 0.5 180
cr3t1 r3t1 r3ba1 1
cr3t2 r3t2 r3ba2 1
xqr3t0 r3et vcs r3rt0 0 npn13G2 Nx=4
xrr3t0 r3rt0 0 0 rppd w=4u l=3.6u
xqr3i1 r3ea vbi r3et 0 npn13G2 Nx=1
xqr3i2 r3eb vbi r3et 0 npn13G2 Nx=1
xqr3td0 r3etd vcs r3rtd0 0 npn13G2 Nx=4
xrr3td0 r3rtd0 0 0 rppd w=4u l=3.6u
xqr3id1 r3ec vbi r3etd 0 npn13G2 Nx=1
xqr3id2 vcc vbi r3etd 0 npn13G2 Nx=1
xqr3f1 vcc r3b1 r3op 0 npn13G2 Nx=1
xqr3f2 vcc r3b2 r3on 0 npn13G2 Nx=1
xrr3c1 r3op r3cs1 0 rppd w=1u l=17u
xqr3s1 r3cs1 vcs r3rs1 0 npn13G2 Nx=1
xrr3s1 r3rs1 0 0 rppd w=1u l=3.6u
xrr3c2 r3on r3cs2 0 rppd w=1u l=17u
xqr3s2 r3cs2 vcs r3rs2 0 npn13G2 Nx=1
xrr3s2 r3rs2 0 0 rppd w=1u l=3.6u
xwr31 r3op 0 cparasitic c=5f
xwr32 r3on 0 cparasitic c=5f
xr3l vcc 0 r3op r3on vcs vbi bn2 bn1 r3lp r3ln ilfd4

* RING 4
xr4a vcc 0 r4ba1 r4ba2 r4a1 r4a2 r4bb1 r4bb2 r4ea bn2 bn1 ilfd4_half
xr4b vcc 0 r4bb1 r4bb2 r4b1 r4b2 r4x1 r4x2 r4eb bn2 bn1 ilfd4_half
xr4c vcc 0 r4x2 r4x1 r4c1 r4c2 r4n1 r4n2 r4ec bn2 bn1 ilfd4_half
lr41 r4x1 r4ba2 1
lr42 r4x2 r4ba1 1
vr4t1 r4t1 0 dc 0 ac 0.5
vr4t2 r4t2 0 dc 0 ac 0.5 180
cr4t1 r4t1 r4ba1 1
cr4t2 r4t2 r4ba2 1
xqr4t0 r4et vcs r4rt0 0 npn13G2 Nx=2
xrr4t0 r4rt0 0 0 rppd w=2u l=3.6u
xqr4i1 r4ea vbi r4et 0 npn13G2 Nx=1
xqr4i2 r4eb vbi r4et 0 npn13G2 Nx=1
xqr4td0 r4etd vcs r4rtd0 0 npn13G2 Nx=2
xrr4td0 r4rtd0 0 0 rppd w=2u l=3.6u
xqr4id1 r4ec vbi r4etd 0 npn13G2 Nx=1
xqr4id2 vcc vbi r4etd 0 npn13G2 Nx=1
xqr4f1 vcc r4b1 r4op 0 npn13G2 Nx=1
xqr4f2 vcc r4b2 r4on 0 npn13G2 Nx=1
xrr4c1 r4op r4cs1 0 rppd w=1u l=17u
xqr4s1 r4cs1 vcs r4rs1 0 npn13G2 Nx=1
xrr4s1 r4rs1 0 0 rppd w=1u l=3.6u
xrr4c2 r4on r4cs2 0 rppd w=1u l=17u
xqr4s2 r4cs2 vcs r4rs2 0 npn13G2 Nx=1
xrr4s2 r4rs2 0 0 rppd w=1u l=3.6u
xwr41 r4op 0 cparasitic c=5f
xwr42 r4on 0 cparasitic c=5f
xr4l vcc 0 r4op r4on vcso r4lp r4ln predrv
