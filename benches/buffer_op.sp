buffer_op bench
* =============================================================================
* buffer_op.sp  bias block and CML buffers from enable
* =============================================================================

.param freq   = 2484e6
.param vcm    = {vdd - 0.32}
.param vpeak  = 0.18
.param rsrc   = 330
.param cmixer = 300f
.param cfb    = 20f

* -----------------------------------------------------------------------------
* Supplies, one source per block for its current
* -----------------------------------------------------------------------------

vdd   vdd       0  {vdd}
vddb  vdd_bias  0  {vdd}
vddl  vdd_lo    0  {vdd}
vddf  vdd_fb    0  {vdd}

* -----------------------------------------------------------------------------
* Bias block and its loads
* -----------------------------------------------------------------------------

ibias  vdd     ibias   100u
ven    en_src  0       pulse(0 {vdd} 2n 50p 50p 40n 80n)
ren    en_src  en      200

xbias  vdd_bias 0 ibias en enb vbn ib_vco ib_div bias

* VCO pMOS diode on ib_vco, divider nMOS replica on ib_div
vmvco  vco_diode  ib_vco      0
xmvco  vco_diode  vco_diode   vdd  vdd  sg13_lv_pmos w=30u l=0.5u ng=2 m=1
vmdiv  ib_div     div_diode   0
xmdiv  div_diode  div_diode   0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* VCO tail switch gate on enb, about 450 fF
xmtail vdd enb vdd vdd sg13_lv_pmos w=240u l=0.13u ng=16 m=1

* -----------------------------------------------------------------------------
* Buffers, divider-like drive through 300 ohm per side
* -----------------------------------------------------------------------------

vlop  lo_src_p  0  sin({vcm} {vpeak} {freq} 0 0 0)
vlon  lo_src_n  0  sin({vcm} {vpeak} {freq} 0 0 180)
rlop  lo_src_p  lo_in_p  {rsrc}
rlon  lo_src_n  lo_in_n  {rsrc}
xlo   vdd_lo 0 lo_in_p lo_in_n lo_p lo_n vbn lo_buffer
clop  lo_p  0  {cmixer}
clon  lo_n  0  {cmixer}

vfbp  fb_src_p  0  sin({vcm} {vpeak} {freq} 0 0 0)
vfbn  fb_src_n  0  sin({vcm} {vpeak} {freq} 0 0 180)
rfbp  fb_src_p  fb_in_p  {rsrc}
rfbn  fb_src_n  fb_in_n  {rsrc}
xfb   vdd_fb 0 fb_in_p fb_in_n fb_p fb_n vbn fb_buffer
cfbp  fb_p  0  {cfb}
cfbn  fb_n  0  {cfb}

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
save vdd en enb vbn lo_p lo_n fb_p fb_n lo_in_p lo_in_n vddb#branch vddl#branch vddf#branch vmvco#branch vmdiv#branch
save v(xlo.tail) @n.xlo.xm1a.nsg13_lv_nmos[vth] @n.xlo.xm1a.nsg13_lv_nmos[vgs]
tran 1p 24n 0 2p

* nine whole cycles, starting 18 ns after enable, when vbn has settled
let period = 1/2484e6
let start  = 20e-9
let stop   = start + 9*period
let vsup   = v(vdd)[0]

meas tran ibias_supply avg vddb#branch from=$&start to=$&stop
meas tran ilo_supply   avg vddl#branch from=$&start to=$&stop
meas tran ifb_supply   avg vddf#branch from=$&start to=$&stop
let idd_bias_ma = -1000*ibias_supply
let idd_lo_ma   = -1000*ilo_supply
let idd_fb_ma   = -1000*ifb_supply

let lo_diff = v(lo_p) - v(lo_n)
let fb_diff = v(fb_p) - v(fb_n)
meas tran lo_max max lo_diff from=$&start to=$&stop
meas tran lo_min min lo_diff from=$&start to=$&stop
meas tran fb_max max fb_diff from=$&start to=$&stop
meas tran fb_min min fb_diff from=$&start to=$&stop
let lo_swing_mvpp = 1000*(lo_max - lo_min)
let fb_swing_mvpp = 1000*(fb_max - fb_min)

let lo_low  = lo_min + 0.2*(lo_max - lo_min)
let lo_high = lo_min + 0.8*(lo_max - lo_min)
meas tran lo_t20 when lo_diff=$&lo_low  rise=1 from=$&start
meas tran lo_t80 when lo_diff=$&lo_high rise=1 from=$&lo_t20
let lo_rise_ps = 1e12*(lo_t80 - lo_t20)

meas tran vbn_final avg v(vbn) from=$&start to=$&stop
let vbn_target = 0.9*vbn_final
let en_half    = vsup/2
meas tran en_rise   when v(en)=$&en_half    rise=1
meas tran vbn_rise  when v(vbn)=$&vbn_target rise=1
let vbn_t90_ns = 1e9*(vbn_rise - en_rise)
let vbn_mv     = 1000*vbn_final

let enb_low = 0.1*vsup
meas tran enb_fall when v(enb)=$&enb_low fall=1
let enb_settle_ps = 1e12*(enb_fall - en_rise)

meas tran ivco_off avg vmvco#branch from=1e-9 to=1.9e-9
meas tran ivco_on  avg vmvco#branch from=$&start to=$&stop
meas tran idiv_off avg vmdiv#branch from=1e-9 to=1.9e-9
meas tran idiv_on  avg vmdiv#branch from=$&start to=$&stop
let ib_vco_en_low_ua  = 1e6*ivco_off
let ib_vco_en_high_ua = 1e6*ivco_on
let ib_div_en_high_ua = 1e6*idiv_on
let ib_div_en_low_ua  = 1e6*idiv_off

print idd_bias_ma idd_lo_ma idd_fb_ma
print lo_swing_mvpp fb_swing_mvpp lo_rise_ps
print vbn_mv vbn_t90_ns enb_settle_ps
print ib_vco_en_low_ua ib_vco_en_high_ua ib_div_en_high_ua ib_div_en_low_ua

* Input pair overdrive where the inputs cross, and the full-switching level
let lo_in   = v(lo_in_p) - v(lo_in_n)
let overdrive = @n.xlo.xm1a.nsg13_lv_nmos[vgs] - @n.xlo.xm1a.nsg13_lv_nmos[vth]
meas tran t_balance when lo_in=0 rise=1 from=$&start
meas tran lo_overdrive_v find overdrive at=$&t_balance
meas tran lo_tail_v avg v(xlo.tail) from=$&start to=$&stop
let lo_switching_mvpp = 2 * sqrt(2) * lo_overdrive_v * 1000
print lo_overdrive_v lo_switching_mvpp lo_tail_v

* -----------------------------------------------------------------------------
* Top of the range, 2750 MHz
* -----------------------------------------------------------------------------

alterparam freq = 2750e6
reset
tran 1p 24n 0 2p
let lo_diff = v(lo_p) - v(lo_n)
let period  = 1/2750e6
let start   = 20e-9
let stop    = start + 9*period
meas tran lo_max max lo_diff from=$&start to=$&stop
meas tran lo_min min lo_diff from=$&start to=$&stop
let lo_top_swing_mvpp = 1000*(lo_max - lo_min)
print lo_top_swing_mvpp
.endc

.end
