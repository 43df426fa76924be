Whole synthesizer loop on transistors with the logic in d_cosim
* =============================================================================
* synth_agree.sp  Whole loop at its start point, then six cycles from lock
* =============================================================================
*
* The divider leaves reset through three odd cycles: the reset cycle, one at
* 32 and one as it leaves that mode. Each of their reference edges follows
* the divider's edge, predicted from the open run, by the static phase that
* the pump's offset sink needs over that cycle's length, so that the filter
* leaves each with no net charge. The reference is periodic from the third.

.param code       = 8
.param hold_level = 0
.param kick_cm    = 0.437
.param fine_ic    = 0.6
.param tune_ic    = 0.6
.param fine_delta = 0
.param cp_raise   = 0
.param t_reset    = 1n
.param tedge      = 100p
.param ref_start  = 0
.param ref1       = 20n
.param ref2       = 35n
.param ref3       = 90n
.param tref       = 62.5n
.param bit3       = {floor(code/8) - 2*floor(code/16)}
.param bit2       = {floor(code/4) - 2*floor(code/8)}
.param bit1       = {floor(code/2) - 2*floor(code/4)}
.param bit0       = {code - 2*floor(code/2)}

* -----------------------------------------------------------------------------
* Supplies, bias and the held inputs
* -----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vddlo  vdd_lo  0  {vdd}
vddb   vdd_b   0  {vdd}
ibias  vdd_b   ibias  100u

ven    ensrc   0  {vdd}
ren    ensrc   en  200
vhold  hsrc    0  {hold_level*vdd}
rhold  hsrc    hold  200
vb3    b3src   0  {bit3*vdd}
vb2    b2src   0  {bit2*vdd}
vb1    b1src   0  {bit1*vdd}
vb0    b0src   0  {bit0*vdd}
rb3    b3src   band3  200
rb2    b2src   band2  200
rb1    b1src   band1  200
rb0    b0src   band0  200

* -----------------------------------------------------------------------------
* Reference: rising edges at ref1, ref2 and ref3, then every tref, through
* 1 kOhm into an inverter pair
* -----------------------------------------------------------------------------

vref   ref_src  0  pwl(0 0
+ {ref1-tedge/2}          0          {ref1+tedge/2}          {ref_start*vdd}
+ {ref1+5n-tedge/2}       {ref_start*vdd}  {ref1+5n+tedge/2}  0
+ {ref2-tedge/2}          0          {ref2+tedge/2}          {ref_start*vdd}
+ {ref2+5n-tedge/2}       {ref_start*vdd}  {ref2+5n+tedge/2}  0
+ {ref3-tedge/2}          0          {ref3+tedge/2}          {ref_start*vdd}
+ {ref3+tref/2-tedge/2}   {ref_start*vdd}  {ref3+tref/2+tedge/2}  0
+ {ref3+tref-tedge/2}     0          {ref3+tref+tedge/2}     {ref_start*vdd}
+ {ref3+1.5*tref-tedge/2} {ref_start*vdd}  {ref3+1.5*tref+tedge/2}  0
+ {ref3+2*tref-tedge/2}   0          {ref3+2*tref+tedge/2}   {ref_start*vdd}
+ {ref3+2.5*tref-tedge/2} {ref_start*vdd}  {ref3+2.5*tref+tedge/2}  0
+ {ref3+3*tref-tedge/2}   0          {ref3+3*tref+tedge/2}   {ref_start*vdd}
+ {ref3+3.5*tref-tedge/2} {ref_start*vdd}  {ref3+3.5*tref+tedge/2}  0
+ {ref3+4*tref-tedge/2}   0          {ref3+4*tref+tedge/2}   {ref_start*vdd}
+ {ref3+4.5*tref-tedge/2} {ref_start*vdd}  {ref3+4.5*tref+tedge/2}  0
+ {ref3+5*tref-tedge/2}   0          {ref3+5*tref+tedge/2}   {ref_start*vdd}
+ {ref3+5.5*tref-tedge/2} {ref_start*vdd}  {ref3+5.5*tref+tedge/2}  0
+ {ref3+6*tref-tedge/2}   0          {ref3+6*tref+tedge/2}   {ref_start*vdd}
+ {ref3+6.5*tref-tedge/2} {ref_start*vdd}  {ref3+6.5*tref+tedge/2}  0)
rref   ref_src  ref_in  1k
xrp1   ref_mid  ref_in   vdd_b  vdd_b  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrn1   ref_mid  ref_in   0      0      sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xrp2   ref_clk  ref_mid  vdd_b  vdd_b  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrn2   ref_clk  ref_mid  0      0      sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* -----------------------------------------------------------------------------
* Loop, inductor and mixer loads
* -----------------------------------------------------------------------------

