retime bench
* =============================================================================
* retime.sp  retime flop: edge, clock-to-q, setup and hold
* =============================================================================

.param fclk   = 750e6
.param tclk   = {1/fclk}
.param step   = 5p
.param lead   = 250p
.param cycles = 100
.param tedge  = 60p
.param rdrv   = 200

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd   vdd      0  {vdd}
vddr  vdd_ret  0  {vdd}

* -----------------------------------------------------------------------------
* Clock: mmd_front's clk_out driver, loaded as in the loop
* -----------------------------------------------------------------------------

* first rising clk edge at 2 tclk, after the driver's inversion
vclk  clk_src 0 pulse({vdd} 0 {2*tclk-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk  clk_src clk_in {rdrv}
xclkp clk clk_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xclkn clk clk_in 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* mmd_back's first cell, four clock pins of 2.8 fF, and 15 fF of wire
c_clk_load clk 0 26f

* -----------------------------------------------------------------------------
* Data: a small standard-cell-like driver whose edges walk through the clock
* edge by one step a cycle, from a lead of 250 ps to a lag of 250 ps
* -----------------------------------------------------------------------------

vd    d_src 0 pulse(0 {vdd} {2*tclk-lead-tedge/2} {tedge} {tedge} {tclk+step-tedge} {2*(tclk+step)})
rd    d_src d_in {rdrv}
xdp   d d_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xdn   d d_in 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
c_wire_d d 0 5f

* -----------------------------------------------------------------------------
* Flop and the pfd's fb input
* -----------------------------------------------------------------------------

xdut vdd_ret 0 d clk q qb retime
c_q  q  0 10f
c_qb qb 0 10f

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
save vdd clk d q qb vddr#branch
tran 2p 140n

let vsup   = v(vdd)[0]
let vmid   = vsup/2
let tclk   = 1/750e6
let half   = tclk/2
let ncyc   = 100
let tcq_ok = 1.1

* nominal clock-to-q from the first edges, where d leads by 240 ps or more
meas tran t_edge1 when v(clk)=$&vmid rise=2
let tq_from = t_edge1
let tq_to   = t_edge1 + half
meas tran tq1 when v(q)=$&vmid cross=1 from=$&tq_from to=$&tq_to
meas tran t_edge2 when v(clk)=$&vmid rise=3
let tq_from = t_edge2
let tq_to   = t_edge2 + half
meas tran tq2 when v(q)=$&vmid cross=1 from=$&tq_from to=$&tq_to
let tcq_a = tq1 - t_edge1
let tcq_b = tq2 - t_edge2
let tcq_nominal = max(tcq_a, tcq_b)

* walk the edges: delta is d's crossing less the clock's
let setup_run  = 1
let lead_pass  = 0
let hold_start = 1
let keep_run   = 0
let wrong_edge = 0
let new_first  = 0
let old_last   = 0
let k = 2
while k lt ncyc
  meas tran t_edge when v(clk)=$&vmid rise=$&k
  let t_look = t_edge - half
  meas tran t_d when v(d)=$&vmid cross=1 from=$&t_look
  let delta = t_d - t_edge
  let t_old = t_edge - half
  let t_new = t_edge + half
  let t_q   = t_edge + 0.45*tclk
  let t_end = t_edge + 0.97*tclk
  meas tran d_old find v(d) at=$&t_old
  meas tran d_new find v(d) at=$&t_new
  meas tran q_mid find v(q) at=$&t_q
  meas tran q_end find v(q) at=$&t_end
  meas tran q_pre find v(q) at=$&t_edge
  let took_new = abs(q_mid - d_new) lt 0.1*vsup
  let took_old = abs(q_mid - d_old) lt 0.1*vsup
  let moved    = abs(q_mid - q_pre) gt 0.5*vsup

  * q moves only after the rising edge, never after the falling one
  if abs(q_end - q_mid) gt 0.1*vsup
    let wrong_edge = wrong_edge + 1
  end

  * clock-to-q within its allowance wherever q moves
  let in_time = 1
  if moved
    meas tran t_q_cross when v(q)=$&vmid cross=1 from=$&t_edge
    if (t_q_cross - t_edge) gt tcq_ok*tcq_nominal
      let in_time = 0
    end
  else
    let t_glitch_to = t_edge + half
    meas tran q_lo min v(q) from=$&t_edge to=$&t_glitch_to
    meas tran q_hi max v(q) from=$&t_edge to=$&t_glitch_to
    if (q_hi - q_lo) gt 0.1*vsup
      let in_time = 0
    end
  end
  let proper_new = took_new and in_time
  let proper_old = took_old and in_time

  if setup_run
    if proper_new
      let lead_pass = -delta
    else
      let setup_run = 0
    end
  end
  if proper_old
    if keep_run eq 0
      let hold_start = delta
      let keep_run = 1
    end
  else
    let keep_run = 0
  end
  if k eq 2
    let new_first = proper_new
  end
  let old_last = proper_old
  let k = k + 1
end

* the walk must start in clean capture and end in clean keeping
if new_first and old_last and keep_run and (lead_pass gt 0)
  let tcq_ps   = 1e12*tcq_nominal
  let setup_ps = 1e12*lead_pass
  let hold_ps  = 1e12*hold_start
  print tcq_ps setup_ps hold_ps wrong_edge
  meas tran q_max max v(q) from=$&t_edge1 to=$&t_edge
  meas tran q_min min v(q) from=$&t_edge1 to=$&t_edge
  let q_swing_pct = 100*(q_max - q_min)/vsup
  print q_swing_pct
else
  echo "retime: the walk did not start in capture and end in keeping"
end
.endc

.end
