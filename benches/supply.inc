* ONARD bench fixtures shared by the whole-chip decks (bench only, not part of the IP).
* Supply: {vdd} through 0.5 ohm and 1 nH (bond wire and package). TEST and FB2..FB0 are CMOS
* levels through 1 kohm; the band bits come from {band}, TEST from {test} (0 or 1).
vsup vsup 0 {vdd}
rsup vsup vl 0.5
lsup vl vcc 1n
vtst tsrc 0 {test*vdd}
rtst tsrc test 1k
vfb2 f2src 0 {floor(band/4)*vdd}
rfb2 f2src fb2 1k
vfb1 f1src 0 {(floor(band/2)-2*floor(band/4))*vdd}
rfb1 f1src fb1 1k
vfb0 f0src 0 {(band-2*floor(band/2))*vdd}
rfb0 f0src fb0 1k
