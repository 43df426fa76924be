Charge pump current match, noise and amplifier settling
* =============================================================================
* charge_pump.sp  Pump current match, noise and amplifier settling
* =============================================================================
*
* The output is held by a source, the loop filter's 220 pF in the loop, and
* up and dn are held static. Each pump current is the output current with its
* switch on less the idle output current, so the offset sink drops out.
* Every row is taken with gear low, the locked gear. The wide gear's
* currents, its match and the charge that gear's fall leaves on the output
* are printed after them.

.param iref = 10u
.param vout = 0.6
.param up   = 0
.param dn   = 0
.param gear = 0
.param gear_end = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vddcp  vdd_cp  0  {vdd}

* 10 uA into ib from a pMOS mirror at vdd
iref   bias_ref  0  {iref}
xmref  bias_ref  bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmib   ib        bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1

* -----------------------------------------------------------------------------
* Switch levels and the held output
* -----------------------------------------------------------------------------

vup   up   0  {up*vdd}
vupb  upb  0  {(1-up)*vdd}
vdn   dn   0  {dn*vdd}
vdnb  dnb  0  {(1-dn)*vdd}
vgear gear 0  pwl(0 {gear*vdd} 200n {gear*vdd} 201n {gear_end*vdd})

* noise input for .noise, which needs one; it drives nothing
vnin   nin  0  dc 0 ac 1
rnin   nin  0  1k

vo     out_src  0  dc {vout} ac 1
vsense out_src  out  0
hsense noise_i  0    vsense 1

xcp  vdd_cp 0 ib up upb dn dnb out gear charge_pump

* Holds the replica loop's output still in the buffer's loop-gain run alone,
* where it is 1 F; the replica loop feeds the idle branch but is no part of
* the buffer's loop.
chold  xcp.vbp  0  1f

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
set ok = 1

* supply current with the output at 0.6 V, and ib
op
set op_plot = $curplot
let idd_ua = -1e6*i(vddcp) + 10

* output sweeps, idle, up and dn
dc vo 0.3 0.9 0.05
let idle = -i(vsense)
let dum_track = 1000*(v(xcp.dum) - v(out))
let rep_track = 1000*(v(xcp.rep) - v(out))
set idle_plot = $curplot
alterparam up = 1
reset
dc vo 0.3 0.9 0.05
let iup = -i(vsense) - {$idle_plot}.idle
set up_plot = $curplot
alterparam up = 0
alterparam dn = 1
reset
dc vo 0.3 0.9 0.05
let idn = i(vsense) + {$idle_plot}.idle
set dn_plot = $curplot
alterparam dn = 0
reset

let iup_ua   = 1e6*{$up_plot}.iup
let idn_ua   = 1e6*{$dn_plot}.idn
let mismatch = 200*(iup_ua - idn_ua)/(iup_ua + idn_ua)
let cp_mismatch_pct = vecmax(abs(mismatch))
let cp_up_min_ua = vecmin(iup_ua)
let cp_up_max_ua = vecmax(iup_ua)
let cp_dn_min_ua = vecmin(idn_ua)
let cp_dn_max_ua = vecmax(idn_ua)
let cp_track_mv  = vecmax(abs({$idle_plot}.dum_track))
let cp_rep_mv    = vecmax(abs({$idle_plot}.rep_track))
let cp_offset_ua = -1e6*{$idle_plot}.idle[6]
let cp_current_ua = {$op_plot}.idd_ua
let cp_icp_ua    = 0.5*(iup_ua[6] + idn_ua[6])
let cp_icp_min_ua = min(cp_up_min_ua, cp_dn_min_ua)
let cp_icp_max_ua = max(cp_up_max_ua, cp_dn_max_ua)
set locked_icp = "$&cp_icp_ua"
set locked_offset = "$&cp_offset_ua"
print mismatch

* Both currents must flow and the replica loop, which matches them, must
* track the output before the match is printed.
if cp_up_min_ua < 5 | cp_dn_min_ua < 5 | cp_up_max_ua > 100 | cp_dn_max_ua > 100
  set ok = 0
end
if cp_rep_mv > 30
  set ok = 0
end
if $ok = 1
  print cp_mismatch_pct cp_icp_ua cp_icp_min_ua cp_icp_max_ua
  print cp_up_min_ua cp_up_max_ua cp_dn_min_ua cp_dn_max_ua
  print cp_offset_ua cp_rep_mv
end
print cp_track_mv cp_current_ua

