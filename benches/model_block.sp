* ONARD first stage for the behavioural model: tail steering, stage transfers, pad and tail transfers, free-running frequency
.param fin=60e9 vpad=0 vsrc=0 rsrc=50 test=0 kick=1 idc=0 acs=0 acq=0 acp=0 acc=0
.include benches/supply.inc
.include benches/detload.inc

* FIRST STAGE AND ITS LOADS
* ilfd2 and the detector load ring 1 as in the chip; the input is terminated.
xin inp inn padp padn input_net
xbias vcc 0 vcs vcso vbi ptat
xinb vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
x1 vcc 0 ijp ijn vcs bn2 bn1 bn0 o1p o1n d1p d1n ilfd1
x2 vcc 0 o1p o1n vcs vbi bn2 bn1 o2p o2n ilfd2
xdet vcc 0 d1p d1n vcs vcso det detector

* PROBES
* idc across the injection bases steers the tails at DC. The AC sources drive one stage's
* input, the pad, or both collectors of pair A in common mode.
iinj ijp ijn dc {idc}
ista x1.ba1 x1.ba2 dc 0 ac {acs}
istb x1.bb1 x1.bb2 dc 0 ac {acq}
ipad padp padn dc 0 ac {acp}
icm1 0 x1.a1 dc 0 ac {acc}
icm2 0 x1.a2 dc 0 ac {acc}
ik1 x1.a1 x1.a2 pulse(0 {kick*200u} 0 1p 1p 5p)

.option warn=1 maxwarns=20
.save v(vcc) v(ijp) v(ijn) v(padp) v(padn) v(o1p) v(o1n) v(x1.a1) v(x1.a2) v(x1.b1) v(x1.b2)
+ v(x1.ba1) v(x1.ba2) v(x1.bb1) v(x1.bb2)
.control
set wr_singlescale
set wr_vecnames

* TAIL STEERING
dc iinj -150u 150u 5u
let vd = v(ijp)-v(ijn)
let da = v(vcc)-(v(x1.a1)+v(x1.a2))/2
let db = v(vcc)-(v(x1.b1)+v(x1.b2))/2
wrdata steering.dat vd da db

* STAGE TRANSFERS
* Each stage's transfer is the ratio of the next base to its own with the probe on its own
* base, so the loop stays closed and loaded as in the ring. The steering current sets the
* two tails apart.
foreach step -20u -15u -10u -5u 0 5u 10u 15u 20u
  alterparam idc = $step
  alterparam acs = 1
  alterparam acq = 0
  reset
  op
  let vd = v(ijp)-v(ijn)
  let da = v(vcc)-(v(x1.a1)+v(x1.a2))/2
  let db = v(vcc)-(v(x1.b1)+v(x1.b2))/2
  wrdata level_{$step}.dat vd da db
  ac dec 20 1e8 3e11
  let ta = (v(x1.bb1)-v(x1.bb2))/(v(x1.ba1)-v(x1.ba2))
  wrdata stage_a_{$step}.dat real(ta) imag(ta)
  alterparam acs = 0
  alterparam acq = 1
  reset
  ac dec 20 1e8 3e11
  let tb = (v(x1.ba1)-v(x1.ba2))/(v(x1.bb1)-v(x1.bb2))
  wrdata stage_b_{$step}.dat real(tb) imag(tb)
end

* PAD TO BASES AND TAILS
alterparam idc = 0
alterparam acq = 0
alterparam acp = 1
reset
ac dec 20 1e8 1.2e11
let vi = v(ijp)-v(ijn)
let hb = vi/(v(padp)-v(padn))
let cm = (v(x1.a1)+v(x1.a2)-v(x1.b1)-v(x1.b2))/2/vi
wrdata pad.dat real(hb) imag(hb) real(cm) imag(cm)

* COLLECTOR COMMON-MODE IMPEDANCE
alterparam acp = 0
alterparam acc = 1
reset
ac dec 20 1e8 1.2e11
wrdata collector.dat real(v(x1.a1)) imag(v(x1.a1))

* FREE-RUNNING
alterparam acc = 0
reset
tran 1.5p 3.5n
let s1 = v(o1p)-v(o1n)
let yb = v(x1.bb1)-v(x1.bb2)
wrdata free.dat s1 yb
.endc
.end
