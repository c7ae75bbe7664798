* ONARD detector: DET with the first ring running in test mode, less DET with its tail off
.param test=1 vsrc=0 fin=60e9 rsrc=50 rlink=1 rtoff=1e12 kick=1 tstep=2p
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc

* BLOCKS
xbias vcc 0 vcs vcso vbi ptat
xin vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
xinp inp inn padp padn input_net
x1 vcc 0 ijp ijn vcs1 bn2 bn1 bn0 o1p o1n d1p d1n ilfd1
x2 vcc 0 o1p o1n vcs vbi bn2 bn1 o2p o2n ilfd2
xdet vcc 0 d1p d1n vcs vcso det detector

* RING 1 TAIL SWITCH
* Only ilfd1's own VCS is linked to the bias line (running) or tied to GND (tail off).
rlink vcs vcs1 {rlink}
rtoff vcs1 0 {rtoff}

* STAND-IN FOR ILFD3'S INJECTION PAIR
* The collector resistors hold the stand-in's VCE inside the model's range.
xl1 cl1 o2p el 0 npn13G2 Nx=1
xl2 cl2 o2n el 0 npn13G2 Nx=1
xrc1 vcc cl1 0 rppd w=1u l=15.2u
xrc2 vcc cl2 0 rppd w=1u l=15.2u
xlt el vcs rl 0 npn13G2 Nx=2
xrll rl 0 0 rppd w=2u l=3.6u

* DET PIN LOAD
* The pin's 10 pF is switched onto DET at 2 ns, charged to DET's operating point (the stopped
* ring's level). A tester reads DET long after the pin settles, but 10 pF against the 10 kohm
* pull-down holds a start transient's peak for about 100 ns, far beyond the record, and a
* latched ring then reads as running. Connected after the start, the pin is charged only by a
* ring that keeps running.
rdet det 0 1meg
cdet detpad 0 10p
spad det detpad padon 0 padswitch
vpadon padon 0 pwl(0 0 {tpad} 0 {tpad+10p} 1)
.model padswitch sw vt=0.5 vh=0.1 ron=1 roff=1e9
.param tpad=2n

* RING START
* The rings are started by a 5 ps current kick, not by .ic: an .ic on ilfd1's collectors made
* the operating point fail at ff_cold, and releasing it in the tail-off run stepped the
* detector's input, whose peak DET then held for the whole record.
ik1 x1.a1 x1.a2 pulse(0 {kick*200u} 0 1p 1p 5p)
ik2 x2.a1 x2.a2 pulse(0 {kick*200u} 0 1p 1p 5p)

.option warn=1 maxwarns=20
vpr_tstep pr_tstep 0 {tstep}
.save v(det) v(d1p) v(d1n) v(pr_tstep)
.control
op
let tstep = v(pr_tstep)
set tstep_s = "$&tstep"

* RING RUNNING
tran $tstep_s 8n
meas tran det_run avg v(det) from=7n to=8n
let vd1 = v(d1p)-v(d1n)
meas tran swing_run pp vd1 from=7n to=8n
* keep the first run's figures as strings: the next run starts a new plot
set det_run_s = "$&det_run"
set ring_pp_s = "$&swing_run"
alterparam rlink = 1e12
alterparam rtoff = 1
alterparam kick = 0
reset

* TAIL OFF
* DET sits at its level from the start here, so a shorter record serves.
tran $tstep_s 4n
meas tran det_off avg v(det) from=3n to=4n
let delta_mv = 1000*($det_run_s - det_off)
let ring_pp_mv = 1000*$ring_pp_s
echo "ring_pp_mv = $&ring_pp_mv"
echo "delta_mv = $&delta_mv"
.endc
.end
