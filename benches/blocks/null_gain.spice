null amplifier open-loop gain over the nout span
.include bias_reference.spice
vdd vdd 0 {vdd}
vsupply supply 0 {vdd}
vinp nip 0 {vcm} ac 0
vinn inn 0 {vcm}
xnull supply 0 nip inn vhold vhold vbp vbpc vbn vbnc nout az_null

* nout held at vhold plus a step
vout nout level dc 0 ac 0
vlevel level vhold dc 0

.control
op
let vhold_mv = 1000*v(vhold)
echo vhold_mv = $&vhold_mv
let headroom = 1000*(v(xnull.common) - @m.xnull.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
echo primary_headroom_mv = $&headroom
let headroom = 1000*(v(vdd) - v(xnull.fold1) - @m.xnull.xmsource1.msky130_fd_pr__pfet_01v8[vdsat])
echo fold_headroom_mv = $&headroom
let current = -1e6*i(vsupply)
echo null_current_ua = $&current
let mirror_node = 1000*v(xnull.mirror)
echo mirror_node_mv = $&mirror_node

set worst_span = 1000
set worst_own = 1000
foreach level -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1
  alter vlevel dc = $level
  alter vinp ac = 1
  alter vout ac = 0
  ac lin 1 1 1
  let gm_in = mag(i(vout))
  set gm_value = "$&gm_in"
  alter vinp ac = 0
  alter vout ac = 1
  ac lin 1 1 1
  let g_out = mag(i(vout))
  let gain = 20*log10($gm_value/g_out)
  echo nout_step $level gain_db $&gain
  if gain < $worst_span
    set worst_span = "$&gain"
  end
  if abs($level) < 0.06
    if gain < $worst_own
      set worst_own = "$&gain"
    end
  end
end
echo gain_span_min_db = $worst_span
echo gain_own_min_db = $worst_own
.endc
.end
