divide  RAGLO divide-by-two clocked at the band's top into buffer loads
* =============================================================================
* divide.sp  RAGLO divider swing at 4968 MHz
* =============================================================================

* The clock is no stronger than the VCO at any corner. Its differential
* amplitude is the smallest that the lo bench reaches over the corners (peak
* of vco_p - vco_n after 18 ns, code 8, 0.6 V, schematic): 0.899 V typical,
* 0.848 V slow_cold, 0.657 V slow_hot and 1.035 V fast_cold. Each side comes
* through half of the tank's parallel resistance Q w L = 431 Ohm.

.param fin    = 4968e6
.param vcoamp = 0.65
.param rsrc   = 216
.param vcm    = 0.55
.csparam fin  = {fin}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vss   vss   0 0
iib   vdd   ib 60u

* -----------------------------------------------------------------------------
* Clock from the tank, about 100 um of wire each side
* -----------------------------------------------------------------------------

vclkp tank_p 0 sin({vcm} {vcoamp/2}  {fin} 0)
vclkn tank_n 0 sin({vcm} {-vcoamp/2} {fin} 0)
rclkp tank_p clk_p {rsrc}
rclkn tank_n clk_n {rsrc}
cw_clkp clk_p vss 10f
cw_clkn clk_n vss 10f

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------

xdiv vdd vss clk_p clk_n i_p i_n q_p q_n ib divider

* The cell is exactly symmetric, so the I latch is started off balance.
.ic v(i_p)={vdd-0.1} v(i_n)={vdd-0.4}

* -----------------------------------------------------------------------------
* Buffer tails, mirrored from a bench current
* -----------------------------------------------------------------------------

* One 10/0.5 unit at 100 uA, as in the bias block, sets vbn for every tail.
ibn   vdd   vbn 100u
xmbn  vbn   vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
cw_vbn vbn  vss 30f

* -----------------------------------------------------------------------------
* Buffer loads, I and Q alike
* -----------------------------------------------------------------------------

xlo_i vdd vss i_p i_n lo_i_p lo_i_n vbn lo_buffer
xlo_q vdd vss q_p q_n lo_q_p lo_q_n vbn lo_buffer
xfb   vdd vss i_p i_n fb_p fb_n vbn fb_buffer
xfb_d vdd vss q_p q_n dummy_p dummy_n vbn fb_buffer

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
cw_ip  i_p vss 8f
cw_in  i_n vss 8f
cw_qp  q_p vss 8f
cw_qn  q_n vss 8f

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

.control
save v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n)
tran 1p 16n 0 1p

let clock = v(clk_p) - v(clk_n)
let vi    = v(i_p) - v(i_n)
let vq    = v(q_p) - v(q_n)

* Every output period in the window must be twice the clock period within 1%.
* A crossing that is missing keeps the last time found, which reads as a
* wrong period.
let period = 2 / fin
let wrong_periods = 0
let cycle  = 1
meas tran i_last when vi=0 rise=1 td=8n
meas tran q_last when vq=0 rise=1 td=8n
while cycle < 17
  let crossing = cycle + 1
  meas tran i_now when vi=0 rise=$&crossing td=8n
  meas tran q_now when vq=0 rise=$&crossing td=8n
  if abs((i_now - i_last) / period - 1) > 0.01
    let wrong_periods = wrong_periods + 1
  end
  if abs((q_now - q_last) / period - 1) > 0.01
    let wrong_periods = wrong_periods + 1
  end
  let i_last = i_now
  let q_last = q_now
  let cycle  = cycle + 1
end

* Swings over the same window
meas tran vi_max    max vi    from=8n to=16n
meas tran vi_min    min vi    from=8n to=16n
meas tran vq_max    max vq    from=8n to=16n
meas tran vq_min    min vq    from=8n to=16n
meas tran clock_max max clock from=8n to=16n
meas tran clock_min min clock from=8n to=16n
let swing_i_mvpp  = (vi_max - vi_min) * 1e3
let swing_q_mvpp  = (vq_max - vq_min) * 1e3
let clock_pin_mvpp = (clock_max - clock_min) * 1e3
print swing_i_mvpp swing_q_mvpp clock_pin_mvpp wrong_periods

if wrong_periods = 0
  let swing_mvpp = swing_i_mvpp
  if swing_q_mvpp < swing_i_mvpp
    let swing_mvpp = swing_q_mvpp
  end
  print swing_mvpp
else
  echo "divide: the outputs do not divide the clock by two, so swing_mvpp is not printed"
end
.endc

.end
