* ONARD detector: DET with the first ring running in test mode, less DET with its tail off.
* Blocks: ptat, inbias (TEST high), ilfd1, its real loads (ilfd2 on OP/ON, the detector on
* DP/DN) and the detector itself. "Tail off" ties ilfd1's VCS to GND (ptat and the other blocks
* keep theirs). DET drives 1 Mohm || 10 pF. DET is averaged over the last 1 ns of 10 ns.
.param test=1 vsrc=0 fin=60e9 rsrc=50 rlink=1 rtoff=1e12
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
xbias vcc 0 vcs vcso vbi ptat
xin vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
xinp inp inn padp padn input_net
* ilfd1's own VCS: linked to the bias line (running) or tied to GND (tail off)
rlink vcs vcs1 {rlink}
rtoff vcs1 0 {rtoff}
x1 vcc 0 ijp ijn vcs1 bn2 bn1 bn0 o1p o1n d1p d1n ilfd1
x2 vcc 0 o1p o1n vcs vbi bn2 bn1 o2p o2n ilfd2
xdet vcc 0 d1p d1n vcs vcso det detector
* ilfd2's followers drive a stand-in of ilfd3's injection pair (its load in the chain)
xl1 vcc o2p el 0 npn13G2 Nx=1
xl2 vcc o2n el 0 npn13G2 Nx=1
xlt el vcs rl 0 npn13G2 Nx=2
xrll rl 0 0 rppd w=2u l=3.6u
.ic v(x1.a1)={vdd-0.19} v(x1.a2)={vdd-0.21} v(x2.a1)={vdd-0.19} v(x2.a2)={vdd-0.21}
.option warn=1 maxwarns=20
.save v(det) v(d1p) v(d1n)
.control
tran 0.5p 10n
meas tran det_run avg v(det) from=9n to=10n
let vd1 = v(d1p)-v(d1n)
meas tran swing_run pp vd1 from=9n to=10n
* keep the first run's figures as strings: the next run starts a new plot
set det_run_s = "$&det_run"
set ring_pp_s = "$&swing_run"
alterparam rlink = 1e12
alterparam rtoff = 1
reset
tran 0.5p 10n
meas tran det_off avg v(det) from=9n to=10n
let delta_mv = 1000*($det_run_s - det_off)
let ring_pp_mv = 1000*$ring_pp_s
echo "ring_pp_mv = $&ring_pp_mv"
echo "delta_mv = $&delta_mv"
.endc
.end
