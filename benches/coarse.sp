Slow-path integrator gain, stability, capacitance and swing
* =============================================================================
* coarse.sp  gm-C integrator onto vtune, loaded by the tank
* =============================================================================
*
* Two copies of the integrator. Copy a runs as a unity-gain follower whose
* loop is broken in AC at its vset input; its loop gain Gm/(sC) crosses unity
* at f_int. Copy b has vtune held by a source, for its output current,
* capacitance and noise. Both copies run in the locked gear (gear low), then
* f_int, the margin and the slew currents again in the fast gear.
*
* vtune's load is the main varactor pair, 0.8 pF here: the tank cell's
* vtune input measured 0.23 to 0.83 pF at 1 kHz over 0.2 to 1.0 V and the
* four corners (band code 8, p and n at the core's 0.44 V common mode).

.param iref  = 2u
.param vref  = 0.6
.param cload = 0.8p
.param vt    = 0.6
.param delta = 0
.param fast  = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vdda   vdd_a   0  {vdd}
vddb   vdd_b   0  {vdd}
vgear  gear    0  {fast*vdd}

* 2 uA into each ib from a pMOS mirror at vdd
iref   bias_ref  0  {2*iref}
xmref  bias_ref  bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=2
xmiba  ib_a      bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmibb  ib_b      bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1

* -----------------------------------------------------------------------------
* Copy a: follower, loop broken at vset
* -----------------------------------------------------------------------------

vfa    fine_a  0  {vref}
lbreak vtune_a back_a  1G
cinj   back_a  inj_a   1
vinj   inj_a   0       dc 0 ac 1
xa     vdd_a 0 ib_a fine_a back_a vtune_a gear coarse
cla    vtune_a 0 {cload}

* -----------------------------------------------------------------------------
* Copy b: vtune held
* -----------------------------------------------------------------------------

vfb    fine_b   0  dc {vref+delta}
vsb    set_b    0  {vref}
vforce force_b  0  dc {vt} ac 1
vsense force_b  vtune_b  0
hsense noise_i  0  vsense 1
vnin   nin  0  dc 0 ac 1
rnin   nin  0  1k
xb     vdd_b 0 ib_b fine_b set_b vtune_b gear coarse
clb    vtune_b 0 {cload}

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
set ok = 1

* Output current at both ends of vtune and mid-range, 50 mV either way.
* vtune must rise while vfine is above vset, and keep half its current at
* the end it is driven toward.
foreach level 2 6 10
  alterparam vt = {$level/10}
  alterparam delta = 0.05
  reset
  op
  set source_{$level} = "$&i(vsense)"
  alterparam delta = -0.05
  reset
  op
  set sink_{$level} = "$&i(vsense)"
end
alterparam delta = 0
alterparam vt = 0.6
reset
let source_mid  = -1e9*$source_6
let sink_mid    = -1e9*$sink_6
let source_top  = -1e9*$source_10
let sink_bottom = -1e9*$sink_2
if source_mid < 0.1 | sink_mid > -0.1
  set ok = 0
end
let swing = 100*min(source_top/source_mid, sink_bottom/sink_mid)
set swing_pct = "$&swing"

* capacitance on vtune at 1 kHz over 0.2 to 1.0 V
set cap_min = 1e9
set cap_max = 0
foreach level 2 3 4 5 6 7 8 9 10
  alter vforce dc = {$level/10}
  ac lin 1 1k 1k
  let cap_pf = 1e12*imag(i(vsense))/(2*pi*1e3)
  echo "coarse_cap_{$level}_pf = $&cap_pf"
  if cap_pf < $cap_min
    set cap_min = "$&cap_pf"
  end
  if cap_pf > $cap_max
    set cap_max = "$&cap_pf"
  end
end
alter vforce dc = 0.6

* follower loop gain of copy a
ac dec 50 1 10meg
let loop_gain = -v(vtune_a)/v(back_a)
let loop_mag  = mag(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)
meas ac unity when loop_mag=1 fall=1
meas ac unity_deg find loop_deg at=unity
meas ac mag_1k find loop_mag at=1e3
meas ac deg_100k find loop_deg at=100e3
set unity_hz = "$&unity"
set unity_phase = "$&unity_deg"
set gain_1k = "$&mag_1k"
set phase_100k = "$&deg_100k"

* output noise current with vtune held at 0.6 V
foreach freq 1 100
  noise v(noise_i) vnin lin 1 {$freq}k {$freq}k
  let density = 1e15*onoise_spectrum
  echo "coarse_noise_{$freq}k_fa = $&density"
end

* current into vtune at vfine 0.3 V either side of vset, pair fully steered
alterparam delta = 0.3
reset
op
set slow_source = "$&i(vsense)"
alterparam delta = -0.3
reset
op
set slow_sink = "$&i(vsense)"

* supply current, and ib
alterparam delta = 0
reset
op
let supply_ua = -1e6*i(vddb) + 2
set current_ua = "$&supply_ua"

* fast gear: slew currents, follower loop gain and supply current
alterparam fast = 1
alterparam delta = 0.3
reset
op
set fast_source = "$&i(vsense)"
alterparam delta = -0.3
reset
op
set fast_sink = "$&i(vsense)"
alterparam delta = 0
reset
ac dec 50 1 10meg
let loop_gain = -v(vtune_a)/v(back_a)
let loop_mag  = mag(loop_gain)
let loop_deg  = 180/pi*cph(loop_gain)
meas ac fast_unity when loop_mag=1 fall=1
meas ac fast_unity_deg find loop_deg at=fast_unity
meas ac fast_mag_1k find loop_mag at=1e3
set fast_unity_hz = "$&fast_unity"
set fast_unity_phase = "$&fast_unity_deg"
set fast_gain_1k = "$&fast_mag_1k"
op
let supply_ua = -1e6*i(vddb) + 2
set fast_current_ua = "$&supply_ua"
alterparam fast = 0
reset
let coarse_current_ua = $current_ua
let coarse_fast_current_ua = $fast_current_ua
let coarse_swing_pct = $swing_pct
let coarse_cap_min_pf = $cap_min
let coarse_cap_max_pf = $cap_max
let coarse_cap_spread_pct = 100*(coarse_cap_max_pf - coarse_cap_min_pf)/coarse_cap_min_pf
let coarse_f_int_hz = $unity_hz
let coarse_f_int_1k_hz = 1e3*$gain_1k
let coarse_pm_deg = 180 + $unity_phase
let coarse_excess_100k_deg = -90 - $phase_100k
let coarse_zero_khz = coarse_f_int_hz*555/41.5/1e3
let coarse_source_na = -1e9*$slow_source
let coarse_sink_na = -1e9*$slow_sink
let coarse_slew_up_v_s = coarse_source_na/coarse_cap_min_pf*1e3
let coarse_slew_down_v_s = -coarse_sink_na/coarse_cap_min_pf*1e3
let coarse_fast_f_int_hz = $fast_unity_hz
let coarse_fast_f_int_1k_hz = 1e3*$fast_gain_1k
let coarse_fast_pm_deg = 180 + $fast_unity_phase
let coarse_fast_source_na = -1e9*$fast_source
let coarse_fast_sink_na = -1e9*$fast_sink
let coarse_fast_slew_up_v_s = coarse_fast_source_na/coarse_cap_min_pf*1e3
let coarse_fast_slew_down_v_s = -coarse_fast_sink_na/coarse_cap_min_pf*1e3
let coarse_gear_ratio = coarse_fast_f_int_hz/coarse_f_int_hz
let coarse_gear_slew_ratio = min(coarse_fast_source_na/coarse_source_na, coarse_fast_sink_na/coarse_sink_na)

* The loop gain must be an integrator's between f_int and 1 kHz in the
* locked gear; the fast gear's f_int lies near 1 kHz, so its gain at 1 kHz
* is checked against f / f_int instead. vtune must be driven each way in
* both gears.
if abs(coarse_f_int_1k_hz/coarse_f_int_hz - 1) > 0.05
  set ok = 0
end
if abs(coarse_fast_f_int_1k_hz/coarse_fast_f_int_hz - 1) > 0.1
  set ok = 0
end
if coarse_source_na < 0.1 | coarse_sink_na > -0.1 | coarse_fast_source_na < 0.1 | coarse_fast_sink_na > -0.1
  set ok = 0
end
if $ok = 1
  print coarse_swing_pct coarse_cap_min_pf coarse_cap_max_pf coarse_cap_spread_pct
  print coarse_f_int_hz coarse_f_int_1k_hz coarse_zero_khz coarse_pm_deg coarse_excess_100k_deg coarse_current_ua
  print coarse_source_na coarse_sink_na coarse_slew_up_v_s coarse_slew_down_v_s
  print coarse_fast_f_int_hz coarse_fast_f_int_1k_hz coarse_fast_pm_deg coarse_fast_current_ua
  print coarse_fast_source_na coarse_fast_sink_na coarse_fast_slew_up_v_s coarse_fast_slew_down_v_s
  print coarse_gear_ratio coarse_gear_slew_ratio
end
.endc

.end
