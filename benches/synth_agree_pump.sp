Pump and bias of the whole loop through periodic cycles at lock
* =============================================================================
* synth_agree_pump.sp  Pump state at lock for the synth_agree start
* =============================================================================
*
* synth_bias, the detector, pump, filter and slow path of raglo_synth, with
* fb leading the reference by the static phase that the offset sink needs.
* The pump's replica loop follows cp's ripple within every cycle, and its
* Miller capacitor settles onto that ripple over some 0.5 us, away from its
* operating point, so the loop deck starts every node of the pump from this
* run's state at the same distance before a reference edge.

.param fine_ic  = 0.6
.param cp_raise = 0
.param tune_ic  = 0.6
.param tref     = 62.5n
.param lead     = 2.57n
.param first    = 40n
.param tedge    = 100p

* -----------------------------------------------------------------------------
* Supplies, bias and the blocks on synth_bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vddb   vdd_b   0  {vdd}
ibias  vdd_b   ibias  100u
ven    en_src  0  {vdd}
ren    en_src  en  200
vlow   low     0  0

xbias   vdd 0 ibias ib_macro ib_cp ib_lf ib_coarse ib_mmd synth_bias
xmbias  vdd 0 ib_macro en enb vbn ib_vco ib_div bias
c_vbn   vbn 0 30f
xmvco   ib_vco  ib_vco  vdd  vdd  sg13_lv_pmos w=30u l=0.5u ng=2 m=1
xmdiv   ib_div  ib_div  0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
vfbp    fb_p  0  {vdd - 0.3}
vfbn    fb_n  0  {vdd - 0.1}
xfront  vdd 0 fb_p fb_n low low low clk_out ib_mmd mmd_front
c_clk   clk_out 0 26f

* -----------------------------------------------------------------------------
* Reference and feedback edges through inverter pairs
* -----------------------------------------------------------------------------

vref   ref_src  0  pulse(0 {vdd} {first+lead} {tedge} {tedge} {tref/2-tedge} {tref})
vfb    fb_src   0  pulse(0 {vdd} {first} {tedge} {tedge} {tref/2-tedge} {tref})
rref   ref_src  ref_in  1k
rfb    fb_src   fb_in   1k
xrp1   ref_mid  ref_in   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrn1   ref_mid  ref_in   0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xrp2   ref_clk  ref_mid  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrn2   ref_clk  ref_mid  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfp1   fb_mid   fb_in    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xfn1   fb_mid   fb_in    0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xfp2   fb_clk   fb_mid   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xfn2   fb_clk   fb_mid   0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* -----------------------------------------------------------------------------
* Detector, pump, filter and slow path, wired as in raglo_synth
* -----------------------------------------------------------------------------

xpfd    vdd 0 ref_clk fb_clk low up upb dn dnb pfd
xcp     vdd 0 ib_cp dn dnb up upb cp low charge_pump
xlf     vdd 0 ib_lf low cp vfine vtune vset low loop_filter
xcoarse vdd 0 ib_coarse vfine vset vtune low coarse

* C2 held at vset, as the loop holds it within a few uV over its cycles,
* so that cp's mean stays at lock while the replica loop settles
vc2     xlf.c2 0 {fine_ic}

.ic v(xpfd.q_u)=0 v(xpfd.qb_u)={vdd} v(xpfd.q_d)=0 v(xpfd.qb_d)={vdd}
.ic v(vfine)={fine_ic} v(cp)={fine_ic+cp_raise} v(xlf.c2)={fine_ic} v(xcp.dum)={fine_ic}
.ic v(vtune)={tune_ic}

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
set ok = 1
let cycles = 16
let tref_s = 62.5e-9
let first_s = 40e-9
let lead_s = 2.57e-9

* vset from the filter's own operating point, hold low
op
let vset_op = v(vset)
set vset = "$&vset_op"
alterparam fine_ic = $vset
alterparam tune_ic = $vset
reset

let t_stop = first_s + cycles*tref_s
set tstop = "$&t_stop"
save cp ib_cp xcp.ns xcp.ps xcp.dum xcp.nsr xcp.rep xcp.psr xcp.t1 xcp.d1 xcp.t2 xcp.d2a xcp.d2b xcp.n2 xcp.vbp xcp.cz
save @n.xcp.xmsu.nsg13_lv_pmos[ids] @n.xcp.xmoff.nsg13_lv_nmos[ids]
tran 5p $tstop 0 20p

* the lone up switch's current over the static lead, each of the last three
* cycles, which must no longer move
let i_up = @n.xcp.xmsu.nsg13_lv_pmos[ids] - @n.xcp.xmoff.nsg13_lv_nmos[ids]
let k = cycles - 3
let low = 1
let high = 0
while k < cycles
  let from = first_s + k*tref_s + 0.4e-9
  let to = first_s + k*tref_s + lead_s - 0.2e-9
  meas tran plateau avg i_up from=$&from to=$&to
  if plateau < low
    let low = plateau
  end
  if plateau > high
    let high = plateau
  end
  let k = k + 1
end
let pump_plateau_ua = 1e6*high
let pump_plateau_move_pct = 100*(high - low)/high
if pump_plateau_ua < 20 | pump_plateau_move_pct > 0.1
  echo "synth_agree_pump: the pump's pulse current still moves by $&pump_plateau_move_pct % at the end"
  set ok = 0
end

* every node of the pump 20 ns before the last reference edge, as offsets
* from cp; the loop deck's closed run starts about that far before its
* first
let t_take = first_s + (cycles - 1)*tref_s + lead_s - 20e-9
meas tran take_cp find v(cp) at=$&t_take
let pump_cp_rise_v = take_cp - $vset
if $ok = 1
  echo "pump_vset_v = $vset"
  echo "pump_plateau_ua = $&pump_plateau_ua"
  echo "pump_plateau_move_pct = $&pump_plateau_move_pct"
  echo "pump_cp_rise_v = $&pump_cp_rise_v"
end
meas tran take find v(ib_cp) at=$&t_take
let rise = take - take_cp
if $ok = 1
  echo "pump_rise_ib = $&rise"
end
foreach node ns ps dum nsr rep psr t1 d1 t2 d2a d2b n2 vbp cz
  meas tran take find v(xcp.$node) at=$&t_take
  let rise = take - take_cp
  if $ok = 1
    echo "pump_rise_$node = $&rise"
  end
end
.endc

.end
