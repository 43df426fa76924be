mmd_front bench
* =============================================================================
* mmd_front.sp  MMD front end behind fb_buffer, ratios 4 to 7
* =============================================================================

.param freq   = 3e9
.param vcm    = {vdd - 0.32}
.param vpeak  = 0.18
.param rsrc   = 330
.param rprog  = 2k
.param count  = 8
.param tdead  = 5n

* Segments for p1 p0 = 00, 01, 10 and 11 with mod_in high, then 11 with
* mod_in low, after tdead for the coupled clock bias to settle. Each lasts
* 1 ns and count output periods; the first two periods are skipped, because
* the output edge moves by a few ps when the ratio changes.
.param tend1  = {tdead + 1n + count*4/freq}
.param tend2  = {tend1 + 1n + count*5/freq}
.param tend3  = {tend2 + 1n + count*6/freq}
.param tend4  = {tend3 + 1n + count*7/freq}
.param tend5  = {tend4 + 1n + count*4/freq}

* -----------------------------------------------------------------------------
* Supplies, one source per block for its current
* -----------------------------------------------------------------------------

vdd   vdd       0  {vdd}
vddb  vdd_bias  0  {vdd}
vddf  vdd_fb    0  {vdd}
vddm  vdd_mmd   0  {vdd}
vddr  vdd_ret   0  {vdd}

* -----------------------------------------------------------------------------
* Bias block and its loads
* -----------------------------------------------------------------------------

ibias  vdd     ibias   100u
ven    en_src  0       {vdd}
ren    en_src  en      200
xbias  vdd_bias 0 ibias en enb vbn ib_vco ib_div bias
vmvco  vco_diode  ib_vco      0
xmvco  vco_diode  vco_diode   vdd  vdd  sg13_lv_pmos w=30u l=0.5u ng=2 m=1
vmdiv  ib_div     div_diode   0
xmdiv  div_diode  div_diode   0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmtail vdd enb vdd vdd sg13_lv_pmos w=240u l=0.13u ng=16 m=1
c_wire_vbn vbn 0 30f

* -----------------------------------------------------------------------------
* fb_buffer from a divider-like source at the output frequency
* -----------------------------------------------------------------------------

vfbp  fb_src_p  0  sin({vcm} {vpeak} {freq} 0 0 0)
vfbn  fb_src_n  0  sin({vcm} {vpeak} {freq} 0 0 180)
rfbp  fb_src_p  fb_in_p  {rsrc}
rfbn  fb_src_n  fb_in_n  {rsrc}
xfb   vdd_fb 0 fb_in_p fb_in_n fb_out_p fb_out_n vbn fb_buffer

* route from the macro's fb port to the front, about 50 um a side; the
* zero-volt sources read the front's own input current
c_wire_fb_p fb_out_p 0 5f
c_wire_fb_n fb_out_n 0 5f
vsense_p fb_out_p fb_p 0
vsense_n fb_out_n fb_n 0

* -----------------------------------------------------------------------------
* Front end, its program inputs and its loads
* -----------------------------------------------------------------------------

iib vdd_mmd ib 20u

vp0  p0_src  0 pwl(0 0 {tend1} 0 {tend1+100p} {vdd} {tend2} {vdd} {tend2+100p} 0 {tend3} 0 {tend3+100p} {vdd})
vp1  p1_src  0 pwl(0 0 {tend2} 0 {tend2+100p} {vdd})
vmod mod_src 0 pwl(0 {vdd} {tend4} {vdd} {tend4+100p} 0)
rp0  p0_src  p0_d   {rprog}
rp1  p1_src  p1_d   {rprog}
rmod mod_src mod_d  {rprog}

* The program and mod inputs change just after a clk_out edge, as they do
* when mmd_back drives them, so that no segment starts with a torn cycle.
xsync_p0  vdd 0 p0_d  clk_out p0     p0_bar  retime
xsync_p1  vdd 0 p1_d  clk_out p1     p1_bar  retime
xsync_mod vdd 0 mod_d clk_out mod_in mod_bar retime

xfront vdd_mmd 0 fb_p fb_n p0 p1 mod_in clk_out ib mmd_front

