* ONARD first stage for the behavioural model: tail steering, stage transfers, pad and tail transfers, free-running frequency
.param fin=60e9 vpad=0 vsrc=0 rsrc=50 test=0 kick=1 idc=0 acs=0 acq=0 acp=0 acc=0 tfree=0.25p
.include benches/supply.inc
.include benches/detload.inc

* The input is terminated.
.include benches/stage1_loads.inc

* PROBES
* idc across the injection bases steers the tails at DC. The AC sources drive one stage's
* input, the pad, or both collectors of pair A in common mode.
iinj ijp ijn dc {idc}
ista x1.ba1 x1.ba2 dc 0 ac {acs}
istb x1.bb1 x1.bb2 dc 0 ac {acq}
ipad padp padn dc 0 ac {acp}
icm1 0 x1.a1 dc 0 ac {acc}
icm2 0 x1.a2 dc 0 ac {acc}

vpr_tfree pr_tfree 0 {tfree}
.option warn=1 maxwarns=20
.save v(pr_tfree)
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
* A 1.5 ps step bound read the frequency 0.7 % low; 0.25 ps reads it within 0.02 % of 0.125 ps.
alterparam acc = 0
reset
op
let tfree = v(pr_tfree)
set tfree_s = "$&tfree"
tran $tfree_s 3.5n
let s1 = v(o1p)-v(o1n)
let yb = v(x1.bb1)-v(x1.bb2)
wrdata free.dat s1 yb
.endc
.end
