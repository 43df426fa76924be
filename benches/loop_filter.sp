Loop filter impedance, vset and hold switches
* =============================================================================
* loop_filter.sp  Filter impedance, vset and the hold switches
* =============================================================================
*
* Copy a: the filter with hold low, its pump node fed an AC test current,
* against an ideal network of the design values (scripts/loop_filter_sizing.py)
* fed alike. Copy b: the filter with the pump and the slow path on its nodes,
* hold rising at 0.5 us with vfine, vtune and the filter away from vset.
* Copy c: vset rising after its bias current starts. Copy d: the filter
* alone, held at vset, then gear high from 1 to 3 us, for the charge that
* gear's switches leave on the filter.
* The pump's up and dn stay low, as the detector holds them while hold is
* high. vfine's load is the fine varactor pair, 0.17 pF here: the tank cell's
* vfine input measured 0.05 to 0.17 pF at 1 kHz over 0.2 to 1.0 V and the
* four corners (band code 8, p and n at the core's 0.44 V common mode).

.param cfine = 0.17p
.param vfine_start = 0.9
.param vtune_start = 0.2
.param vcp_start   = 0.9
.param gear        = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vdda   vdd_a   0  {vdd}
vddb   vdd_b   0  {vdd}

* 10 uA into each filter's ib, 10 uA into the pump's and 2 uA into the slow
* path's, from pMOS mirrors at vdd; ib_f starts at 10 ns for vset's rise
iref   bias_ref  0  10u
iref_c bias_c    0  pwl(0 0 10n 0 11n 10u)
xmref  bias_ref  bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmrc   bias_c    bias_c    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmiba  ib_a      bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmibb  ib_b      bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmibf  ib_f      bias_c    vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmibp  ib_p      bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmibs  ib_s      bias_ref  vdd  vdd  sg13_lv_pmos w=2u l=1u ng=1 m=1
xmibd  ib_d      bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1

* -----------------------------------------------------------------------------
* Copy a: impedance against the design values
* -----------------------------------------------------------------------------

vhold_a  hold_a  0  0
vgear    gear    0  {gear*vdd}
itest_a  0       cp_a  dc 0 ac 1
ivset    0       set_a dc 0 ac 0
vnin     nin     0     dc 0 ac 1
rnin     nin     0     1k
rdc_a    cp_a    vdc_a 1G
vdc_a    vdc_a   0     0.6
xa       vdd_a 0 ib_a hold_a cp_a fine_a tune_a set_a gear loop_filter
cfa      fine_a  0  {cfine}
rta      tune_a  set_a  1G

* ideal network of the design values, for the same features
itest_r  0       cp_r  dc 0 ac 1
rdc_r    cp_r    0     1G
c1_r     cp_r    0     6.22p
r2_r     cp_r    c2_r  46.9k
c2_r     c2_r    0     211.4p
r3_r     cp_r    fine_r 114k
c3_r     fine_r  0     {2p + cfine}

* -----------------------------------------------------------------------------
* Copy b: hold switches with the pump and the slow path on the filter
* -----------------------------------------------------------------------------

vhold_b  hold_b  0  pwl(0 0 500n 0 500.1n {vdd})
vlow     low     0  0
vhigh    high    0  {vdd}
xb       vdd_b 0 ib_b hold_b cp_b fine_b tune_b set_b low loop_filter
cfb      fine_b  0  {cfine}
xpump    vdd 0 ib_p low high low high cp_b low charge_pump
xslow    vdd 0 ib_s fine_b set_b tune_b low coarse

* Starting levels, set by bench switches that open at 0.4 us, before hold
* rises; open, they leave 1 TOhm.
vpre     pre     0  pwl(0 1 400n 1 410n 0)
vstart_c start_cp    0  {vcp_start}
vstart_f start_fine  0  {vfine_start}
vstart_t start_tune  0  {vtune_start}
spre_cp  cp_b    start_cp    pre 0 preset
spre_c2  xb.c2   start_cp    pre 0 preset
spre_f   fine_b  start_fine  pre 0 preset
spre_t   tune_b  start_tune  pre 0 preset
.model preset sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

* -----------------------------------------------------------------------------
* Copy c: vset's rise from ib, hold low
* -----------------------------------------------------------------------------

xc       vdd 0 ib_f 0 cp_c fine_c tune_c set_c 0 loop_filter
rcp_c    cp_c    vdc_a  1G
rtune_c  tune_c  vdc_a  1G

* -----------------------------------------------------------------------------
* Copy d: gear's switches on the held filter
* -----------------------------------------------------------------------------

vhold_d  hold_d  0  pwl(0 {vdd} 500n {vdd} 500.1n 0)
vgear_d  gear_d  0  pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
xd       vdd 0 ib_d hold_d cp_d fine_d tune_d set_d gear_d loop_filter
cfd      fine_d  0  {cfine}
rtune_d  tune_d  set_d  1G


* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
set ok = 1

* vset at the operating point, and the supply and ib with hold low and high
op
let vsup = v(vdd)
let lf_vset_mv = 1000*v(set_a)
let lf_current_ua = -1e6*i(vdda) + 10
set vset_op = "$&lf_vset_mv"
print lf_vset_mv lf_current_ua
alter vhold_a dc = $&vsup
op
let lf_current_hold_ua = -1e6*i(vdda) + 10
print lf_current_hold_ua

* hold buffer's loop gain, L = T/(1 - T) of the follower, with hold high
alter itest_a ac = 0
alter ivset ac = 1
ac dec 50 1k 1g
let t_loop = v(xa.vhold)/v(set_a)
let l_mag  = mag(t_loop/(1 - t_loop))
let l_deg  = 180/pi*cph(t_loop/(1 - t_loop))
meas ac hold_fc when l_mag=1 fall=1
meas ac hold_ph find l_deg at=hold_fc
let lf_hold_pm_deg   = 180 + hold_ph
let lf_hold_ugf_mhz  = hold_fc/1e6
print lf_hold_pm_deg lf_hold_ugf_mhz
alter ivset ac = 0
alter itest_a ac = 1
alter vhold_a dc = 0

* Impedance with hold low: the capacitance at 100 Hz, the frequency where the
* transimpedance's phase rises through -60 degrees after the zero, and where
* it falls through -135 degrees past the two poles, each against the ideal
* network's.
ac dec 100 10 100meg
let z_cell  = v(fine_a)
let z_ideal = v(fine_r)
let ph_cell  = 180/pi*cph(z_cell)
let ph_ideal = 180/pi*cph(z_ideal)
let mag_cell  = mag(z_cell)
let mag_ideal = mag(z_ideal)
meas ac zlow_cell  find mag_cell  at=100
meas ac zlow_ideal find mag_ideal at=100
meas ac zero_cell  when ph_cell=-60  rise=1
meas ac zero_ideal when ph_ideal=-60 rise=1
meas ac pole_cell  when ph_cell=-135  fall=1
meas ac pole_ideal when ph_ideal=-135 fall=1
meas ac peak_cell  max ph_cell  from=1e3 to=1e7
meas ac peak_ideal max ph_ideal from=1e3 to=1e7
let lf_ctotal_pf     = 1e12/(2*pi*100*zlow_cell)
let lf_cap_pct       = 100*zlow_ideal/zlow_cell
let lf_zero_khz      = zero_cell/1e3
let lf_zero_pct      = 100*zero_cell/zero_ideal
let lf_pole_khz      = pole_cell/1e3
let lf_pole_pct      = 100*pole_cell/pole_ideal
let lf_phase_peak_deg = peak_cell
let lf_phase_peak_ideal_deg = peak_ideal
print lf_ctotal_pf lf_cap_pct lf_zero_khz lf_zero_pct lf_pole_khz lf_pole_pct lf_phase_peak_deg lf_phase_peak_ideal_deg
set locked_zero = "$&zero_cell"
set locked_pole = "$&pole_cell"
set ctotal = "$&lf_ctotal_pf"

* the same features with gear high: the zero and the poles should all move
* up by the square root of the pump's ratio, 2.9
alterparam gear = 1
reset
ac dec 100 10 100meg
let z_cell  = v(fine_a)
let ph_cell = 180/pi*cph(z_cell)
let mag_cell = mag(z_cell)
meas ac zlow_wide find mag_cell at=100
meas ac zero_wide when ph_cell=-60  rise=1
meas ac pole_wide when ph_cell=-135 fall=1
let lf_wide_ctotal_pf  = 1e12/(2*pi*100*zlow_wide)
let lf_wide_zero_khz   = zero_wide/1e3
let lf_wide_pole_khz   = pole_wide/1e3
let lf_wide_zero_ratio = zero_wide/$locked_zero
let lf_wide_pole_ratio = pole_wide/$locked_pole
print lf_wide_ctotal_pf lf_wide_zero_khz lf_wide_pole_khz lf_wide_zero_ratio lf_wide_pole_ratio
alterparam gear = 0
reset

* vfine noise with hold low and the pump node open, and vset's
noise v(fine_a) vnin lin 1 100k 100k
let density = 1e9*onoise_spectrum
echo "lf_vfine_noise_100k_nv = $&density"
noise v(fine_a) vnin lin 1 1meg 1meg
let density = 1e9*onoise_spectrum
echo "lf_vfine_noise_1m_nv = $&density"
noise v(set_a) vnin lin 1 100k 100k
let density = 1e9*onoise_spectrum
echo "lf_vset_noise_100k_nv = $&density"

* Hold rising at 0.5 us, from the starting levels: power-up with
* every node at 0 V, then the filter at 0.9 V with vtune at 0.2 V, then the
* filter at 0.3 V with vtune at 1.0 V. Settled means within 1 mV of the level
* at 8 us, which is 0.55 MHz on vtune at 555 MHz/V, and the last microsecond
* must not move by more than 0.2 mV. The level's offset from vset is the
* hold buffer's and is printed apart.
set hold_worst = 0
set hold_error = 0
set drift = 0
foreach case 1 2 3
  if $case = 1
    alterparam vcp_start = 0
    alterparam vfine_start = 0
    alterparam vtune_start = 0
  end
  if $case = 2
    alterparam vcp_start = 0.9
    alterparam vfine_start = 0.9
    alterparam vtune_start = 0.2
  end
  if $case = 3
    alterparam vcp_start = 0.3
    alterparam vfine_start = 0.3
    alterparam vtune_start = 1.0
  end
  reset
  tran 2n 8u 0 10n
  meas tran fine_end find v(fine_b) at=8u
  meas tran tune_end find v(tune_b) at=8u
  meas tran cp_end   find v(cp_b)   at=8u
  meas tran fine_7u  find v(fine_b) at=7u
  meas tran tune_7u  find v(tune_b) at=7u
  meas tran set_end  find v(set_b)  at=8u
  let err_fine = abs(v(fine_b) - fine_end)
  let err_tune = abs(v(tune_b) - tune_end)
  let err_cp   = abs(v(cp_b) - cp_end)
  meas tran fine_in when err_fine=1m fall=last
  meas tran tune_in when err_tune=1m fall=last
  meas tran cp_in   when err_cp=1m   fall=last
  let hold_us  = 1e6*(max(fine_in, tune_in) - 500n)
  let cp_us    = 1e6*(cp_in - 500n)
  let error_mv = 1000*max(max(abs(fine_end - set_end), abs(tune_end - set_end)), abs(cp_end - set_end))
  let drift_mv = 1000*max(abs(fine_end - fine_7u), abs(tune_end - tune_7u))
  if $case = 1
    meas tran gear_before find v(fine_d) at=0.9u
    meas tran gear_high   find v(fine_d) at=2.9u
    meas tran gear_after  find v(fine_d) at=6u
    meas tran gear_end    find v(fine_d) at=8u
    meas tran c2_high     find v(xd.c2)  at=2.9u
    meas tran c2_after    find v(xd.c2)  at=6u
    let lf_gear_rise_mv  = 1000*(gear_high - gear_before)
    let lf_gear_fall_mv  = 1000*(gear_after - gear_high)
    let lf_gear_fall_fc  = lf_gear_fall_mv*$ctotal
    let lf_gear_drift_mv = 1000*(gear_end - gear_after)
    let lf_gear_spread_mv = 1000*(c2_after - gear_after)
    print lf_gear_rise_mv lf_gear_fall_mv lf_gear_fall_fc lf_gear_drift_mv lf_gear_spread_mv
  end
  echo "lf_hold_case{$case}_us = $&hold_us"
  echo "lf_hold_case{$case}_cp_us = $&cp_us"
  if hold_us > $hold_worst
    set hold_worst = "$&hold_us"
  end
  if error_mv > $hold_error
    set hold_error = "$&error_mv"
  end
  if drift_mv > $drift
    set drift = "$&drift_mv"
  end
end

* vset's rise after ib_f starts at 10 ns, to within 1 mV of its level at 8 us
meas tran setc_end find v(set_c) at=8u
let err_set = abs(v(set_c) - setc_end)
meas tran set_in when err_set=1m fall=last
let lf_vset_settle_us = 1e6*(set_in - 10n)
let lf_hold_us = $hold_worst
let lf_hold_error_mv = $hold_error
let lf_hold_drift_mv = $drift
if lf_hold_drift_mv > 0.2 | lf_hold_error_mv > 20
  set ok = 0
end
if $ok = 1
  print lf_hold_us lf_hold_error_mv lf_hold_drift_mv lf_vset_settle_us
end
.endc

.end
