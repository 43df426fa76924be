* =============================================================================
* raglo_fixture.spi  RAGLO macro with its inputs and loads, for the benches
* =============================================================================

.param code    = 8
.param vtune_v = 0.6
.param vfine_v = 0.6
.param en_level = 1
.param bit3    = {floor(code/8) - 2*floor(code/16)}
.param bit2    = {floor(code/4) - 2*floor(code/8)}
.param bit1    = {floor(code/2) - 2*floor(code/4)}
.param bit0    = {code - 2*floor(code/2)}

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
vdd    vdd     0 {vdd}
ibias  vdd     ibias 100u
vtsrc  vtsrc   0 {vtune_v}
rtune  vtsrc   vtune 10k
vfsrc  vfsrc   0 {vfine_v}
rfine  vfsrc   vfine 10k
ven    ensrc   0 {en_level*vdd}
ren    ensrc   en 200
vb3    b3src   0 {bit3*vdd}
vb2    b2src   0 {bit2*vdd}
vb1    b1src   0 {bit1*vdd}
vb0    b0src   0 {bit0*vdd}
rb3    b3src   band3 200
rb2    b2src   band2 200
rb1    b1src   band1 200
rb0    b0src   band0 200

* -----------------------------------------------------------------------------
* Macro and loads
* -----------------------------------------------------------------------------
.include $ROOT/spice/raglo.spice
xdut vdd 0 vtune vfine band3 band2 band1 band0 en ibias lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n
+ ind_p ind_n raglo
.include $ROOT/spice/wires.spice

* tank inductor
xind ind_p ind_n 0 raglo_ind

* mixer inputs, 300 fF per side
cl_ip lo_i_p 0 300f
cl_in lo_i_n 0 300f
cl_qp lo_q_p 0 300f
cl_qn lo_q_n 0 300f
* feedback divider input, a copy of the dummy load
xcl_fp fb_p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_fn fb_n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

* Differential kicks on the VCO and on the divider's I latch, released
* after the operating point. Without one the exactly symmetric divider waits
* on numerical noise, which at slow_hot outlasts the run.
*
* The kick is centred on the running VCO's common mode, which a deck finds
* in a short first run. A kick off that level moves the series MIMs' charge
* when the oscillation settles, and the varactor midpoints would then bleed
* it into the filtered gate return for microseconds.
.param kick_cm = 0.45
.ic v(ind_p)={kick_cm+0.2} v(ind_n)={kick_cm-0.2}
.ic v(xdut.i_p)={vdd-0.1} v(xdut.i_n)={vdd-0.4}
