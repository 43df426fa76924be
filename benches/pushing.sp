RAGLO supply pushing at band code 8 and 0.6 V
* =============================================================================
* pushing.sp  Output frequency against supply
* =============================================================================

.param code    = 8
.param vtune_v = 0.6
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
ven    ensrc   0 {vdd}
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

cl_ip lo_i_p 0 300f
cl_in lo_i_n 0 300f
cl_qp lo_q_p 0 300f
cl_qn lo_q_n 0 300f
xcl_fp fb_p 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_fn fb_n 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1

* kicks as in the lo bench
.ic v(xdut.vco_p)=0.7 v(xdut.vco_n)=0.3
.ic v(xdut.i_p)={vdd-0.1} v(xdut.i_n)={vdd-0.4}

.save v(lo_i_p) v(lo_i_n) v(xdut.vco_p) v(xdut.vco_n)

* -----------------------------------------------------------------------------
* Two supplies, 24 output and 48 VCO cycles from 18 ns each
* -----------------------------------------------------------------------------
.control
alterparam vdd = 1.14
reset
tran 1p 30n 0 2p
let lo_i = v(lo_i_p) - v(lo_i_n)
let vco = v(xdut.vco_p) - v(xdut.vco_n)
meas tran i_first when lo_i=0 rise=1 from=18n
meas tran i_last when lo_i=0 rise=25 from=18n
meas tran v_first when vco=0 rise=1 from=18n
meas tran v_last when vco=0 rise=49 from=18n
meas tran i_top max lo_i from=18n to=30n
meas tran i_bottom min lo_i from=18n to=30n
let f_out = 24/(i_last - i_first)/1e6
let ratio = 2*(i_last - i_first)/(v_last - v_first)
let swing = (i_top - i_bottom)*1e3

alterparam vdd = 1.26
reset
tran 1p 30n 0 2p
let lo_i = v(lo_i_p) - v(lo_i_n)
let vco = v(xdut.vco_p) - v(xdut.vco_n)
meas tran i_first when lo_i=0 rise=1 from=18n
meas tran i_last when lo_i=0 rise=25 from=18n
meas tran v_first when vco=0 rise=1 from=18n
meas tran v_last when vco=0 rise=49 from=18n
meas tran i_top max lo_i from=18n to=30n
meas tran i_bottom min lo_i from=18n to=30n
let f_out = 24/(i_last - i_first)/1e6
let ratio = 2*(i_last - i_first)/(v_last - v_first)
let swing = (i_top - i_bottom)*1e3

* The figure stands only while both runs divide by two at full swing.
let ratio_error = max(abs(tran1.ratio/2 - 1), abs(ratio/2 - 1))
let swing_least = min(tran1.swing, swing)
let f_low_supply_mhz = tran1.f_out
let f_high_supply_mhz = f_out
if (ratio_error < 1e-3) & (swing_least > 600)
  let pushing_mhz_v = (f_high_supply_mhz - f_low_supply_mhz)/0.12
  echo "f_low_supply_mhz = $&f_low_supply_mhz"
  echo "f_high_supply_mhz = $&f_high_supply_mhz"
  echo "pushing_mhz_v = $&pushing_mhz_v"
else
  echo "pushing: not dividing by two at full swing, no figure"
  echo "ratio error $&ratio_error, least swing $&swing_least mVpp"
end
.endc
.end
