* ONARD bias start-up with the chain's bias loads
* Loads as the cells hang them (counted from cells/*.spice): VCS 82 units, of them the
* stage-1 tail (30 units under its injection pair); VCSO 114 units.

.param vdd=2.5
.include ../benches/band.inc
.param fb2={floor(band/4)}
.param fb1={floor(band/2)-2*floor(band/4)}
.param fb0={band-2*floor(band/2)}

.include ../cells/ptat.spice
.include ../cells/inbias.spice

.option method=gear reltol=1e-4 warn=1 maxwarns=20 noinit

*---------------------------------------------------------------- SUPPLY
VSUP sup 0 PWL(0 0 10u {vdd} 16u {vdd})
RSUP sup sl 0.5
LSUP sl vcc 1n
VIPT vcc vccp 0

*---------------------------------------------------------------- INPUTS
* static pins follow the supply
VFB2 fb2s 0 PWL(0 0 10u {fb2*vdd} 16u {fb2*vdd})
VFB1 fb1s 0 PWL(0 0 10u {fb1*vdd} 16u {fb1*vdd})
VFB0 fb0s 0 PWL(0 0 10u {fb0*vdd} 16u {fb0*vdd})
RFB2 fb2s fb2 1k
RFB1 fb1s fb1 1k
RFB0 fb0s fb0 1k
VTST tsts 0 0
RTST tsts test 1k

*---------------------------------------------------------------- DEVICES UNDER TEST
XPT vccp 0 vcs vcso vbi ptat
XIB vcc 0 vbi pinp pinn inp inn test fb2 fb1 fb0 bn2 bn1 bn0 inbias

*---------------------------------------------------------------- STAGE-1 STAND-IN
* injection pair over the 3 mA tail; a diode and 170 ohm per side put the collectors near
* the ring emitters (VCC - 0.26 - VBE)
XQIP cip inp tc 0 npn13G2 Nx=2
XQIN cin inn tc 0 npn13G2 Nx=2
XDLP vcc vcc dlp 0 npn13G2 Nx=2
XDLN vcc vcc dln 0 npn13G2 Nx=2
RLIP dlp cip 170
RLIN dln cin 170
VTAIL tc tcm 0
XQT1 tcm vcs et1 0 npn13G2 Nx=10
XRT1 et1 0 0 rppd w=10u l=3.6u
XQT2 tcm vcs et2 0 npn13G2 Nx=10
XRT2 et2 0 0 rppd w=10u l=3.6u
XQT3 tcm vcs et3 0 npn13G2 Nx=10
XRT3 et3 0 0 rppd w=10u l=3.6u
* band-line gate load on BN2..BN0 (40, 20, 10 um of HV PMOS gate: more than the band
* switches' gates that hang on those lines)
XMBL2 vcc bn2 vcc vcc sg13_hv_pmos w=40u l=0.4u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XMBL1 vcc bn1 vcc vcc sg13_hv_pmos w=20u l=0.4u ng=2 as=5.3p ad=5.3p ps=31.06u pd=31.06u
XMBL0 vcc bn0 vcc vcc sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

*---------------------------------------------------------------- REPLICA LOADS
.subckt unit10 vcc b
* ten unit sources in one device, collector to VCC through 1.3 kohm (13 kohm / Nx)
VAM c cm 0
XQ cm b e 0 npn13G2 Nx=10
XR e 0 0 rppd w=10u l=3.6u
RL vcc c 1.3k
.ends unit10
.subckt unit1 vcc b
* one unit source, collector to VCC through 13 kohm
VAM c cm 0
XQ cm b e 0 npn13G2 Nx=1
XR e 0 0 rppd w=1u l=3.6u
RL vcc c 13k
.ends unit1
* VCS: 52 units besides the 30-unit tail
XV1 vcc vcs unit10
XV2 vcc vcs unit10
XV3 vcc vcs unit10
XV4 vcc vcs unit10
XV5 vcc vcs unit10
XV6 vcc vcs unit1
XV7 vcc vcs unit1
* VCSO: 11 x 10 + 4 units; XO1's current is measured
XO1 vcc vcso unit10
XO2 vcc vcso unit10
XO3 vcc vcso unit10
XO4 vcc vcso unit10
XO5 vcc vcso unit10
XO6 vcc vcso unit10
XO7 vcc vcso unit10
XO8 vcc vcso unit10
XO9 vcc vcso unit10
XO10 vcc vcso unit10
XO11 vcc vcso unit10
XO12 vcc vcso unit1
XO13 vcc vcso unit1
XO14 vcc vcso unit1
XO15 vcc vcso unit1

* distribution wires across the chain
XCWS vcs 0 cparasitic c=1p
XCWO vcso 0 cparasitic c=0.5p
XCWB vbi 0 cparasitic c=0.1p

.save i(vtail) i(v.xo1.vam) v(vbi) i(vipt)

.control
set num_threads=1
tran 5n 16u uic
meas tran tail_fin find i(vtail) at=16u
meas tran vcso_fin find i(v.xo1.vam) at=16u
meas tran vbi_fin find v(vbi) at=16u
meas tran ipt_fin find i(vipt) at=16u
if tail_fin < 1e-3 or vcso_fin < 1e-4 or vbi_fin < 0.5
  echo "ERROR: startup: the bias did not start (tail $&tail_fin A, vcso $&vcso_fin A, vbi $&vbi_fin V)"
  quit 1
end
let dtail = abs(i(vtail)/tail_fin - 1)
let dvcso = abs(i(v.xo1.vam)/vcso_fin - 1)
let dvbi = abs(v(vbi)/vbi_fin - 1)
meas tran t_tail when dtail=0.05 fall=last
meas tran t_vcso when dvcso=0.05 fall=last
meas tran t_vbi when dvbi=0.05 fall=last
let tlast = max(max(t_tail, t_vcso), t_vbi)
let settle = (tlast - 10e-6) * 1e6
if settle < 0
  let settle = 0
end
let tail_ua = tail_fin * 1e6
let vcso_ua = vcso_fin * 1e5
let vbi_v = vbi_fin
let ptat_ua = ipt_fin * 1e6
echo "tail_ua = $&tail_ua"
echo "settle_us = $&settle"
echo "vcso_ua = $&vcso_ua"
echo "vbi_v = $&vbi_v"
echo "ptat_ua = $&ptat_ua"
.endc
.end
