Phase detector and pump at small phase errors
* =============================================================================
* pfd.sp  Phase detector into the pump, dead zone and net charge
* =============================================================================
*
* ref and fb are 16 MHz CMOS edges from inverter pairs. fb lags ref by a
* different skew in each cycle: none in the first two, then +-20 ps, +-50 ps
* and +-1 ns, positive where ref leads.
* The pump output is held at 0.6 V by a source, which stands for the loop
* filter: 220 pF moves by under 1 mV for the charge of a 3 ns pulse. hold
* starts the flops in their reset state and is released at 20 ns.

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
vfb   fb_src   0  pwl(0 0
+   50.000n 0    50.100n {vdd}    81.250n {vdd}    81.350n 0
+  112.500n 0   112.600n {vdd}   143.750n {vdd}   143.850n 0
+  175.020n 0   175.120n {vdd}   206.270n {vdd}   206.370n 0
+  237.480n 0   237.580n {vdd}   268.730n {vdd}   268.830n 0
+  300.050n 0   300.150n {vdd}   331.300n {vdd}   331.400n 0
+  362.450n 0   362.550n {vdd}   393.700n {vdd}   393.800n 0
+  426.000n 0   426.100n {vdd}   457.250n {vdd}   457.350n 0
+  486.500n 0   486.600n {vdd}   517.750n {vdd}   517.850n 0)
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
save vsense#branch vddpfd#branch vdd ref fb up upb dn dnb
save @n.xcp.xmsu.nsg13_lv_pmos[ids] @n.xcp.xmsub.nsg13_lv_pmos[ids]
save @n.xcp.xmsd.nsg13_lv_nmos[ids] @n.xcp.xmsdb.nsg13_lv_nmos[ids]
tran 5p 560n 0 20p
set ok = 1

* Cycle k runs from 10 ns before its ref edge; cycle 1 is the zero-error one.
let period = 62.5n
let first  = 50n - 10n

* Zero phase error: each out switch's current over the third quarter of its
* pulse, against the idle branch's current before the edge. The lowest value
* counts, so that the edges' injection spikes can't pass a short pulse, and
* the window ends before the idle switch turns back on.
let iu_out  = @n.xcp.xmsu.nsg13_lv_pmos[ids]
let iu_idle = @n.xcp.xmsub.nsg13_lv_pmos[ids]
let id_out  = @n.xcp.xmsd.nsg13_lv_nmos[ids]
let id_idle = @n.xcp.xmsdb.nsg13_lv_nmos[ids]
let start = first + period
let edge  = start + 10n
let stop  = start + period
meas tran up_full avg iu_idle from=$&start to=$&edge
meas tran dn_full avg id_idle from=$&start to=$&edge
let half = 0.5*v(vdd)[0]
meas tran up_on  when v(up)=$&half rise=1 from=$&edge
meas tran up_off when v(up)=$&half fall=1 from=$&edge
meas tran dn_on  when v(dn)=$&half rise=1 from=$&edge
meas tran dn_off when v(dn)=$&half fall=1 from=$&edge
let up_mid = up_on + 0.5*(up_off - up_on)
let dn_mid = dn_on + 0.5*(dn_off - dn_on)
let up_end = up_on + 0.75*(up_off - up_on)
let dn_end = dn_on + 0.75*(dn_off - dn_on)
meas tran up_low min iu_out from=$&up_mid to=$&up_end
meas tran dn_low min id_out from=$&dn_mid to=$&dn_end
meas tran ipfd   avg vddpfd#branch from=$&start to=$&stop
let pfd_up_full_pct = 100*up_low/up_full
let pfd_dn_full_pct = 100*dn_low/dn_full
let pfd_full_pct    = min(pfd_up_full_pct, pfd_dn_full_pct)
let pfd_up_pulse_ns = 1e9*(up_off - up_on)
let pfd_dn_pulse_ns = 1e9*(dn_off - dn_on)
let pfd_current_ua  = -1e6*ipfd
let pfd_icp_ua      = 1e6*(up_full + dn_full)/2

* The pump must carry its current in its idle branch, and both pulses must
* be present, before the peaks count.
if up_full < 25e-6 | dn_full < 25e-6 | pfd_up_pulse_ns < 0.1 | pfd_dn_pulse_ns < 0.1
  set ok = 0
end
if $ok = 1
  print pfd_full_pct pfd_up_full_pct pfd_dn_full_pct pfd_up_pulse_ns pfd_dn_pulse_ns pfd_icp_ua pfd_current_ua
end

* net charge of each cycle against the zero-error cycle, in fC
let charge = vector(8)
let cycle = 1
while cycle < 8
  let from = first + cycle*period
  let to   = from + period
  meas tran q_cycle integ vsense#branch from=$&from to=$&to
  let charge[cycle] = -1e15*q_cycle
  let cycle = cycle + 1
end
let pfd_charge_p20_fc   = charge[2] - charge[1]
let pfd_charge_m20_fc   = charge[3] - charge[1]
let pfd_charge_p50_fc   = charge[4] - charge[1]
let pfd_charge_m50_fc   = charge[5] - charge[1]
let pfd_charge_p1000_fc = charge[6] - charge[1]
let pfd_charge_m1000_fc = charge[7] - charge[1]
print pfd_charge_p20_fc pfd_charge_m20_fc pfd_charge_p50_fc pfd_charge_m50_fc pfd_charge_p1000_fc pfd_charge_m1000_fc

* Every net charge must follow the sign of its error before the gains are
* printed; ref leading sources charge.
if pfd_charge_p20_fc > 0 & pfd_charge_p50_fc > 0 & pfd_charge_p1000_fc > 0
  if pfd_charge_m20_fc < 0 & pfd_charge_m50_fc < 0 & pfd_charge_m1000_fc < 0
    let pfd_gain_20p_ua    = 1e3*(pfd_charge_p20_fc - pfd_charge_m20_fc)/40
    let pfd_gain_50p_ua    = 1e3*(pfd_charge_p50_fc - pfd_charge_m50_fc)/100
    let pfd_gain_1n_ua     = 1e3*(pfd_charge_p1000_fc - pfd_charge_m1000_fc)/2000
    let pfd_small_gain_pct = 100*pfd_gain_20p_ua/pfd_gain_1n_ua
    print pfd_gain_20p_ua pfd_gain_50p_ua pfd_gain_1n_ua pfd_small_gain_pct
  end
end
.endc

.end
