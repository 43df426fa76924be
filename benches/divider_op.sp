divider_op  RAGLO divide-by-two driven at 4884 MHz into buffer loads
* =============================================================================
* divider_op.sp  RAGLO divide-by-two operating-point bench
* =============================================================================

.param fin  = 4884e6
.param amp  = 0.45
.param vcm  = 0.55
.param rsrc = 200

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vss   vss   0 0
vbuf  vbuf  0 {vdd}
iib   vdd   ib 60u

* -----------------------------------------------------------------------------
* Clock from the tank, 200 ohm per side
* -----------------------------------------------------------------------------

vclkp tank_p 0 sin({vcm} {amp}  {fin} 0)
vclkn tank_n 0 sin({vcm} {-amp} {fin} 0)
rclkp tank_p clk_p {rsrc}
rclkn tank_n clk_n {rsrc}

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------

xdiv vdd vss clk_p clk_n i_p i_n q_p q_n ib divider

* The cell is exactly symmetric, so the I latch is started off balance.
.ic v(i_p)=0.9 v(i_n)=0.7

* -----------------------------------------------------------------------------
* Buffer inputs, tails stood in by resistors
* -----------------------------------------------------------------------------

* 100 ohm and 560 ohm draw roughly the lo_buffer and fb_buffer tail currents.

xlo_ip vbuf i_p lo_tail_i vss sg13_lv_nmos w=28u l=0.3u ng=8 m=1
xlo_in vbuf i_n lo_tail_i vss sg13_lv_nmos w=28u l=0.3u ng=8 m=1
xfb_ip vbuf i_p fb_tail_i vss sg13_lv_nmos w=6u  l=0.3u ng=2 m=1
xfb_in vbuf i_n fb_tail_i vss sg13_lv_nmos w=6u  l=0.3u ng=2 m=1
rlo_i  lo_tail_i vss 100
rfb_i  fb_tail_i vss 560

xlo_qp vbuf q_p lo_tail_q vss sg13_lv_nmos w=28u l=0.3u ng=8 m=1
xlo_qn vbuf q_n lo_tail_q vss sg13_lv_nmos w=28u l=0.3u ng=8 m=1
xfb_qp vbuf q_p fb_tail_q vss sg13_lv_nmos w=6u  l=0.3u ng=2 m=1
xfb_qn vbuf q_n fb_tail_q vss sg13_lv_nmos w=6u  l=0.3u ng=2 m=1
rlo_q  lo_tail_q vss 100
rfb_q  fb_tail_q vss 560

* wire to the buffers, about 80 um per output
cw_ip  i_p vss 8f
cw_in  i_n vss 8f
cw_qp  q_p vss 8f
cw_qn  q_n vss 8f

.tran 1p 10n 0 1p

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
save v(clk_p) v(clk_n) i(vclkp) v(i_p) v(i_n) v(q_p) v(q_n) i(vdd)
save v(xdiv.clock_gate_p) v(lo_tail_i) v(lo_tail_q)

* PSP reports Vds - Vdsat as the operating variable vsat. Saving it makes it
* readable at any time point of the transient.
save @n.xdiv.xm1.nsg13_lv_nmos[vsat]  @n.xdiv.xm2.nsg13_lv_nmos[vsat]
save @n.xdiv.xm3.nsg13_lv_nmos[vsat]  @n.xdiv.xm4.nsg13_lv_nmos[vsat]
save @n.xdiv.xm5.nsg13_lv_nmos[vsat]  @n.xdiv.xm6.nsg13_lv_nmos[vsat]
save @n.xdiv.xm7.nsg13_lv_nmos[vsat]  @n.xdiv.xm8.nsg13_lv_nmos[vsat]
save @n.xdiv.xm9.nsg13_lv_nmos[vsat]  @n.xdiv.xm10.nsg13_lv_nmos[vsat]
save @n.xdiv.xm11.nsg13_lv_nmos[vsat] @n.xdiv.xm12.nsg13_lv_nmos[vsat]
save @n.xdiv.xm13.nsg13_lv_nmos[vsat]
run

let clock = v(clk_p) - v(clk_n)
let vi    = v(i_p) - v(i_n)
let vq    = v(q_p) - v(q_n)

* Window of eight I cycles after start-up
meas tran t_start when vi=0 rise=14
meas tran t_stop  when vi=0 rise=22
meas tran t_clock_start when clock=0 rise=1 td=$&t_start
meas tran t_clock_stop  when clock=0 rise=17 td=$&t_start
let period_ns = (t_stop - t_start) / 8 * 1e9
let f_i_mhz   = 1e3 / period_ns
let f_in_mhz  = 16e-6 / (t_clock_stop - t_clock_start)

