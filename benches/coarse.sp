Slow-path integrator gain, stability, capacitance and swing
* =============================================================================
* coarse.sp  gm-C integrator onto vtune, loaded by the tank
* =============================================================================
*
* Two copies of the integrator. Copy a runs as a unity-gain follower whose
* loop is broken in AC at its vset input; its loop gain Gm/(sC) crosses unity
* at f_int. Copy b has vtune held by a source, for its output current,
* capacitance and noise.
*
* vtune's load is the main varactor pair, 0.8 pF here: the tank cell's
* vtune input measured 0.23 to 0.83 pF at 1 kHz over 0.2 to 1.0 V and the
* four corners (band code 8, p and n at the core's 0.44 V common mode).

.param iref  = 2u
.param vref  = 0.6
.param cload = 0.8p
.param vt    = 0.6
.param delta = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vdda   vdd_a   0  {vdd}
vddb   vdd_b   0  {vdd}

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
xa     vdd_a 0 ib_a fine_a back_a vtune_a coarse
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
xb     vdd_b 0 ib_b fine_b set_b vtune_b coarse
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

* supply current, and ib
op
let coarse_current_ua = -1e6*i(vddb) + 2
let coarse_swing_pct = $swing_pct
let coarse_cap_min_pf = $cap_min
let coarse_cap_max_pf = $cap_max
let coarse_cap_spread_pct = 100*(coarse_cap_max_pf - coarse_cap_min_pf)/coarse_cap_min_pf
let coarse_f_int_hz = $unity_hz
let coarse_f_int_1k_hz = 1e3*$gain_1k
let coarse_pm_deg = 180 + $unity_phase
let coarse_excess_100k_deg = -90 - $phase_100k
let coarse_zero_khz = coarse_f_int_hz*555/41.5/1e3

* the loop gain must be an integrator's between f_int and 1 kHz
if abs(coarse_f_int_1k_hz/coarse_f_int_hz - 1) > 0.05
  set ok = 0
end
if $ok = 1
  print coarse_swing_pct coarse_cap_min_pf coarse_cap_max_pf coarse_cap_spread_pct
  print coarse_f_int_hz coarse_f_int_1k_hz coarse_zero_khz coarse_pm_deg coarse_excess_100k_deg coarse_current_ua
end
.endc

.end
