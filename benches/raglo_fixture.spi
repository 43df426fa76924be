* =============================================================================
* raglo_fixture.spi  RAGLO macro with its inputs and loads, for the benches
* =============================================================================

.param code    = 8
.param vtune_v = 0.6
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
xdut vdd 0 vtune band3 band2 band1 band0 en ibias lo_i_p lo_i_n lo_q_p lo_q_n fb_p fb_n raglo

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
.ic v(xdut.vco_p)=0.7 v(xdut.vco_n)=0.3
.ic v(xdut.i_p)={vdd-0.1} v(xdut.i_n)={vdd-0.4}
