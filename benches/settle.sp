RAGLO frequency settling after enable
* =============================================================================
* settle.sp  RAGLO output frequency 1 us after enable
* =============================================================================

.param code    = 8
.param vtune_v = 0.6
.param vfine_v = 0.6
.param bit3    = {floor(code/8) - 2*floor(code/16)}
.param bit2    = {floor(code/4) - 2*floor(code/8)}
.param bit1    = {floor(code/2) - 2*floor(code/4)}
.param bit0    = {code - 2*floor(code/2)}

* Tank and divider noise as in the start-up bench, so the VCO starts from its
* own noise level and the divider's symmetry is broken.
.param noise_rms = 3.1u
.param divider_noise_rms = 1.9u

* -----------------------------------------------------------------------------
* Supplies and inputs: ibias flows from the start, en rises at 2 ns
* -----------------------------------------------------------------------------
vdd    vdd     0 {vdd}
ibias  vdd     ibias 100u
vtsrc  vtsrc   0 {vtune_v}
rtune  vtsrc   vtune 10k
vfsrc  vfsrc   0 {vfine_v}
rfine  vfsrc   vfine 10k
ven    ensrc   0 pulse(0 {vdd} 2n 50p 50p 1 2)
ren    ensrc   en 200
vb3    b3src   0 {bit3*vdd}
vb2    b2src   0 {bit2*vdd}
vb1    b1src   0 {bit1*vdd}
vb0    b0src   0 {bit0*vdd}
rb3    b3src   band3 200
rb2    b2src   band2 200
rb1    b1src   band1 200
rb0    b0src   band0 200

* -----------------------------------------------------------------------------
* Macro, loads and noise
* -----------------------------------------------------------------------------
.include $ROOT/spice/raglo.spice
xdut vdd 0 vtune vfine band3 band2 band1 band0 en ibias lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n
+ ind_p ind_n raglo
.include $ROOT/spice/wires.spice
xind ind_p ind_n 0 raglo_ind

cl_ip lo_i_p 0 300f
cl_in lo_i_n 0 300f
cl_qp lo_q_p 0 300f
cl_qn lo_q_n 0 300f
xcl_fp fb_p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_fn fb_n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

inoise ind_p ind_n dc 0 trrandom(2 10p 0 {noise_rms} 0)
idnoise xdut.i_p xdut.i_n dc 0 trrandom(2 10p 0 {divider_noise_rms} 0)

.save v(lo_i_p) v(lo_i_n) v(ind_p) v(ind_n)
.save v(xdut.xvco.xtank.ib_filt) v(xdut.xvco.xtank.vlevel)
.save v(xdut.xvco.xcore.tail_gate) v(xdut.xvco.xcore.filt) v(vtune) v(vfine)

* A 1.1 us run at the lo deck's tolerances takes about an hour. Both windows
* carry the same small error of the looser ones (0.5 MHz at the output at
* typical against reltol=1e-4 and 2 ps steps), and only their difference is
* judged.
.options reltol=1e-3

.control
tran 1p 1102n 0 10p
let lo_i = v(lo_i_p) - v(lo_i_n)
let vco = v(ind_p) - v(ind_n)
let level = v(xdut.xvco.xtank.vlevel)
let mirror = v(xdut.xvco.xtank.ib_filt)
let tail = v(xdut.xvco.xcore.tail_gate)
let filt = v(xdut.xvco.xcore.filt)

* 48 output and 96 VCO cycles from 1 us after en
meas tran i_first_early when lo_i=0 rise=1 from=1002n
meas tran i_last_early when lo_i=0 rise=49 from=1002n
meas tran v_first_early when vco=0 rise=1 from=1002n
meas tran v_last_early when vco=0 rise=97 from=1002n
meas tran top_early max lo_i from=1002n to=$&i_last_early
meas tran bottom_early min lo_i from=1002n to=$&i_last_early
meas tran level_early avg level from=1002n to=$&i_last_early
meas tran mirror_early avg mirror from=1002n to=$&i_last_early
meas tran tail_early avg tail from=1002n to=$&i_last_early
meas tran filt_early avg filt from=1002n to=$&i_last_early
let f_early = 48/(i_last_early - i_first_early)/1e6
let ratio_early = abs((i_last_early - i_first_early)/(v_last_early - v_first_early) - 1)
let swing_early = (top_early - bottom_early)*1e3

* the same from 1.08 us, the settled reference
meas tran i_first_late when lo_i=0 rise=1 from=1080n
meas tran i_last_late when lo_i=0 rise=49 from=1080n
meas tran v_first_late when vco=0 rise=1 from=1080n
meas tran v_last_late when vco=0 rise=97 from=1080n
meas tran top_late max lo_i from=1080n to=$&i_last_late
meas tran bottom_late min lo_i from=1080n to=$&i_last_late
meas tran level_late avg level from=1080n to=$&i_last_late
meas tran mirror_late avg mirror from=1080n to=$&i_last_late
meas tran tail_late avg tail from=1080n to=$&i_last_late
meas tran filt_late avg filt from=1080n to=$&i_last_late
let f_late = 48/(i_last_late - i_first_late)/1e6
let ratio_late = abs((i_last_late - i_first_late)/(v_last_late - v_first_late) - 1)
let swing_late = (top_late - bottom_late)*1e3

* the way there, for the record
foreach start 50 100 200 400 600 800
  meas tran first when lo_i=0 rise=1 from={$start}e-9
  meas tran last when lo_i=0 rise=25 from={$start}e-9
  meas tran level_at find level at={$start}e-9
  let f_at = 24/(last - first)/1e6
  let level_now_mv = level_at*1e3
  echo "f_{$start}ns_mhz = $&f_at"
  echo "level_{$start}ns_mv = $&level_now_mv"
end

* The figures stand only while both windows divide by two at full swing, and
* the reference counts as settled only if no slow node moves between them.
let ratio_error = max(ratio_early, ratio_late)
let swing_least = min(swing_early, swing_late)
if (ratio_error < 1e-3) & (swing_least > 600)
  let error_mhz = f_early - f_late
  let mirror_drift_uv = 1e6*abs(mirror_late - mirror_early)
  let level_drift_uv = 1e6*abs(level_late - level_early)
  let tail_drift_uv = 1e6*max(abs(tail_late - tail_early), abs(filt_late - filt_early))
  let level_mv = level_late*1e3
  echo "f_1us_mhz = $&f_early"
  echo "f_ref_mhz = $&f_late"
  echo "error_mhz = $&error_mhz"
  echo "mirror_drift_uv = $&mirror_drift_uv"
  echo "level_drift_uv = $&level_drift_uv"
  echo "tail_drift_uv = $&tail_drift_uv"
  echo "level_mv = $&level_mv"
  echo "swing_mvpp = $&swing_least"
else
  echo "settle: not dividing by two at full swing, no figure"
  echo "ratio error $&ratio_error, least swing $&swing_least mVpp"
end
.endc
.end
