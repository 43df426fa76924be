RAGLO start-up from enable
* =============================================================================
* startup.sp  RAGLO start-up from enable
* =============================================================================

.param code    = 8
.param vtune_v = 0.6
.param vfine_v = 0.6
.param bit3    = {floor(code/8) - 2*floor(code/16)}
.param bit2    = {floor(code/4) - 2*floor(code/8)}
.param bit1    = {floor(code/2) - 2*floor(code/4)}
.param bit0    = {code - 2*floor(code/2)}

* Gaussian noise current across the tank, 10 ps samples. Its 3.1 uA rms is a
* density of 14 pA/rtHz, the tank and core noise that the pnoise bench's
* .noise run gives at typical. ngspice devices are silent in a transient.
.param noise_rms = 3.1u

* The same across the divider's I outputs: 1.9 uA rms, 8.6 pA/rtHz. The
* first cut's .noise run at balance gave 7 pA/rtHz into about 580 Ohm loads;
* the loads are now 380 Ohm, and the level is scaled by sqrt(580/380) rather
* than run again. It breaks the divider's symmetry as device noise would.
.param divider_noise_rms = 1.9u

* -----------------------------------------------------------------------------
* Supplies and inputs: the band code is set at 0.5 ns, en rises at 2 ns
* -----------------------------------------------------------------------------
vdd    vdd     0 {vdd}
ibias  vdd     ibias 100u
vtsrc  vtsrc   0 {vtune_v}
rtune  vtsrc   vtune 10k
vfsrc  vfsrc   0 {vfine_v}
rfine  vfsrc   vfine 10k
ven    ensrc   0 pulse(0 {vdd} 2n 50p 50p 1 2)
ren    ensrc   en 200
vb3    b3src   0 pulse(0 {bit3*vdd} 0.5n 50p 50p 1 2)
vb2    b2src   0 pulse(0 {bit2*vdd} 0.5n 50p 50p 1 2)
vb1    b1src   0 pulse(0 {bit1*vdd} 0.5n 50p 50p 1 2)
vb0    b0src   0 pulse(0 {bit0*vdd} 0.5n 50p 50p 1 2)
rb3    b3src   band3 200
rb2    b2src   band2 200
rb1    b1src   band1 200
rb0    b0src   band0 200

* -----------------------------------------------------------------------------
* Macro, loads and tank noise
* -----------------------------------------------------------------------------
.include $ROOT/spice/raglo.spice
xdut vdd 0 vtune vfine band3 band2 band1 band0 en ibias lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n
+ ind_p ind_n raglo
.include $ROOT/spice/wires.spice
xind ind_p ind_n 0 raglo_ind

cl_ip lo_i_p 0 300f
cl_in lo_i_n 0 300f
cl_qp lo_q_p 0 300f
cl_qn lo_q_n 0 300f
xcl_fp fb_p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_fn fb_n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

inoise ind_p ind_n dc 0 trrandom(2 10p 0 {noise_rms} 0)
idnoise xdut.i_p xdut.i_n dc 0 trrandom(2 10p 0 {divider_noise_rms} 0)

.save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(ind_p) v(ind_n) v(en)
.save v(xdut.xvco.xcore.tail) v(xdut.xvco.xcore.top)

.control
tran 1p 80n 0 2p
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let vco = v(ind_p) - v(ind_n)
* The drop across the enable switch stands in for the tail current: the
* switch sits in deep triode once the tank's common mode is up, so the drop
* follows the current, and the extracted core keeps its nets' names but not
* its devices'. Before en the switch is open, and for the first nanosecond
* after it the drop is the tank's common mode still rising, not a current,
* so a drop over 0.2 V counts as none.
let drop = v(xdut.xvco.xcore.tail) - v(xdut.xvco.xcore.top)
let tail = drop * (v(en) gt 0.6) * (drop lt 0.2)
set wr_singlescale
set wr_vecnames
wrdata startup.txt lo_i lo_q vco tail
.endc
.end
