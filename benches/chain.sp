* ONARD chain at one input frequency and pad amplitude
.param fin=60.5e9 vpad=0.25 test=0 vsrc=0.5 rsrc=50
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
.include benches/vce_chain.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net
* parameter probes for the control section
vpr_fin pr_fin 0 {fin}
vpr_vpad pr_vpad 0 {vpad}
* seed every ring with a 20 mV differential start (a noiseless transient stays balanced)
.ic v(xdut.x1.a1)={vdd-0.19} v(xdut.x1.a2)={vdd-0.21} v(xdut.x2.a1)={vdd-0.19} v(xdut.x2.a2)={vdd-0.21}
+ v(xdut.x3.a1)={vdd-0.19} v(xdut.x3.a2)={vdd-0.21} v(xdut.x4.a1)={vdd-0.19} v(xdut.x4.a2)={vdd-0.21}
.option warn=1 maxwarns=20
.save v(padp) v(padn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
+ v(xdut.o4p) v(xdut.o4n) v(outp) v(outn) i(vsup) v(pr_fin) v(pr_vpad)
.control
set wr_singlescale
set wr_vecnames
* pass 1: the pad amplitude that the starting source gives
* 1 ps steps, 16 a period at 64 GHz
tran 1p 1n
let fin = v(pr_fin)[0]
let vpad = v(pr_vpad)[0]
let vpd_try = v(padp)-v(padn)
meas tran vpp_try pp vpd_try from=0.6n to=1n
let vsrc_new = 0.5*0.985*vpad/vpp_try
alterparam vsrc = $&vsrc_new
reset
* pass 2: the record
let tstop = 6n + 34*16/fin
set vsrc_s = "$&vsrc_new"
set tstop_s = "$&tstop"
tran 1p $tstop_s
* pass 3, only when the record's pad amplitude over its last 32 output periods is outside
* 97.5-99.5 % of vpad: rescale from the record itself and simulate it again
let vpad = v(pr_vpad)[0]
let fin = v(pr_fin)[0]
let t0 = $tstop_s - 32*16/fin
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
let s2 = v(xdut.o2p)-v(xdut.o2n)
let s3 = v(xdut.o3p)-v(xdut.o3n)
let s4 = v(xdut.o4p)-v(xdut.o4n)
let vout = v(outp)-v(outn)
let ivcc = -i(vsup)
wrdata chain.dat vpad s1 s2 s3 s4 vout ivcc
source benches/vce_chain.cmd
meas tran vce_max_v max vce_all from=1n
* sources over the counting window, once every stage swings fully
let t_src = $tstop_s - 32*16/v(pr_fin)[0]
meas tran vce_min_v min vce_src from=$&t_src to=$tstop_s
.endc
.end