* output noise current, up on, dn on and idle, at the output's 0.6 V
foreach state 1 2 0
  set name = idle
  if $state = 1
    alterparam up = 1
    set name = up
  end
  if $state = 2
    alterparam dn = 1
    set name = dn
  end
  reset
  foreach freq 10 100 1000
    noise v(noise_i) vnin lin 1 {$freq}k {$freq}k
    let density = 1e12*onoise_spectrum
    echo "cp_noise_{$name}_{$freq}k_pa = $&density"
    destroy
  end
  alterparam up = 0
  alterparam dn = 0
end
reset

* wide gear: the same sweeps with gear high
alterparam gear = 1
alterparam gear_end = 1
reset
dc vo 0.3 0.9 0.05
let idle = -i(vsense)
set wide_idle_plot = $curplot
alterparam up = 1
reset
dc vo 0.3 0.9 0.05
let iup = -i(vsense) - {$wide_idle_plot}.idle
set wide_up_plot = $curplot
alterparam up = 0
alterparam dn = 1
reset
dc vo 0.3 0.9 0.05
let idn = i(vsense) + {$wide_idle_plot}.idle
set wide_dn_plot = $curplot
alterparam dn = 0
reset
let wide_up_ua = 1e6*{$wide_up_plot}.iup
let wide_dn_ua = 1e6*{$wide_dn_plot}.idn
let wide_mismatch = 200*(wide_up_ua - wide_dn_ua)/(wide_up_ua + wide_dn_ua)
let cp_wide_mismatch_pct = vecmax(abs(wide_mismatch))
let cp_wide_icp_ua = 0.5*(wide_up_ua[6] + wide_dn_ua[6])
let cp_wide_icp_min_ua = min(vecmin(wide_up_ua), vecmin(wide_dn_ua))
let cp_wide_icp_max_ua = max(vecmax(wide_up_ua), vecmax(wide_dn_ua))
let cp_wide_offset_ua = -1e6*{$wide_idle_plot}.idle[6]
let cp_wide_ratio = cp_wide_icp_ua/$locked_icp
let cp_wide_offset_ratio = cp_wide_offset_ua/$locked_offset
let cp_wide_phase_pct = 100*(cp_wide_offset_ratio/cp_wide_ratio - 1)
if vecmin(wide_up_ua) > 5 & vecmin(wide_dn_ua) > 5
  print cp_wide_icp_ua cp_wide_icp_min_ua cp_wide_icp_max_ua cp_wide_mismatch_pct
  print cp_wide_offset_ua cp_wide_ratio cp_wide_offset_ratio cp_wide_phase_pct
end

* Charge into the output from gear's fall at 200 ns, with both switches
* off, dn on and both on: the output current's integral from 180 ns to
* 700 ns less the settled currents before and after the fall.
set fall_worst = 0
foreach state 0 1 2
  if $state > 0
    alterparam dn = 1
  end
  if $state = 2
    alterparam up = 1
  end
  alterparam gear_end = 0
  reset
  tran 0.2n 700n 0 0.2n
  meas tran i_before avg i(vsense) from=150n to=180n
  meas tran i_after  avg i(vsense) from=650n to=700n
  meas tran q_window integ i(vsense) from=180n to=700n
  let q_fall_fc = -1e15*(q_window - i_before*20.5n - i_after*499.5n)
  echo "cp_fall_state{$state}_fc = $&q_fall_fc"
  if abs(q_fall_fc) > abs($fall_worst)
    set fall_worst = "$&q_fall_fc"
  end
  alterparam up = 0
  alterparam dn = 0
end
let cp_fall_fc = $fall_worst
print cp_fall_fc
alterparam gear = 0
reset

* Loop gains of the two unity-gain loops, from their closed-loop responses
* to the output: L = T/(1 - T).
alter chold = 1
ac dec 50 1k 1g
let t_loop = v(xcp.dum)/v(out)
let l_mag  = mag(t_loop/(1 - t_loop))
let l_deg  = 180/pi*cph(t_loop/(1 - t_loop))
meas ac buffer_fc when l_mag=1 fall=1
meas ac buffer_ph find l_deg at=buffer_fc
let cp_buffer_pm_deg  = 180 + buffer_ph
let cp_buffer_ugf_mhz = buffer_fc/1e6
print cp_buffer_pm_deg cp_buffer_ugf_mhz
alter chold = 1f
ac dec 50 1k 1g
let t_loop = v(xcp.rep)/v(out)
let l_mag  = mag(t_loop/(1 - t_loop))
let l_deg  = 180/pi*cph(t_loop/(1 - t_loop))
meas ac replica_fc when l_mag=1 fall=1
meas ac replica_ph find l_deg at=replica_fc
let cp_replica_pm_deg  = 180 + replica_ph
let cp_replica_ugf_mhz = replica_fc/1e6
print cp_replica_pm_deg cp_replica_ugf_mhz
.endc

.end