.include $ROOT/spice/raglo_synth.spice
xdut vdd vdd_lo 0 ibias en ref_clk band3 band2 band1 band0 hold 0 mod_to_front p0 p1
+ div_out clk_out fb_div lo_i_p lo_i_n lo_q_p lo_q_n ind_p ind_n raglo_synth
.include $ROOT/benches/synth_agree_wires.spi

xind   ind_p ind_n 0 raglo_ind
cl_ip  lo_i_p 0 300f
cl_in  lo_i_n 0 300f
cl_qp  lo_q_p 0 300f
cl_qn  lo_q_n 0 300f

* -----------------------------------------------------------------------------
* Logic: mmd_back and raglo_sdm in d_cosim
* -----------------------------------------------------------------------------

* The output delay is the clock-to-output time of the kit's reset flop at
* typical from the Liberty tables, about 0.25 ns for a 0.1 ns clock edge and
* 10 fF, and the edges are its output's; 2 kOhm stands for its drive.
vrst   rst_src  0  pwl(0 0 {t_reset} 0 {t_reset+tedge} {vdd})
ain    [rst_src fb_div clk_out] [d_rst d_fb d_clk] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_rst d_fb d_clk]
+ [d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_div d_p1 d_p0 d_mod] logic
.model logic d_cosim simulation="$ROOT/build/cosim/synth_cosim.so" delay=250p
aout   [d_div d_p1 d_p0 d_mod] [div_drv p1_drv p0_drv mod_drv] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p
rdiv   div_drv  div_out       2k
rp1    p1_drv   p1            2k
rp0    p0_drv   p0            2k
rmod   mod_drv  mod_to_front  2k

* the ratio, for the record only
aratio [d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] [r7 r6 r5 r4 r3 r2 r1 r0] ratio_bit
.model ratio_bit dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* -----------------------------------------------------------------------------
* Start
* -----------------------------------------------------------------------------

* A differential kick on the VCO and the divider's I latch, centred on the
* running common mode as in the macro's benches, and every latch of the
* loop in one valid state: the front's cells as in its bench, retime and the
* phase detector's flops low.
.ic v(ind_p)={kick_cm+0.2} v(ind_n)={kick_cm-0.2}
.ic v(xdut.xlo.i_p)={vdd-0.1} v(xdut.xlo.i_n)={vdd-0.4}
.ic v(xdut.xfront.a0_p)={vdd-0.3} v(xdut.xfront.a0_n)={vdd}     v(xdut.xfront.q0_p)={vdd}     v(xdut.xfront.q0_n)={vdd-0.3}
.ic v(xdut.xfront.a1_p)={vdd}     v(xdut.xfront.a1_n)={vdd-0.3} v(xdut.xfront.q1_p)={vdd-0.3} v(xdut.xfront.q1_n)={vdd}
.ic v(xdut.xfront.x0_p)={vdd-0.3} v(xdut.xfront.x0_n)={vdd}     v(xdut.xfront.s0_p)={vdd-0.3} v(xdut.xfront.s0_n)={vdd}
.ic v(xdut.xfront.x1_p)={vdd-0.3} v(xdut.xfront.x1_n)={vdd}     v(xdut.xfront.s1_p)={vdd-0.3} v(xdut.xfront.s1_n)={vdd}
.ic v(xdut.xretime.master)=0 v(xdut.xretime.master_bar)={vdd} v(xdut.xretime.slave)={vdd} v(xdut.xretime.slave_bar)=0
.ic v(xdut.xpfd.q_u)=0 v(xdut.xpfd.qb_u)={vdd} v(xdut.xpfd.q_d)=0 v(xdut.xpfd.qb_d)={vdd}

