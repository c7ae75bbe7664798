* ONARD first stage: does ilfd1 divide {fin} by 2 at {vpad}? The whole chip runs (the later
* stages are ilfd1's real load), but only 2 ns of start-up plus 36 first-stage periods are
* simulated. The source is calibrated as in chain.sp (1 ns pre-run). benches/measure.py stage1 (post) prints
* ratio1. Used for the lock-range edges (runs/lock_edges.py) and the model's agreement.
.param fin=60.5e9 vpad=0.25 test=0 vsrc=0.5 rsrc=50
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net
vpr_fin pr_fin 0 {fin}
vpr_vpad pr_vpad 0 {vpad}
.ic v(xdut.x1.a1)={vdd-0.19} v(xdut.x1.a2)={vdd-0.21} v(xdut.x2.a1)={vdd-0.19} v(xdut.x2.a2)={vdd-0.21}
+ v(xdut.x3.a1)={vdd-0.19} v(xdut.x3.a2)={vdd-0.21} v(xdut.x4.a1)={vdd-0.19} v(xdut.x4.a2)={vdd-0.21}
.option warn=1 maxwarns=20
.save v(padp) v(padn) v(xdut.o1p) v(xdut.o1n) v(pr_fin) v(pr_vpad)
.control
set wr_singlescale
set wr_vecnames
tran 1p 1n
let fin = v(pr_fin)[0]
let vpad = v(pr_vpad)[0]
let vpd_try = v(padp)-v(padn)
meas tran vpp_try pp vpd_try from=0.6n to=1n
let vsrc_new = 0.5*0.985*vpad/vpp_try
alterparam vsrc = $&vsrc_new
reset
let tstop = 2n + 36*2/fin
set vsrc_s = "$&vsrc_new"
set tstop_s = "$&tstop"
tran 1p $tstop_s
* pass 3, only when the record's pad amplitude over its last 32 first-stage periods is outside
* 97.5-99.5 % of vpad: rescale from the record itself and simulate it again
let vpad = v(pr_vpad)[0]
let fin = v(pr_fin)[0]
let t0 = $tstop_s - 32*2/fin
let vpd_rec = v(padp)-v(padn)
meas tran vpp_rec pp vpd_rec from=$&t0 to=$tstop_s
let pad_ratio = vpp_rec/vpad
if pad_ratio > 0.995 or pad_ratio < 0.975
  let vsrc_new = $vsrc_s*0.985/pad_ratio
  alterparam vsrc = $&vsrc_new
  reset
  tran 1p $tstop_s
end
let vpad = v(padp)-v(padn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata stage1.dat vpad s1
.endc
.end
