Loop filter network and vset noise for the loop model
* =============================================================================
* synth_filter.sp  Filter transimpedance, inner nodes and vset noise
* =============================================================================
*
* hold is low and the pump node is fed a 1 A AC test current. The model's
* script fits C1, R2, C2, R3 and C3 to the response at cp, at the R2-C2
* node and at vfine. vfine carries the fine varactor pair, 0.17 pF, the
* largest that the tank cell's vfine input measured. The response is taken
* again with gear high, for the lock's wide gear.

.param cfine = 0.17p
.param gear  = 0

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vddf   vdd_f   0  {vdd}

* 10 uA into ib from a pMOS mirror at vdd
iref   bias_ref  0  10u
xmref  bias_ref  bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmib   ib        bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1

* -----------------------------------------------------------------------------
* Filter, hold low
* -----------------------------------------------------------------------------

vhold  hold  0  0
vgear  gear  0  {gear*vdd}
itest  0     cp  dc 0 ac 1
rdc    cp    vdc 1G
vdc    vdc   0   0.6
xf     vdd_f 0 ib hold cp fine tune set gear loop_filter
cf     fine  0  {cfine}
rtune  tune  vdc 1G

* noise input for .noise, which needs one; it drives nothing
vnin   nin  0  dc 0 ac 1
rnin   nin  0  1k

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
op
let filter_vset_mv = 1000*v(set)
let filter_cp_mv   = 1000*v(cp)

* vset must stand near its 0.6 V for the filter's nodes to mean anything
if (filter_vset_mv > 500) & (filter_vset_mv < 700)
  print filter_vset_mv filter_cp_mv
end

* response rows: frequency, then cp, the R2-C2 node and vfine, each re, im
ac dec 5 100 10meg
let index = 0
let count = length(frequency)
while index < count
  let f_at = real(frequency[index])
  let cp_re = real(v(cp)[index])
  let cp_im = imag(v(cp)[index])
  let c2_re = real(v(xf.c2)[index])
  let c2_im = imag(v(xf.c2)[index])
  let fine_re = real(v(fine)[index])
  let fine_im = imag(v(fine)[index])
  echo "filter_ac_$&index = $&f_at $&cp_re $&cp_im $&c2_re $&c2_im $&fine_re $&fine_im"
  let index = index + 1
end
echo "filter_ac_rows = $&count"

* the same rows with gear high
alterparam gear = 1
reset
ac dec 5 100 10meg
let index = 0
let count = length(frequency)
while index < count
  let f_at = real(frequency[index])
  let cp_re = real(v(cp)[index])
  let cp_im = imag(v(cp)[index])
  let c2_re = real(v(xf.c2)[index])
  let c2_im = imag(v(xf.c2)[index])
  let fine_re = real(v(fine)[index])
  let fine_im = imag(v(fine)[index])
  echo "filter_wide_ac_$&index = $&f_at $&cp_re $&cp_im $&c2_re $&c2_im $&fine_re $&fine_im"
  let index = index + 1
end
echo "filter_wide_ac_rows = $&count"
alterparam gear = 0
reset

* vset's noise, which the slow path integrates
foreach freq 1 10 100 1000 10000
  noise v(set) vnin lin 1 {$freq}k {$freq}k
  let density = 1e9*onoise_spectrum
  echo "filter_vset_noise_{$freq}k_nv = $&density"
  destroy
end

.endc

.end
