* PAD AMPLITUDE PRE-RUN AND RECORD
* A control block for the decks that drive the pad, included after their first one.
* The deck defines the parameters fin, vpad, tlead, tstep and vsrc, and sets span, the input
* periods recorded after the lead-in, and window, the input periods at the end of the record
* over which the pad is read.

* CONTROL PROBES
vpr_fin pr_fin 0 {fin}
vpr_vpad pr_vpad 0 {vpad}
vpr_tlead pr_tlead 0 {tlead}
vpr_tstep pr_tstep 0 {tstep}
vpr_vsrc pr_vsrc 0 {vsrc}
.save v(pr_fin) v(pr_vpad) v(pr_tlead) v(pr_tstep) v(pr_vsrc)

.control
* PRE-RUN
* The source starts near what the pad needs (vsrc) and is scaled on the pad's swing once ring 1
* has pulled in and loads the pad; the pad is not quite linear in the source. The pre-run takes
* the record's step, whose damping of the input coil the scaling then includes.
op
let tstep = v(pr_tstep)
set tstep_s = "$&tstep"
tran $tstep_s 1.5n
let fin = v(pr_fin)[0]
let vpad = v(pr_vpad)[0]
let tstop = v(pr_tlead)[0] + $span/fin
set tstop_s = "$&tstop"
let vpd_try = v(padp)-v(padn)
meas tran vpp_try pp vpd_try from=1n to=1.5n
let vsrc_new = v(pr_vsrc)[0]*0.985*vpad/vpp_try
alterparam vsrc = $&vsrc_new
reset

* RECORD
set vsrc_s = "$&vsrc_new"
tran $tstep_s $tstop_s
let fin = v(pr_fin)[0]
let vpad = v(pr_vpad)[0]
let t0 = $tstop_s - $window/fin
let vpd_rec = v(padp)-v(padn)
meas tran vpp_rec pp vpd_rec from=$&t0 to=$tstop_s
let pad_ratio = vpp_rec/vpad
echo "pad_ratio_first = $&pad_ratio"

* SECOND RECORD
* Only when the pad's swing at the end of the record is outside what measure.py accepts.
if pad_ratio > 1 or pad_ratio < 0.97
  let vsrc_new = $vsrc_s*0.985/pad_ratio
  alterparam vsrc = $&vsrc_new
  reset
  tran $tstep_s $tstop_s
end
let fin = v(pr_fin)[0]
let t0 = $tstop_s - $window/fin
.endc
