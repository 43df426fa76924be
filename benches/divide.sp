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

* Input pairs, loads and tails of lo_buffer (I and Q) and fb_buffer (I, and
* its dummy on Q), each matched half a separate instance as drawn there.

xlo_ipa lo_i_n i_p lo_tail_i vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xlo_ipb lo_i_n i_p lo_tail_i vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xlo_ina lo_i_p i_n lo_tail_i vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xlo_inb lo_i_p i_n lo_tail_i vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xrlo_ina vdd lo_i_n vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xrlo_inb vdd lo_i_n vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xrlo_ipa vdd lo_i_p vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xrlo_ipb vdd lo_i_p vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xmlo_i  lo_tail_i vbn vss vss sg13_lv_nmos w=330u l=0.5u ng=66 m=1
cl_in   lo_i_n vss 305f
cl_ip   lo_i_p vss 305f

xfb_ipa fb_i_n i_p fb_tail_i vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xfb_ipb fb_i_n i_p fb_tail_i vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xfb_ina fb_i_p i_n fb_tail_i vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xfb_inb fb_i_p i_n fb_tail_i vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xrfb_ina vdd fb_i_n vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xrfb_inb vdd fb_i_n vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xrfb_ipa vdd fb_i_p vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xrfb_ipb vdd fb_i_p vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xmfb_i  fb_tail_i vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=12 m=1
xcfb_in fb_i_n vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcfb_ip fb_i_p vss cap_cmim w=3.6e-6 l=3.6e-6 m=1

xlo_qpa lo_q_n q_p lo_tail_q vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xlo_qpb lo_q_n q_p lo_tail_q vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xlo_qna lo_q_p q_n lo_tail_q vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xlo_qnb lo_q_p q_n lo_tail_q vss sg13_lv_nmos w=22u l=0.2u ng=5 m=1
xrlo_qna vdd lo_q_n vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xrlo_qnb vdd lo_q_n vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xrlo_qpa vdd lo_q_p vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xrlo_qpb vdd lo_q_p vss rppd w=4e-6 l=7.13e-6 m=1 b=0
xmlo_q  lo_tail_q vbn vss vss sg13_lv_nmos w=330u l=0.5u ng=66 m=1
cl_qn   lo_q_n vss 305f
cl_qp   lo_q_p vss 305f

xfb_qpa fb_q_n q_p fb_tail_q vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xfb_qpb fb_q_n q_p fb_tail_q vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xfb_qna fb_q_p q_n fb_tail_q vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xfb_qnb fb_q_p q_n fb_tail_q vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
xrfb_qna vdd fb_q_n vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xrfb_qnb vdd fb_q_n vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xrfb_qpa vdd fb_q_p vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xrfb_qpb vdd fb_q_p vss rppd w=2e-6 l=9.6e-6 m=1 b=0
xmfb_q  fb_tail_q vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=12 m=1
xcfb_qn fb_q_n vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcfb_qp fb_q_p vss cap_cmim w=3.6e-6 l=3.6e-6 m=1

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