* Q lag from eight pairs of rising zero crossings
let lag_sum = 0
let cycle   = 14
while cycle < 22
  meas tran t_i when vi=0 rise=$&cycle
  meas tran t_q when vq=0 rise=1 td=$&t_i
  let lag_sum = lag_sum + (t_q - t_i)
  let cycle   = cycle + 1
end
let quad_lag_deg = lag_sum / 8 / (period_ns * 1e-9) * 360

* Swings, supply current, bias and buffer tails
* idd_ma includes the 60 uA drawn into ib.
meas tran i_p_max  max v(i_p) from=$&t_start to=$&t_stop
meas tran i_p_min  min v(i_p) from=$&t_start to=$&t_stop
meas tran q_p_max  max v(q_p) from=$&t_start to=$&t_stop
meas tran q_p_min  min v(q_p) from=$&t_start to=$&t_stop
meas tran vi_max   max vi     from=$&t_start to=$&t_stop
meas tran vi_min   min vi     from=$&t_start to=$&t_stop
meas tran vq_max   max vq     from=$&t_start to=$&t_stop
meas tran vq_min   min vq     from=$&t_start to=$&t_stop
meas tran idd_avg  avg i(vdd) from=$&t_start to=$&t_stop
meas tran gate_avg avg v(xdiv.clock_gate_p) from=$&t_start to=$&t_stop
meas tran lo_tail_i_min min v(lo_tail_i) from=$&t_start to=$&t_stop
meas tran lo_tail_q_min min v(lo_tail_q) from=$&t_start to=$&t_stop
meas tran lo_tail_i_avg avg v(lo_tail_i) from=$&t_start to=$&t_stop

let swing_i_side_mvpp = (i_p_max - i_p_min) * 1e3
let swing_q_side_mvpp = (q_p_max - q_p_min) * 1e3
let swing_i_diff_mvpp = (vi_max - vi_min) * 1e3
let swing_q_diff_mvpp = (vq_max - vq_min) * 1e3
let idd_ma            = -idd_avg * 1e3
let clock_bias_v      = gate_avg
let buffer_tail_min_v = lo_tail_i_min
if lo_tail_q_min < lo_tail_i_min
  let buffer_tail_min_v = lo_tail_q_min
end

print f_in_mhz f_i_mhz quad_lag_deg
print swing_i_side_mvpp swing_i_diff_mvpp swing_q_side_mvpp swing_q_diff_mvpp
print idd_ma clock_bias_v buffer_tail_min_v

* Capacitance on the tank node clk_p, fundamental over sixteen clock cycles
let omega   = 2 * pi * f_in_mhz * 1e6
let v_sin   = v(clk_p) * sin(omega * time)
let v_cos   = v(clk_p) * cos(omega * time)
let i_sin   = -i(vclkp) * sin(omega * time)
let i_cos   = -i(vclkp) * cos(omega * time)
meas tran v_sin_sum integ v_sin from=$&t_clock_start to=$&t_clock_stop
meas tran v_cos_sum integ v_cos from=$&t_clock_start to=$&t_clock_stop
meas tran i_sin_sum integ i_sin from=$&t_clock_start to=$&t_clock_stop
meas tran i_cos_sum integ i_cos from=$&t_clock_start to=$&t_clock_stop
let susceptance = (i_cos_sum * v_sin_sum - i_sin_sum * v_cos_sum) / (v_sin_sum^2 + v_cos_sum^2)
let clock_load_ff = susceptance / omega * 1e15
print clock_load_ff

* Vds - Vdsat of every divider transistor at a rising clock crossing
meas tran t_crossing when clock=0 rise=1 td=$&t_clock_start
meas tran vdsat_margin_m1_v find @n.xdiv.xm1.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m2_v find @n.xdiv.xm2.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m3_v find @n.xdiv.xm3.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m4_v find @n.xdiv.xm4.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m5_v find @n.xdiv.xm5.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m6_v find @n.xdiv.xm6.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m7_v find @n.xdiv.xm7.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m8_v find @n.xdiv.xm8.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m9_v find @n.xdiv.xm9.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m10_v find @n.xdiv.xm10.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m11_v find @n.xdiv.xm11.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m12_v find @n.xdiv.xm12.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m13_v find @n.xdiv.xm13.nsg13_lv_nmos[vsat] at=$&t_crossing
.endc

.end
