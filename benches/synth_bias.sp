Loop bias currents into their blocks
* =============================================================================
* synth_bias.sp  Loop bias currents into their blocks
* =============================================================================
*
* Each output feeds the block that it biases, through a zero-volt source that
* reads its current. The blocks sit at a quiet state: pump idle with its
* output at 0.6 V, filter hold low, vfine at vset, the front's inputs static.
* ibias starts at 100 ns with a 10 ns edge, and each current's settling is
* taken against its operating-point value.

.param tstart = 100n
.param tstop  = 4u

* At slow_cold the transient's operating point of the loaded bias network
* fails to converge. 100 GOhm from every node to ground, under 11 pA at the
* supply, lets it; 1 TOhm stopped serving once the pump and filter gained
* their gear switches.
.option rshunt=1e11

* -----------------------------------------------------------------------------
* Supplies and the bench bias current
* -----------------------------------------------------------------------------

vdd    vdd      0  {vdd}
vddb   vdd_bias 0  {vdd}
ibias  vdd      ibias  dc 100u pwl(0 0 {tstart} 0 {tstart+10n} 100u)

xdut vdd_bias 0 ibias ob_macro ob_cp ob_lf ob_coarse ob_mmd synth_bias

vs_macro  ob_macro   ib_macro   0
vs_cp     ob_cp      ib_cp      0
vs_lf     ob_lf      ib_lf      0
vs_coarse ob_coarse  ib_coarse  0
vs_mmd    ob_mmd     ib_mmd     0

* -----------------------------------------------------------------------------
* Loads: the blocks themselves
* -----------------------------------------------------------------------------

* macro bias, enabled, with the buffer tails' gate line
ven     en_src  0  {vdd}
ren     en_src  en 200
xbias   vdd 0 ib_macro en enb vbn ib_vco ib_div bias
c_vbn   vbn 0 30f
vmvco   vco_diode  ib_vco     0
xmvco   vco_diode  vco_diode  vdd  vdd  sg13_lv_pmos w=30u l=0.5u ng=2 m=1
vmdiv   ib_div     div_diode  0
xmdiv   div_diode  div_diode  0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* pump idle on a held output
vlow    low   0  0
vhigh   high  0  {vdd}
vcpo    cp    0  0.6
xcp     vdd 0 ib_cp low high low high cp low charge_pump

* filter with hold low, and the slow path at vset
xlf     vdd 0 ib_lf low cp_lf vfine vtune vset low loop_filter
rcp     cp_lf  vset  1G
rfine   vfine  vset  1G
xslow   vdd 0 ib_coarse vfine vset vtune low coarse

* front end with its inputs static
vfbp    fb_p  0  {vdd - 0.3}
vfbn    fb_n  0  {vdd - 0.1}
xfront  vdd 0 fb_p fb_n low low high clk_out ib_mmd mmd_front
c_clk   clk_out 0 26f

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
save vdd ibias ib_macro ib_cp ib_lf ib_coarse ib_mmd
save vs_macro#branch vs_cp#branch vs_lf#branch vs_coarse#branch vs_mmd#branch
set ok = 1

* currents and load voltages with ibias on
op
let vsup = v(vdd)
let sb_input_v = v(ibias)
let sb_macro_ua  = 1e6*i(vs_macro)
let sb_cp_ua     = 1e6*i(vs_cp)
let sb_lf_ua     = 1e6*i(vs_lf)
let sb_coarse_ua = 1e6*i(vs_coarse)
let sb_mmd_ua    = 1e6*i(vs_mmd)
print sb_input_v v(ib_macro) v(ib_cp) v(ib_lf) v(ib_coarse) v(ib_mmd)
if sb_input_v gt vsup - 0.25
  echo "synth_bias: the input sits at $&sb_input_v V, too near the supply"
  set ok = 0
end
let nominal = vector(5)
let nominal[0] = 100
let nominal[1] = 10
let nominal[2] = 10
let nominal[3] = 2
let nominal[4] = 20
let measured = vector(5)
let measured[0] = sb_macro_ua
let measured[1] = sb_cp_ua
let measured[2] = sb_lf_ua
let measured[3] = sb_coarse_ua
let measured[4] = sb_mmd_ua
if vecmin(measured/nominal) lt 0.5
  echo "synth_bias: an output carries less than half its current"
  set ok = 0
end
set names = ( macro cp lf coarse mmd )
set finals = ( "$&sb_macro_ua" "$&sb_cp_ua" "$&sb_lf_ua" "$&sb_coarse_ua" "$&sb_mmd_ua" )

* settling from the ibias step, to 1% of each operating-point current
tran 1n 4u
let tstart = 100e-9
let tstop = 4e-6
let worst = 0
let k = 1
foreach name $names
  let final = $finals[$&k]
  let icur = 1e6*vs_{$name}#branch
  let err = abs(icur - final) - 0.01*abs(final)
  meas tran t_in when err=0 cross=last
  if t_in gt tstop - 1u
    echo "synth_bias: ib_$name still moves in the last microsecond"
    set ok = 0
  end
  if t_in - tstart gt worst
    let worst = t_in - tstart
  end
  let k = k + 1
end
let sb_settle_us = 1e6*worst

if $ok eq 1
  echo "sb_macro_ua = $finals[1]"
  echo "sb_cp_ua = $finals[2]"
  echo "sb_lf_ua = $finals[3]"
  echo "sb_coarse_ua = $finals[4]"
  echo "sb_mmd_ua = $finals[5]"
  print sb_settle_us
end
.endc

.end
