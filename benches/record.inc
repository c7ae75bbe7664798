* PAD AMPLITUDE PRE-RUN AND RECORD
* A control block for the decks that drive the pad, included after their first one.
* The deck defines the parameters fin, vpad, tlead, tstep and vsrc, and sets span, the input
* periods recorded after the lead-in, and window, the input periods at the end of the record
* over which the pad is read. The pad is held between pad_low and pad_high of vpad, aimed at
* pad_aim (0.97, 1 and 0.985, measure.py's band), after pre_runs pre-runs of pre_stop each
* (one of 1.5 ns), unless the deck sets its own before this file.

* CONTROL PROBES
vpr_fin pr_fin 0 {fin}
vpr_vpad pr_vpad 0 {vpad}
vpr_tlead pr_tlead 0 {tlead}
vpr_tstep pr_tstep 0 {tstep}
vpr_vsrc pr_vsrc 0 {vsrc}
.save v(pr_fin) v(pr_vpad) v(pr_tlead) v(pr_tstep) v(pr_vsrc)

.control
if $?pad_low = 0
  set pad_low = 0.97
  set pad_high = 1
  set pad_aim = 0.985
end
if $?pre_runs = 0
  set pre_runs = 1
  set pre_stop = 1.5n
end

* PRE-RUN
* The source starts near what the pad needs (vsrc) and is scaled on the pad's swing over the
* last third of each pre-run, once ring 1 has pulled in and loads the pad; the pad is not quite
* linear in the source, which a second pre-run takes out. The pre-runs take the record's step,
* whose damping of the input coil the scaling then includes.
op
let tstep = v(pr_tstep)
set tstep_s = "$&tstep"
let vsrc_new = v(pr_vsrc)
set vsrc_s = "$&vsrc_new"
let fin = v(pr_fin)
let tstop = v(pr_tlead) + $span/fin
set tstop_s = "$&tstop"
repeat $pre_runs
  tran $tstep_s $pre_stop
  let vpd_try = v(padp)-v(padn)
  let t0 = 2*$pre_stop/3
  meas tran vpp_try pp vpd_try from=$&t0 to=$pre_stop
  let vsrc_new = $vsrc_s*$pad_aim*v(pr_vpad)[0]/vpp_try
  set vsrc_s = "$&vsrc_new"
  alterparam vsrc = $vsrc_s
  reset
end

* RECORD
tran $tstep_s $tstop_s
let fin = v(pr_fin)[0]
let vpad = v(pr_vpad)[0]
let t0 = $tstop_s - $window/fin
let vpd_rec = v(padp)-v(padn)
meas tran vpp_rec pp vpd_rec from=$&t0 to=$tstop_s
let pad_ratio = vpp_rec/vpad
echo "pad_ratio_first = $&pad_ratio"

* FURTHER RECORDS
* Only while the pad's swing at the end of the record is outside its band, twice at most; the
* source is scaled on the last record's reading.
set records = 1
while (pad_ratio > $pad_high or pad_ratio < $pad_low) and $records < 3
  let vsrc_new = $vsrc_s*$pad_aim/pad_ratio
  set vsrc_s = "$&vsrc_new"
  alterparam vsrc = $vsrc_s
  reset
  tran $tstep_s $tstop_s
  let t0 = $tstop_s - $window/v(pr_fin)[0]
  let vpd_rec = v(padp)-v(padn)
  meas tran vpp_rec pp vpd_rec from=$&t0 to=$tstop_s
  let pad_ratio = vpp_rec/v(pr_vpad)[0]
  let records = $records + 1
  set records = "$&records"
  echo "pad_ratio_record_$records = $&pad_ratio"
end
let fin = v(pr_fin)[0]
let t0 = $tstop_s - $window/fin
.endc
