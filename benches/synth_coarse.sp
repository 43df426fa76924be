Slow-path integrator gain and noise for the loop model
* =============================================================================
* synth_coarse.sp  Integrator f_int, output noise and largest current
* =============================================================================
*
* Copy a: the integrator as a unity-gain follower, its loop broken in AC at
* the vset input, as in the coarse bench; its loop gain crosses unity at
* f_int. Copy b: vtune held at 0.6 V by a source, for the output noise
* current and the current at a large input. vtune's load is the main
* varactor pair, 0.8 pF. f_int and the currents are taken again with gear
* high, for the lock's fast gear; the noise is the locked gear's.

.param iref  = 2u
.param vref  = 0.6
.param cload = 0.8p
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
vforce force_b  0  dc {vref} ac 1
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

* current into vtune at vfine 0.3 V above and below vset, where the pair is
* fully steered
alterparam delta = 0.3
reset
op
set source_na = "$&i(vsense)"
alterparam delta = -0.3
reset
op
set sink_na = "$&i(vsense)"
alterparam delta = 0
reset

* follower loop gain of copy a
ac dec 50 1 10meg
let loop_gain = -v(vtune_a)/v(back_a)
let loop_mag  = mag(loop_gain)
meas ac unity when loop_mag=1 fall=1
meas ac mag_1k find loop_mag at=1e3
set unity_hz = "$&unity"
set gain_1k = "$&mag_1k"

* capacitance on vtune at 1 kHz, which the integrator charges
ac lin 1 1k 1k
let cap_pf = 1e12*imag(i(vsense))/(2*pi*1e3)
set cap = "$&cap_pf"

* output noise current with vtune held
foreach freq 1 10 100 1000 10000
  noise v(noise_i) vnin lin 1 {$freq}k {$freq}k
  let density = 1e15*onoise_spectrum
  echo "coarse_noise_{$freq}k_fa = $&density"
  destroy
end

* fast gear
alterparam fast = 1
alterparam delta = 0.3
reset
op
set fast_source_na = "$&i(vsense)"
alterparam delta = -0.3
reset
op
set fast_sink_na = "$&i(vsense)"
alterparam delta = 0
reset
ac dec 50 1 10meg
let loop_gain = -v(vtune_a)/v(back_a)
let loop_mag  = mag(loop_gain)
meas ac fast_unity when loop_mag=1 fall=1
meas ac fast_mag_1k find loop_mag at=1e3
set fast_unity_hz = "$&fast_unity"
set fast_gain_1k = "$&fast_mag_1k"
alterparam fast = 0
reset

let slow_f_int_hz     = $unity_hz
let slow_f_int_1k_hz  = 1e3*$gain_1k
let slow_source_na    = -1e9*$source_na
let slow_sink_na      = -1e9*$sink_na
let slow_cap_pf       = $cap
let slow_fast_f_int_hz    = $fast_unity_hz
let slow_fast_f_int_1k_hz = 1e3*$fast_gain_1k
let slow_fast_source_na   = -1e9*$fast_source_na
let slow_fast_sink_na     = -1e9*$fast_sink_na

* an integrator's gain between f_int and 1 kHz, and vtune driven each way
if abs(slow_f_int_1k_hz/slow_f_int_hz - 1) > 0.05
  set ok = 0
end
if slow_source_na < 0.1 | slow_sink_na > -0.1
  set ok = 0
end
if abs(slow_fast_f_int_1k_hz/slow_fast_f_int_hz - 1) > 0.1
  set ok = 0
end
if slow_fast_source_na < 0.1 | slow_fast_sink_na > -0.1
  set ok = 0
end
if $ok = 1
  print slow_f_int_hz slow_f_int_1k_hz slow_cap_pf slow_source_na slow_sink_na
  print slow_fast_f_int_hz slow_fast_f_int_1k_hz slow_fast_source_na slow_fast_sink_na
end
.endc

.end
