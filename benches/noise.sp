* ONARD additive noise of each stage, .noise on the broken rings and the output path
.param vsrc=0 fin=60.5e9 rsrc=50 test=1
.include benches/band.inc
.include cells/onard.spice
.include benches/open_rings.inc

* OUTPUT PATH
* Ring 4's load is predrv; outdrv and the output load follow it as in the chain. With ring 4
* broken, its outputs sit balanced, so predrv and outdrv are linearised at their crossing.
xod vcc 0 r4lp r4ln vcso vbi outp outn outdrv
.include benches/outload.inc

* POLY RESISTOR CHECK
* A lone load-sized rppd on 10 uA: its noise against 4kTR shows that the kit's poly resistors
* make noise in .noise.
ichk 0 chk dc 10u
xrchk chk 0 0 rppd w=1u l=15u

* CONTROL PROBES
vpr_fin pr_fin 0 {fin}

.option warn=1
.control
* KLU breaks .noise: keep the default sparse solver. Every run names ring 1's test source as its
* input, because the input must have an AC value (vsup has none and the run then fails). Nothing
* is referred to it.
let fin = @vpr_fin[dc]
let f1 = fin/2
let f2 = fin/4
let f3 = fin/8
let f4 = fin/16
set f1_s = "$&f1"
set f2_s = "$&f2"
set f3_s = "$&f3"
set f4_s = "$&f4"

* EACH STAGE AT ITS OWN FREQUENCY
* Every run keeps each generator's contribution (last argument 1) for runs/noise.py, which
* splits each node's noise by stage. The node's total is printed as its differential density
* squared (V^2/Hz).
noise v(r1op,r1on) vr1t1 lin 1 $f1_s $f1_s 1
write noise_ring1_at.raw
let sv = onoise_spectrum^2
echo "sv_total_ring1 = $&sv"
noise v(r2op,r2on) vr1t1 lin 1 $f2_s $f2_s 1
write noise_ring2_at.raw
let sv = onoise_spectrum^2
echo "sv_total_ring2 = $&sv"
noise v(r3op,r3on) vr1t1 lin 1 $f3_s $f3_s 1
write noise_ring3_at.raw
let sv = onoise_spectrum^2
echo "sv_total_ring3 = $&sv"
noise v(r4op,r4on) vr1t1 lin 1 $f4_s $f4_s 1
write noise_ring4_at.raw
let sv = onoise_spectrum^2
echo "sv_total_ring4 = $&sv"
noise v(r4lp,r4ln) vr1t1 lin 1 $f4_s $f4_s 1
write noise_predrv_at.raw
let sv = onoise_spectrum^2
echo "sv_total_predrv = $&sv"
noise v(outp,outn) vr1t1 lin 1 $f4_s $f4_s 1
write noise_outdrv_at.raw
let sv = onoise_spectrum^2
echo "sv_total_outdrv = $&sv"

* SPECTRA
* 0.1 to 200 GHz, for each stage's noise at the odd multiples of its frequency. The one-point
* runs above made one plot each (noise1 to noise6); a sweep makes two, its spectra first.
noise v(r1op,r1on) vr1t1 dec 20 1e8 2e11 1
setplot noise7
write noise_ring1_band.raw
noise v(r2op,r2on) vr1t1 dec 20 1e8 2e11 1
setplot noise9
write noise_ring2_band.raw
noise v(r3op,r3on) vr1t1 dec 20 1e8 2e11 1
setplot noise11
write noise_ring3_band.raw
noise v(r4op,r4on) vr1t1 dec 20 1e8 2e11 1
setplot noise13
write noise_ring4_band.raw
noise v(r4lp,r4ln) vr1t1 dec 20 1e8 2e11 1
setplot noise15
write noise_predrv_band.raw
noise v(outp,outn) vr1t1 dec 20 1e8 2e11 1
setplot noise17
write noise_outdrv_band.raw

* POLY RESISTOR CHECK
noise v(chk) vr1t1 lin 1 1e8 1e8
let sv = onoise_spectrum^2
echo "rppd_sv = $&sv"
op
let rchk = v(chk)/10e-6
echo "rppd_ohm = $&rchk"
.endc
.end