* filter and tuning nodes
.ic v(xdut.vfine)={fine_ic+fine_delta} v(xdut.cp)={fine_ic+cp_raise} v(xdut.xlf.c2)={fine_ic}
.ic v(xdut.vtune)={tune_ic}

* Every node of the pump at lock, as its offset from cp. The replica loop's
* Miller capacitor settles onto cp's ripple over some 0.5 us, away from its
* operating point, so the pump starts from the state of
* benches/synth_agree_pump.sp 20 ns before a reference edge, near where the
* first comes here. The bench writes that state into these parameters.
.param rise_ib  = 0
.param rise_ns  = 0
.param rise_ps  = 0
.param rise_dum = 0
.param rise_nsr = 0
.param rise_rep = 0
.param rise_psr = 0
.param rise_t1  = 0
.param rise_d1  = 0
.param rise_t2  = 0
.param rise_d2a = 0
.param rise_d2b = 0
.param rise_n2  = 0
.param rise_vbp = 0
.param rise_cz  = 0
.ic v(xdut.ib_cp)={fine_ic+cp_raise+rise_ib} v(xdut.xcp.ns)={fine_ic+cp_raise+rise_ns} v(xdut.xcp.ps)={fine_ic+cp_raise+rise_ps}
.ic v(xdut.xcp.dum)={fine_ic+cp_raise+rise_dum} v(xdut.xcp.nsr)={fine_ic+cp_raise+rise_nsr} v(xdut.xcp.rep)={fine_ic+cp_raise+rise_rep}
.ic v(xdut.xcp.psr)={fine_ic+cp_raise+rise_psr} v(xdut.xcp.t1)={fine_ic+cp_raise+rise_t1} v(xdut.xcp.d1)={fine_ic+cp_raise+rise_d1}
.ic v(xdut.xcp.t2)={fine_ic+cp_raise+rise_t2} v(xdut.xcp.d2a)={fine_ic+cp_raise+rise_d2a} v(xdut.xcp.d2b)={fine_ic+cp_raise+rise_d2b}
.ic v(xdut.xcp.n2)={fine_ic+cp_raise+rise_n2} v(xdut.xcp.vbp)={fine_ic+cp_raise+rise_vbp} v(xdut.xcp.cz)={fine_ic+cp_raise+rise_cz}

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
set xtrtol = 7
save ind_p ind_n fb_div clk_out ref_clk xdut.vset xdut.vfine xdut.vtune xdut.cp xdut.xlf.c2
save vdd#branch vddlo#branch r7 r6 r5 r4 r3 r2 r1 r0
save @n.xdut.xcp.xmsu.nsg13_lv_pmos[ids] @n.xdut.xcp.xmsd.nsg13_lv_nmos[ids]
save @n.xdut.xcp.xmoff.nsg13_lv_nmos[ids]

* Coarse KVCO at the output from vset to the locked vtune, code 8, typical,
* from this bench's first open and closed runs (the pnoise bench's small-
* signal 497 MHz/V at the VCO is 7% higher). The pump's offset sink over its
* current (charge_pump bench, typical) sets the static phase of lock. cp
* starts off vset by its ripple at the pump deck's point of the cycle, which
* the bench writes into cp_lock_v.
let kc_mhz_v   = 233
let lead_share = 1.774/43.15
let cp_lock_v  = 0
let f_chan_mhz = 2442
let tref_s     = 62.5e-9
let cycles     = 6

* ---------------------------------------------------------------------------
* Common mode of the running VCO, vset, and the step of vfine as the tank
* starts, all before the divider's first edge
* ---------------------------------------------------------------------------

* The fine varactor takes charge from vfine as the oscillation starts, a
* step of a few mV that would then settle through R3 for microseconds. The
* closed run starts vfine that much higher, so that it settles at once.
tran 1p 5n 0 2p
let cm = (v(ind_p) + v(ind_n))/2
meas tran kick_cm_v avg cm from=3n to=5n
meas tran vset_v find v(xdut.vset) at=5n
meas tran fine_avg avg v(xdut.vfine) from=3n to=5n
meas tran cp_avg avg v(xdut.cp) from=3n to=5n
let fine_step = cp_avg - fine_avg
set kick = "$&kick_cm_v"
set vset = "$&vset_v"
set step = "$&fine_step"
let fine_step_mv = 1000*fine_step
print fine_step_mv
alterparam kick_cm = $kick
alterparam fine_ic = $vset
alterparam tune_ic = $vset
alterparam hold_level = 1
reset

