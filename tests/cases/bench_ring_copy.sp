* ring 2's broken loop on a copy of its half cell, written into the bench
.include cells/onard.spice

.subckt ring2_copy VCC GND BP BM CP CM NP NM E BN2 BN1
xrl1 VCC CP GND rppd w=1u l=6.5u
xrl2 VCC CM GND rppd w=1u l=6.5u
xq1 CP BP E GND
+ npn13G2 Nx=1
xq2 CM BM E GND npn13G2 Nx=1
xrb1 CP NP GND rppd w=1u l=3.0u
xrb2 CM NM GND rppd w=1u l=3.0u
.ends ring2_copy

.subckt choke A B
l1 A B 1   ; no npn13G2 here, only in this comment
.ends choke

vsup vcc 0 2.5
xa vcc 0 ba1 ba2 a1 a2 bb1 bb2 ea bn2 bn1 ring2_copy
xb vcc 0 bb1 bb2 b1 b2 x1 x2 eb bn2 bn1 ilfd2_half
xl x1 ba2 choke
.end
