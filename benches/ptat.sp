* ONARD ptat operating point with the chain's unit loads
.include cells/ptat.spice

* SUPPLY
vsup sup 0 {vdd}
vipt sup vccp 0
xdut vccp 0 vcs vcso vbi ptat

* UNIT LOADS
* 82 units on VCS and 114 on VCSO, as the chain's cells hang them; collectors go to VCC
* through 13 kohm / Nx, so they sit where the chain's tails sit
.subckt units vcc b n=1
xq c b e 0 npn13G2 Nx={n}
xr e 0 0 rppd w={n*1u} l=3.6u
rl vcc c {13k/n}
.ends units
vmcs sup mcs 0
xs1 mcs vcs units n=1
xs2 sup vcs units n=81
vmco sup mco 0
xo1 mco vcso units n=1
xo2 sup vcso units n=113
rvbi vbi 0 1meg

.control
op
let vcs_unit_ua = i(vmcs)*1e6
let vcso_unit_ua = i(vmco)*1e6
let vbi_v = v(vbi)
let ptat_ua = i(vipt)*1e6
let vcs_v = v(vcs)
let vcso_v = v(vcso)
let qsh_vce_v = v(xdut.csh)
let qb_vce_v = v(xdut.pc)-v(xdut.ba)
print vcs_unit_ua vcso_unit_ua vbi_v ptat_ua vcs_v vcso_v qsh_vce_v qb_vce_v
.endc
.end
