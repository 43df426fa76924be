Pump currents, idle current and noise for the loop model
* =============================================================================
* synth_pump.sp  Pump currents, idle current and noise at 0.6 V
* =============================================================================
*
* The output is held at 0.6 V by a source, with up and dn static, as in the
* charge_pump bench. Pump currents are taken against the idle output current,
* which is the offset sink and what leaks besides it. The currents and the
* sweep are taken again with gear high for the lock's wide gear, and the
* charge that gear's fall leaves on the output with up and dn on, as the
* fall comes on the reference edge that raises dn while up, in lock, is
* already on; the noise is the locked gear's.

.param iref = 10u
.param up   = 0
.param dn   = 0
.param gear = 0
.param gear_end = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vddcp  vdd_cp  0  {vdd}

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

vo     out_src  0    0.6
vsense out_src  out  0
hsense noise_i  0    vsense 1

xcp  vdd_cp 0 ib up upb dn dnb out gear charge_pump

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
set ok = 1

* idle, up alone, dn alone; current into out is positive
op
let idle = -i(vsense)
let offset = @n.xcp.xmoff.nsg13_lv_nmos[ids]
set idle_plot = $curplot
alterparam up = 1
reset
op
let iup = -i(vsense) - {$idle_plot}.idle
set up_plot = $curplot
alterparam up = 0
alterparam dn = 1
reset
op
let idn = i(vsense) + {$idle_plot}.idle
set dn_plot = $curplot
alterparam dn = 0
reset

let pump_up_ua     = 1e6*{$up_plot}.iup
let pump_dn_ua     = 1e6*{$dn_plot}.idn
let pump_idle_ua   = 1e6*{$idle_plot}.idle
let pump_offset_ua = 1e6*{$idle_plot}.offset
let pump_leak_ua   = pump_idle_ua + pump_offset_ua
let pump_mismatch_pct = 200*(pump_up_ua - pump_dn_ua)/(pump_up_ua + pump_dn_ua)
set locked_up = "$&pump_up_ua"
set locked_dn = "$&pump_dn_ua"
if pump_up_ua < 5 | pump_dn_ua < 5 | pump_up_ua > 100 | pump_dn_ua > 100
  set ok = 0
end
if pump_offset_ua < 0
  set ok = 0
end
if $ok = 1
  print pump_up_ua pump_dn_ua pump_mismatch_pct pump_idle_ua pump_offset_ua pump_leak_ua
end

* currents against the output from 0 to 1 V, beyond the 0.3 to 0.9 V where
* they match, for the lock's large swings: rows of v, up, dn and idle in uA
dc vo 0 1 0.1
let idle = -1e6*i(vsense)
set idle_plot = $curplot
alterparam up = 1
reset
dc vo 0 1 0.1
let iup = -1e6*i(vsense) - {$idle_plot}.idle
set up_plot = $curplot
alterparam up = 0
alterparam dn = 1
reset
dc vo 0 1 0.1
let idn = 1e6*i(vsense) + {$idle_plot}.idle
set dn_plot = $curplot
alterparam dn = 0
reset
let index = 0
while index < 11
  let level = 0.1*index
  let row_up = {$up_plot}.iup[index]
  let row_dn = {$dn_plot}.idn[index]
  let row_idle = {$idle_plot}.idle[index]
  echo "pump_sweep_$&index = $&level $&row_up $&row_dn $&row_idle"
  let index = index + 1
end

* wide gear: currents at 0.6 V and the sweep again, with gear high
alterparam gear = 1
alterparam gear_end = 1
reset
op
let idle = -i(vsense)
set idle_plot = $curplot
alterparam up = 1
reset
op
let iup = -i(vsense) - {$idle_plot}.idle
set up_plot = $curplot
alterparam up = 0
alterparam dn = 1
reset
op
let idn = i(vsense) + {$idle_plot}.idle
set dn_plot = $curplot
alterparam dn = 0
reset
let pump_wide_up_ua   = 1e6*{$up_plot}.iup
let pump_wide_dn_ua   = 1e6*{$dn_plot}.idn
let pump_wide_idle_ua = 1e6*{$idle_plot}.idle
if pump_wide_up_ua > 2*$locked_up & pump_wide_dn_ua > 2*$locked_dn
  print pump_wide_up_ua pump_wide_dn_ua pump_wide_idle_ua
end

dc vo 0 1 0.1
let idle = -1e6*i(vsense)
set idle_plot = $curplot
alterparam up = 1
reset
dc vo 0 1 0.1
let iup = -1e6*i(vsense) - {$idle_plot}.idle
set up_plot = $curplot
alterparam up = 0
alterparam dn = 1
reset
dc vo 0 1 0.1
let idn = 1e6*i(vsense) + {$idle_plot}.idle
set dn_plot = $curplot
reset
let index = 0
while index < 11
  let level = 0.1*index
  let row_up = {$up_plot}.iup[index]
  let row_dn = {$dn_plot}.idn[index]
  let row_idle = {$idle_plot}.idle[index]
  echo "pump_wide_sweep_$&index = $&level $&row_up $&row_dn $&row_idle"
  let index = index + 1
end

* charge into the output from gear's fall at 200 ns, up and dn on: the
* output current's integral over 180 to 700 ns less the settled currents
alterparam up = 1
alterparam dn = 1
alterparam gear_end = 0
reset
tran 0.2n 700n 0 0.2n
meas tran i_before avg i(vsense) from=150n to=180n
meas tran i_after  avg i(vsense) from=650n to=700n
meas tran q_window integ i(vsense) from=180n to=700n
let pump_fall_fc = -1e15*(q_window - i_before*20.5n - i_after*499.5n)
print pump_fall_fc
alterparam up = 0
alterparam dn = 0
alterparam gear = 0
reset

* output noise current, up on, dn on and idle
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
  foreach freq 1 10 100 1000 10000
    noise v(noise_i) vnin lin 1 {$freq}k {$freq}k
    let density = 1e12*onoise_spectrum
    echo "pump_noise_{$name}_{$freq}k_pa = $&density"
    destroy
  end
  alterparam up = 0
  alterparam dn = 0
end

.endc

.end
