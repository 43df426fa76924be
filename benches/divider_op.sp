divider_op  RAGLO divide-by-two clocked like the VCO into its buffers
* =============================================================================
* divider_op.sp  RAGLO divide-by-two operating-point bench
* =============================================================================

* Clock source no stronger than the VCO. 0.33 V a side is the VCO's
* amplitude at slow_hot, its weakest corner (0.37 V at typical, 0.47 V at
* fast_cold, lo bench at code 8 and 0.6 V), and 200 ohm stands in for the
* tank near resonance. The weakest level is used at every corner.
.param fin  = 4884e6
.param amp  = 0.33
.param vcm  = 0.55
.param rsrc = 200

* -----------------------------------------------------------------------------
* Supplies, one source per block for its current
* -----------------------------------------------------------------------------

vdd   vdd       0  {vdd}
vddb  vdd_bias  0  {vdd}
vddl  vdd_buf   0  {vdd}
ibias vdd_bias  ibias 100u
ven   en_src    0  {vdd}
ren   en_src    en 200

* -----------------------------------------------------------------------------
* Bias block, with the VCO's tail diode on ib_vco
* -----------------------------------------------------------------------------

xbias vdd_bias vss ibias en enb vbn ib_vco ib bias
xmvco ib_vco ib_vco vdd_bias vdd_bias sg13_lv_pmos w=30u l=0.5u ng=2 m=1
vss   vss 0 0
c_wire_vbn vbn vss 30f
c_wire_enb enb vss 30f

* -----------------------------------------------------------------------------
* Clock from the tank
* -----------------------------------------------------------------------------

vclkp tank_p 0 sin({vcm} {amp}  {fin} 0)
vclkn tank_n 0 sin({vcm} {-amp} {fin} 0)
rclkp tank_p clk_p {rsrc}
rclkn tank_n clk_n {rsrc}

* -----------------------------------------------------------------------------
* Divider, buffers and their loads, as in the macro
* -----------------------------------------------------------------------------

xdiv  vdd vss clk_p clk_n i_p i_n q_p q_n ib divider

xlo_i vdd_buf vss i_p i_n lo_i_p lo_i_n vbn lo_buffer
xlo_q vdd_buf vss q_p q_n lo_q_p lo_q_n vbn lo_buffer
xfb   vdd_buf vss i_p i_n fb_p fb_n vbn fb_buffer
xfb_d vdd_buf vss q_p q_n dummy_p dummy_n vbn fb_buffer

* mixer inputs, 300 fF per side, and 5 fF of wire to the macro edge
cl_ip lo_i_p vss 305f
cl_in lo_i_n vss 305f
cl_qp lo_q_p vss 305f
cl_qn lo_q_n vss 305f
xc_fb_p    fb_p    vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc_fb_n    fb_n    vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc_dummy_p dummy_p vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xc_dummy_n dummy_n vss cap_cmim w=3.6e-6 l=3.6e-6 m=1

* wire to the buffers, about 80 um per output
cw_ip i_p vss 8f
cw_in i_n vss 8f
cw_qp q_p vss 8f
cw_qn q_n vss 8f

* The cell is exactly symmetric, so the I latch is started off balance.
.ic v(i_p)={vdd-0.1} v(i_n)={vdd-0.4}

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
save v(clk_p) v(clk_n) i(vclkp) v(i_p) v(i_n) v(q_p) v(q_n) i(vdd) i(vddl)
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xdiv.clock_gate_p)

* The extracted divider renumbers its devices, so these read none in the
* whole sign-off run; make headroom runs them on the schematic.
* PSP reports Vds - Vdsat as the operating variable vsat
save @n.xdiv.xm1a.nsg13_lv_nmos[vsat]  @n.xdiv.xm2a.nsg13_lv_nmos[vsat]
save @n.xdiv.xm3a.nsg13_lv_nmos[vsat]  @n.xdiv.xm4a.nsg13_lv_nmos[vsat]
save @n.xdiv.xm5a.nsg13_lv_nmos[vsat]  @n.xdiv.xm6a.nsg13_lv_nmos[vsat]
save @n.xdiv.xm7a.nsg13_lv_nmos[vsat]  @n.xdiv.xm8a.nsg13_lv_nmos[vsat]
save @n.xdiv.xm9a.nsg13_lv_nmos[vsat]  @n.xdiv.xm10a.nsg13_lv_nmos[vsat]
save @n.xdiv.xm11a.nsg13_lv_nmos[vsat] @n.xdiv.xm12a.nsg13_lv_nmos[vsat]
save @n.xdiv.xm13.nsg13_lv_nmos[vsat]
tran 1p 10n 0 1p

let clock = v(clk_p) - v(clk_n)
let vi    = v(i_p) - v(i_n)
let vq    = v(q_p) - v(q_n)
let lo_i  = v(lo_i_p) - v(lo_i_n)
let lo_q  = v(lo_q_p) - v(lo_q_n)

* window of eight I cycles after start-up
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

* swings, currents and clock bias
meas tran i_p_max  max v(i_p) from=$&t_start to=$&t_stop
meas tran i_p_min  min v(i_p) from=$&t_start to=$&t_stop
meas tran vi_max   max vi     from=$&t_start to=$&t_stop
meas tran vi_min   min vi     from=$&t_start to=$&t_stop
meas tran vq_max   max vq     from=$&t_start to=$&t_stop
meas tran vq_min   min vq     from=$&t_start to=$&t_stop
meas tran loi_max  max lo_i   from=$&t_start to=$&t_stop
meas tran loi_min  min lo_i   from=$&t_start to=$&t_stop
meas tran loq_max  max lo_q   from=$&t_start to=$&t_stop
meas tran loq_min  min lo_q   from=$&t_start to=$&t_stop
meas tran idd_avg  avg i(vdd)  from=$&t_start to=$&t_stop
meas tran ibuf_avg avg i(vddl) from=$&t_start to=$&t_stop
meas tran gate_avg avg v(xdiv.clock_gate_p) from=$&t_start to=$&t_stop

