* ONARD chain from its start into steady division, for the HBTs' largest VCE
.param fin=64e9 vpad=0.25 test=0 vsrc={1.25*vpad} rsrc=50 kick=1 tlead=4.5n tstep=1.5p
.include benches/band.inc
.include cells/onard.spice
.include benches/input.inc
.include benches/supply.inc
.include benches/detload.inc
.include benches/outload.inc
.include benches/vce_chain.inc
xdut vcc 0 inp inn outp outn test fb2 fb1 fb0 det onard
xin inp inn padp padn input_net

.include benches/kick.inc

.option warn=1 maxwarns=20
.save v(padp) v(padn)
.control
* PRE-RUN AND RECORD
* The chain's record cut at 5 ns. Every HBT's largest VCE over the chain's full record falls in
* its first 5 ns (2.6-4.3 ns for the largest), while the bias lines and the HBTs' self-heating
* settle after the rings start, so this record reads each process's largest the same and every
* other device within 4 mV. Only ptat's shunt device QSH creeps on with its self-heating,
* 6.7-7.8 mV over the rest of the record at 1.1-1.2 V (runs/soa).
set span = 32
set window = 32
.endc
.include benches/record.inc
.control
source benches/vce_chain.cmd
meas tran vce_max_v max vce_all from=1n
let vce_from = 1n
source benches/vce_chain_peaks.cmd
.endc
.end
