Phase detector reset overlap for the loop model
* =============================================================================
* synth_pfd.sp  Reset overlap of up and dn at zero phase error
* =============================================================================
*
* ref and fb rise together through inverter pairs, as in the pfd bench, with
* the pump's output held at 0.6 V. The overlap is given as each switch's
* charge over the cycle against its full current, which is what the model's
* pulse carries.

.param period = 62.5n
.param first  = 50n
.param iref   = 10u

* -----------------------------------------------------------------------------
* Supplies and pump bias
* -----------------------------------------------------------------------------

vdd    vdd      0  {vdd}
vddpfd vdd_pfd  0  {vdd}
vddcp  vdd_cp   0  {vdd}

iref   bias_ref  0  {iref}
xmref  bias_ref  bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1
xmib   ib        bias_ref  vdd  vdd  sg13_lv_pmos w=10u l=1u ng=2 m=1

* -----------------------------------------------------------------------------
* Edges through inverter pairs
* -----------------------------------------------------------------------------

vref  ref_src  0  pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
vfb   fb_src   0  pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
vhold hold     0  pwl(0 {vdd} 20n {vdd} 20.1n 0)
rref  ref_src  ref_in  1k
rfb   fb_src   fb_in   1k

xrp1  ref_mid  ref_in   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xrn1  ref_mid  ref_in   0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xrp2  ref      ref_mid  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xrn2  ref      ref_mid  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfp1  fb_mid   fb_in    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xfn1  fb_mid   fb_in    0    0    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xfp2  fb       fb_mid   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xfn2  fb       fb_mid   0    0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* -----------------------------------------------------------------------------
* Phase detector and pump
* -----------------------------------------------------------------------------

xpfd  vdd_pfd 0 ref fb hold up upb dn dnb pfd
xcp   vdd_cp 0 ib up upb dn dnb out 0 charge_pump

vo     out_src  0    0.6
vsense out_src  out  0

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.control
save vdd up dn
save @n.xcp.xmsu.nsg13_lv_pmos[ids] @n.xcp.xmsub.nsg13_lv_pmos[ids]
save @n.xcp.xmsd.nsg13_lv_nmos[ids] @n.xcp.xmsdb.nsg13_lv_nmos[ids]
tran 5p 180n 0 20p
set ok = 1

* second cycle, from 10 ns before its edges
let iu_out  = @n.xcp.xmsu.nsg13_lv_pmos[ids]
let iu_idle = @n.xcp.xmsub.nsg13_lv_pmos[ids]
let id_out  = @n.xcp.xmsd.nsg13_lv_nmos[ids]
let id_idle = @n.xcp.xmsdb.nsg13_lv_nmos[ids]
let start = 50n + 62.5n - 10n
let edge  = start + 10n
let stop  = start + 62.5n
meas tran up_full avg iu_idle from=$&start to=$&edge
meas tran dn_full avg id_idle from=$&start to=$&edge
meas tran up_charge integ iu_out from=$&start to=$&stop
meas tran dn_charge integ id_out from=$&start to=$&stop
let half = 0.5*v(vdd)[0]
meas tran up_on  when v(up)=$&half rise=1 from=$&edge
meas tran up_off when v(up)=$&half fall=1 from=$&edge
meas tran dn_on  when v(dn)=$&half rise=1 from=$&edge
meas tran dn_off when v(dn)=$&half fall=1 from=$&edge
let pfd_up_overlap_ns = 1e9*up_charge/up_full
let pfd_dn_overlap_ns = 1e9*dn_charge/dn_full
let pfd_up_pulse_ns   = 1e9*(up_off - up_on)
let pfd_dn_pulse_ns   = 1e9*(dn_off - dn_on)
let pfd_delay_ns      = 1e9*(up_on - edge)

* both pulses present and the pump's current in its idle branch
if up_full < 25e-6 | dn_full < 25e-6 | pfd_up_pulse_ns < 0.1 | pfd_dn_pulse_ns < 0.1
  set ok = 0
end
if $ok = 1
  print pfd_up_overlap_ns pfd_dn_overlap_ns pfd_up_pulse_ns pfd_dn_pulse_ns pfd_delay_ns
end
.endc

.end