let swing_i_side_mvpp = (i_p_max - i_p_min) * 1e3
let swing_i_diff_mvpp = (vi_max - vi_min) * 1e3
let swing_q_diff_mvpp = (vq_max - vq_min) * 1e3
let lo_i_mvpp         = (loi_max - loi_min) * 1e3
let lo_q_mvpp         = (loq_max - loq_min) * 1e3
let output_high_v     = i_p_max
let output_low_v      = i_p_min
let idd_ma            = -idd_avg * 1e3
let idd_buffers_ma    = -ibuf_avg * 1e3
let clock_bias_v      = gate_avg

print f_in_mhz f_i_mhz quad_lag_deg
print swing_i_side_mvpp swing_i_diff_mvpp swing_q_diff_mvpp output_high_v output_low_v
print lo_i_mvpp lo_q_mvpp idd_ma idd_buffers_ma clock_bias_v

* capacitance on the tank node clk_p, fundamental over sixteen clock cycles
let omega = 2 * pi * f_in_mhz * 1e6
let v_sin = v(clk_p) * sin(omega * time)
let v_cos = v(clk_p) * cos(omega * time)
let i_sin = -i(vclkp) * sin(omega * time)
let i_cos = -i(vclkp) * cos(omega * time)
meas tran v_sin_sum integ v_sin from=$&t_clock_start to=$&t_clock_stop
meas tran v_cos_sum integ v_cos from=$&t_clock_start to=$&t_clock_stop
meas tran i_sin_sum integ i_sin from=$&t_clock_start to=$&t_clock_stop
meas tran i_cos_sum integ i_cos from=$&t_clock_start to=$&t_clock_stop
let susceptance   = (i_cos_sum * v_sin_sum - i_sin_sum * v_cos_sum) / (v_sin_sum^2 + v_cos_sum^2)
let clock_load_ff = susceptance / omega * 1e15
print clock_load_ff

* Vds - Vdsat of every divider device at a rising clock crossing
meas tran t_crossing when clock=0 rise=1 td=$&t_clock_start
meas tran vdsat_margin_m1_v  find @n.xdiv.xm1a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m2_v  find @n.xdiv.xm2a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m3_v  find @n.xdiv.xm3a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m4_v  find @n.xdiv.xm4a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m5_v  find @n.xdiv.xm5a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m6_v  find @n.xdiv.xm6a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m7_v  find @n.xdiv.xm7a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m8_v  find @n.xdiv.xm8a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m9_v  find @n.xdiv.xm9a.nsg13_lv_nmos[vsat]  at=$&t_crossing
meas tran vdsat_margin_m10_v find @n.xdiv.xm10a.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m11_v find @n.xdiv.xm11a.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m12_v find @n.xdiv.xm12a.nsg13_lv_nmos[vsat] at=$&t_crossing
meas tran vdsat_margin_m13_v find @n.xdiv.xm13.nsg13_lv_nmos[vsat]  at=$&t_crossing

* -----------------------------------------------------------------------------
* Top of the range: the same clock at 5.5 GHz
* -----------------------------------------------------------------------------

alterparam fin = 5500e6
reset
tran 1p 10n 0 1p

let clock = v(clk_p) - v(clk_n)
let vi    = v(i_p) - v(i_n)
let vq    = v(q_p) - v(q_n)
let lo_i  = v(lo_i_p) - v(lo_i_n)
let lo_q  = v(lo_q_p) - v(lo_q_n)
meas tran t_start when vi=0 rise=14
meas tran t_stop  when vi=0 rise=22
meas tran t_clock_start when clock=0 rise=1 td=$&t_start
meas tran t_clock_stop  when clock=0 rise=17 td=$&t_start
let f_top_in_mhz = 16e-6 / (t_clock_stop - t_clock_start)
let f_top_i_mhz  = 8e-6 / (t_stop - t_start)
print f_top_in_mhz f_top_i_mhz

* Swings only while the output runs at half the clock within 0.1%
if abs(2 * f_top_i_mhz / f_top_in_mhz - 1) < 1e-3
  meas tran vi_max  max vi   from=$&t_start to=$&t_stop
  meas tran vi_min  min vi   from=$&t_start to=$&t_stop
  meas tran vq_max  max vq   from=$&t_start to=$&t_stop
  meas tran vq_min  min vq   from=$&t_start to=$&t_stop
  meas tran loi_max max lo_i from=$&t_start to=$&t_stop
  meas tran loi_min min lo_i from=$&t_start to=$&t_stop
  meas tran loq_max max lo_q from=$&t_start to=$&t_stop
  meas tran loq_min min lo_q from=$&t_start to=$&t_stop
  let swing_top_i_diff_mvpp = (vi_max - vi_min) * 1e3
  let swing_top_q_diff_mvpp = (vq_max - vq_min) * 1e3
  let lo_top_i_mvpp         = (loi_max - loi_min) * 1e3
  let lo_top_q_mvpp         = (loq_max - loq_min) * 1e3
  print swing_top_i_diff_mvpp swing_top_q_diff_mvpp lo_top_i_mvpp lo_top_q_mvpp
else
  echo "divider does not divide at the top clock"
end
.endc

.end