* estimated wire loads inside the front: 2 fF a side on local nets, 4 fF on
* the clock nets that reach four latches, 3 fF on q0 and x1 between cells
c_wire_ck0_p xfront.ck0_p 0 4f
c_wire_ck0_n xfront.ck0_n 0 4f
c_wire_ck1_p xfront.ck1_p 0 4f
c_wire_ck1_n xfront.ck1_n 0 4f
c_wire_q0_p  xfront.q0_p  0 3f
c_wire_q0_n  xfront.q0_n  0 3f
c_wire_x1_p  xfront.x1_p  0 3f
c_wire_x1_n  xfront.x1_n  0 3f
c_wire_a0_p  xfront.a0_p  0 2f
c_wire_a0_n  xfront.a0_n  0 2f
c_wire_x0_p  xfront.x0_p  0 2f
c_wire_x0_n  xfront.x0_n  0 2f
c_wire_s0_p  xfront.s0_p  0 2f
c_wire_s0_n  xfront.s0_n  0 2f
c_wire_a1_p  xfront.a1_p  0 2f
c_wire_a1_n  xfront.a1_n  0 2f
c_wire_q1_p  xfront.q1_p  0 2f
c_wire_q1_n  xfront.q1_n  0 2f
c_wire_s1_p  xfront.s1_p  0 2f
c_wire_s1_n  xfront.s1_n  0 2f
c_wire_c1    xfront.c1    0 2f

* retime and mmd_back's first cell: four clock pins of 2.8 fF and 15 fF of wire
xretime vdd_ret 0 d_hold clk_out q_ret qb_ret retime
vdhold d_hold 0 0
c_clk_load clk_out 0 26f
c_q_ret  q_ret  0 10f
c_qb_ret qb_ret 0 10f

* Start the latches of both cells in one valid state, because the circuit
* is symmetric enough to sit at its balance point without noise.
.ic v(xfront.a0_p)={vdd-0.3} v(xfront.a0_n)={vdd}     v(xfront.q0_p)={vdd}     v(xfront.q0_n)={vdd-0.3}
.ic v(xfront.a1_p)={vdd}     v(xfront.a1_n)={vdd-0.3} v(xfront.q1_p)={vdd-0.3} v(xfront.q1_n)={vdd}
.ic v(xfront.x0_p)={vdd-0.3} v(xfront.x0_n)={vdd}     v(xfront.s0_p)={vdd-0.3} v(xfront.s0_n)={vdd}
.ic v(xfront.x1_p)={vdd-0.3} v(xfront.x1_n)={vdd}     v(xfront.s1_p)={vdd-0.3} v(xfront.s1_n)={vdd}

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
save vdd clk_out fb_p fb_n vsense_p#branch vsense_n#branch vddm#branch vbn
save ib xfront.ck0_p xfront.ck0_n

