* ONARD first stage in the whole chip: does ilfd1 divide {fin} by 2 at {vpad}?
.param fin=60.5e9 vpad=0.25 test=0 vsrc={1.25*vpad} rsrc=50 kick=1 tlead=2n tstep=1.5p
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net

* CONTROL PROBES
vpr_fin pr_fin 0 {fin}
vpr_vpad pr_vpad 0 {vpad}
vpr_tlead pr_tlead 0 {tlead}
vpr_tstep pr_tstep 0 {tstep}
vpr_vsrc pr_vsrc 0 {vsrc}

* RING START
* Each ring starts from its operating point with a 5 ps current kick across its first pair,
* because a noiseless transient stays balanced.
ik1 xdut.x1.a1 xdut.x1.a2 pulse(0 {kick*200u} 0 1p 1p 5p)
ik2 xdut.x2.a1 xdut.x2.a2 pulse(0 {kick*100u} 0 1p 1p 5p)
ik3 xdut.x3.a1 xdut.x3.a2 pulse(0 {kick*50u} 0 1p 1p 5p)
ik4 xdut.x4.a1 xdut.x4.a2 pulse(0 {kick*50u} 0 1p 1p 5p)

.option warn=1 maxwarns=20
.save v(padp) v(padn) v(xdut.o1p) v(xdut.o1n) v(pr_fin) v(pr_vpad) v(pr_tlead) v(pr_tstep) v(pr_vsrc)
.control
set wr_singlescale
set wr_vecnames

* PRE-RUN AND RECORD
* 36 first-stage periods after the lead-in, the pad read over the last 32
set span = 72
set window = 64
.endc
.include benches/record.inc
.control

let vpad = v(padp)-v(padn)
let s1 = v(xdut.o1p)-v(xdut.o1n)
wrdata stage1.dat vpad s1
.endc
.end