* ---------------------------------------------------------------------------
* Open run: hold high, the pump idle, vfine and vtune at vset
* ---------------------------------------------------------------------------

tran 1p 90n 0 2p
let vmid = v(vdd)[0]/2
let vco = v(ind_p) - v(ind_n)
meas tran t_a when vco=0 rise=1 from=40n
meas tran t_b when vco=0 rise=161 from=40n
meas tran tune_open avg v(xdut.vtune) from=t_a to=t_b
let f_open_mhz = 160/(t_b - t_a)/2e6
meas tran t_fb1 when v(fb_div)=$&vmid rise=1
meas tran t_fb2 when v(fb_div)=$&vmid rise=2
meas tran t_fb3 when v(fb_div)=$&vmid rise=3
let open_offset_mhz = f_open_mhz - f_chan_mhz

* Locked state: vfine at vset, vtune where the open run's offset puts the
* channel. The divider's first edges come earlier by the frequency ratio.
let tune_lock = tune_open + open_offset_mhz/kc_mhz_v
let scale = f_open_mhz/f_chan_mhz
let p1 = t_fb1*scale
let p2 = t_fb2*scale
let p3 = t_fb3*scale
let e1 = p1 + lead_share*p1
let e2 = p2 + lead_share*(p2 - p1)
let e3 = p3 + lead_share*(p3 - p2)
let t_end = e3 + cycles*tref_s + 2e-9
set tune = "$&tune_lock"
set edge1 = "$&e1"
set edge2 = "$&e2"
set edge3 = "$&e3"
set tend = "$&t_end"
set raise = "$&cp_lock_v"
set f_open = "$&f_open_mhz"
set offset = "$&open_offset_mhz"
echo "f_open_mhz = $f_open"
echo "open_offset_mhz = $offset"
echo "lock_vtune_v = $tune"
reset

* ---------------------------------------------------------------------------
* Closed run from lock
* ---------------------------------------------------------------------------

alterparam hold_level = 0
alterparam ref_start = 1
alterparam tune_ic = $tune
alterparam fine_delta = $step
alterparam cp_raise = $raise
alterparam ref1 = $edge1
alterparam ref2 = $edge2
alterparam ref3 = $edge3
reset
save ind_p ind_n fb_div clk_out ref_clk xdut.vset xdut.vfine xdut.vtune xdut.cp xdut.xlf.c2
save vdd#branch vddlo#branch r7 r6 r5 r4 r3 r2 r1 r0
save @n.xdut.xcp.xmsu.nsg13_lv_pmos[ids] @n.xdut.xcp.xmsd.nsg13_lv_nmos[ids]
save @n.xdut.xcp.xmoff.nsg13_lv_nmos[ids]
tran 1p $tend 0 2p

let vco = v(ind_p) - v(ind_n)
let i_up = @n.xdut.xcp.xmsu.nsg13_lv_pmos[ids]
let i_dn = @n.xdut.xcp.xmsd.nsg13_lv_nmos[ids]
let i_off = @n.xdut.xcp.xmoff.nsg13_lv_nmos[ids]
let i_pump = i_up - i_dn - i_off
let ratio = 128*v(r7) + 64*v(r6) + 32*v(r5) + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)
let i_loop = -vdd#branch
let i_lo = -vddlo#branch
let fine = v(xdut.vfine)
let tune = v(xdut.vtune)
let cp = v(xdut.cp)
let c2 = v(xdut.xlf.c2)
let refc = v(ref_clk)
let fb = v(fb_div)
let clk = v(clk_out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata synth_agree.txt vco refc fb clk i_pump i_up i_dn i_off ratio fine tune cp c2 i_loop i_lo
echo "ref_edge3_s = $edge3"
.endc

.end