let count = 8
let tdead = 5e-9
let freqs = vector(2)
let freqs[0] = 3e9
let freqs[1] = 2.4e9
let run = 0
while run lt 2
  let fin = freqs[run]
  let mhz = fin/1e6
  let nseg  = 5 - run
  let tstop = tdead + nseg*1e-9 + count*(22 + 4*(nseg - 4))/fin
  if run eq 1
    alterparam freq = 2.4e9
    reset
  end
  tran 5p $&tstop
  let vsup  = v(vdd)[0]
  let vmid  = vsup/2
  let worst = 0

  * input periods per clk_out period over each segment
  let ratios = vector(5)
  let ratios[0] = 4
  let ratios[1] = 5
  let ratios[2] = 6
  let ratios[3] = 7
  let ratios[4] = 4
  let tstart = tdead
  let dmin = 1
  let dmax = -1
  let ph0 = -1
  let seg = 0
  while seg lt nseg
    let exact = ratios[seg]
    let ta = tstart + 1e-9 + 2*exact/fin
    meas tran t_prev when v(clk_out)=$&vmid rise=1 from=$&ta
    let rmin = 1e3
    let rmax = 0
    let k = 0
    while k lt count - 4
      let tfrom = t_prev + 20e-12
      meas tran t_next when v(clk_out)=$&vmid rise=1 from=$&tfrom
      let ratio = (t_next - t_prev)*fin
      if ratio lt rmin
        let rmin = ratio
      end
      if ratio gt rmax
        let rmax = ratio
      end

      * clk_out's edge against the input phase, for its spread over settings
      let ph = t_next*fin - floor(t_next*fin)
      if ph0 lt 0
        let ph0 = ph
      end
      let dph = ph - ph0
      if dph gt 0.5
        let dph = dph - 1
      end
      if dph lt -0.5
        let dph = dph + 1
      end
      if dph lt dmin
        let dmin = dph
      end
      if dph gt dmax
        let dmax = dph
      end
      let t_prev = t_next
      let k = k + 1
    end
    if abs(rmin - exact) gt worst
      let worst = abs(rmin - exact)
    end
    if abs(rmax - exact) gt worst
      let worst = abs(rmax - exact)
    end
    set fm = "$&mhz"
    set ex = "$&exact"
    if seg eq 4
      set ex = "4_mod_low"
    end
    echo "div{$ex}_min_{$fm} = $&rmin"
    echo "div{$ex}_max_{$fm} = $&rmax"
    let tstart = tstart + 1e-9 + count*exact/fin
    let seg = seg + 1
  end

  * clk_out levels, supply current, and the slow nodes (ib, vbn and the
  * coupled clock of cell 0) over the run
  meas tran clk_max max v(clk_out) from=$&tdead to=$&tstart
  meas tran clk_min min v(clk_out) from=$&tdead to=$&tstart
  let clk_swing = 100*(clk_max - clk_min)/vsup
  meas tran i_front avg vddm#branch from=$&tdead to=$&tstart
  let i_front_ua = -1e6*i_front
  let t_early = tdead + 6/fin
  let t_late  = tstart - 6/fin
  meas tran ib_early  avg v(ib) from=$&tdead to=$&t_early
  meas tran ib_late   avg v(ib) from=$&t_late to=$&tstart
  meas tran vbn_early avg v(vbn) from=$&tdead to=$&t_early
  meas tran vbn_late  avg v(vbn) from=$&t_late to=$&tstart
  meas tran ckp_early avg v(xfront.ck0_p) from=$&tdead to=$&t_early
  meas tran ckp_late  avg v(xfront.ck0_p) from=$&t_late to=$&tstart
  meas tran ckn_early avg v(xfront.ck0_n) from=$&tdead to=$&t_early
  meas tran ckn_late  avg v(xfront.ck0_n) from=$&t_late to=$&tstart
  let drift_bias  = max(abs(ib_late - ib_early), abs(vbn_late - vbn_early))
  let drift_clock = max(abs(ckp_late - ckp_early), abs(ckn_late - ckn_early))
  let drift = 1000*max(drift_bias, drift_clock)
  let spread = 1e12*(dmax - dmin)/fin

  * results outlive the plot only as variables
  set fm = "$&mhz"
  set worst_{$fm} = "$&worst"
  set swing_{$fm} = "$&clk_swing"
  set idd_{$fm} = "$&i_front_ua"
  set drift_{$fm} = "$&drift"
  set spread_{$fm} = "$&spread"
  if run eq 0

    * input capacitance a side: the input current in quadrature with the
    * input voltage over 12 whole input periods of the first segment
    let c_from = tdead
    let c_to   = c_from + 12/fin
    let dvp = deriv(v(fb_p))
    let dvn = deriv(v(fb_n))
    let pp  = vsense_p#branch*dvp
    let qp  = dvp*dvp
    let pn  = vsense_n#branch*dvn
    let qn  = dvn*dvn
    meas tran num_p integ pp from=$&c_from to=$&c_to
    meas tran den_p integ qp from=$&c_from to=$&c_to
    meas tran num_n integ pn from=$&c_from to=$&c_to
    meas tran den_n integ qn from=$&c_from to=$&c_to
    let cin_p = 1e15*num_p/den_p
    let cin_n = 1e15*num_n/den_n
    set cin_p = "$&cin_p"
    set cin_n = "$&cin_n"
  end
  let run = run + 1
end

* the rest only from a front that divides right at both frequencies
let worst = max($worst_3000, $worst_2400)
if worst lt 0.05
  echo "clk_swing_pct_3000 = $swing_3000"
  echo "clk_swing_pct_2400 = $swing_2400"
  echo "cin_p_ff = $cin_p"
  echo "cin_n_ff = $cin_n"
  echo "idd_front_ua_3000 = $idd_3000"
  echo "idd_front_ua_2400 = $idd_2400"
  echo "edge_spread_ps_3000 = $spread_3000"
  echo "edge_spread_ps_2400 = $spread_2400"
  let drift = max($drift_3000, $drift_2400)
  echo "bias_drift_mv = $&drift"
else
  echo "mmd_front: a ratio is off by $&worst input periods"
end
.endc

.end
