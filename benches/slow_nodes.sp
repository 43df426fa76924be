RAGLO slow nodes in the lo deck
* =============================================================================
* slow_nodes.sp  Return level, midpoints and bias filters over the lo window
* =============================================================================

.include $ROOT/benches/raglo_fixture.spi

.save v(lo_i_p) v(lo_i_n) v(ind_p) v(ind_n) v(vtune) v(vfine)
.save v(xdut.xvco.xtank.ib_filt) v(xdut.xvco.xtank.vlevel)
.save v(xdut.xvco.xtank.mid_p) v(xdut.xvco.xtank.mid_n)
.save v(xdut.xvco.xcore.tail_gate) v(xdut.xvco.xcore.filt)

.control
* common mode of the running VCO, for the kick, as in the lo deck
tran 1p 5n 0 2p
let cm = (v(ind_p) + v(ind_n))/2
meas tran kick_cm_v avg cm from=3n to=5n
alterparam kick_cm = $&kick_cm_v
reset

* the lo deck's run, then 30 ns more
tran 1p 60n 0 2p
let lo_i = v(lo_i_p) - v(lo_i_n)
let mid = (v(xdut.xvco.xtank.mid_p) + v(xdut.xvco.xtank.mid_n))/2
let level = v(xdut.xvco.xtank.vlevel)
let mirror = v(xdut.xvco.xtank.ib_filt)
let tail = v(xdut.xvco.xcore.tail_gate)
let filt = v(xdut.xvco.xcore.filt)
let vt = v(vtune)
let vf = v(vfine)

* each node at the operating point, and its means over 2 ns at the window's
* two ends and at 60 ns
foreach node level mirror mid tail filt vt vf
  meas tran {$node}_op find {$node} at=0
  meas tran {$node}_start avg {$node} from=17n to=19n
  meas tran {$node}_end avg {$node} from=29n to=31n
  meas tran {$node}_late avg {$node} from=58n to=60n
  let {$node}_move_uv = 1e6*({$node}_end - {$node}_start)
  let {$node}_after_uv = 1e6*({$node}_late - {$node}_end)
  print {$node}_move_uv {$node}_after_uv
end

* output frequency over the lo window and 30 ns later
meas tran i_first when lo_i=0 rise=1 from=18n
meas tran i_last when lo_i=0 rise=25 from=18n
meas tran j_first when lo_i=0 rise=1 from=48n
meas tran j_last when lo_i=0 rise=25 from=48n
let f_window_mhz = 24/(i_last - i_first)/1e6
let f_late_mhz = 24/(j_last - j_first)/1e6
print f_window_mhz f_late_mhz
.endc
.end
