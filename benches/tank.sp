VCO tank driven at the oscillation amplitude
* =============================================================================
* tank.sp  Large-signal tank capacitance per side
* =============================================================================
*
* The tank is driven differentially at the oscillation amplitude, and the
* fundamental of its current gives C and G per side:
*   C = 2/(w Va Tw) * integ(i cos(wt)),  G = 2/(Va Tw) * integ(i sin(wt))

.param freq = 4.884e9
.param vcm  = 0.5
.param vamp = 0.45
.param tw   = {10/freq}
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0

* -----------------------------------------------------------------------------
* Supplies and drive
* -----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vtune vtune 0 0.6
vfine vfine 0 0.6
ven   en    0 {vdd}
vp    p     0 sin({vcm} {vamp} {freq} 0 0 0)
vn    n     0 sin({vcm} {vamp} {freq} 0 0 180)
vb0   band0 0 {b0*vdd}
vb1   band1 0 {b1*vdd}
vb2   band2 0 {b2*vdd}
vb3   band3 0 {b3*vdd}

* the core's bias diode, which the tank's gate return mirrors
iref  ib    0 100u
xdiode ib ib vdd vdd sg13_lv_pmos w=30u l=0.5u ng=2 m=1

xtank vdd 0 p n vtune vfine band0 band1 band2 band3 ib en tank

.tran 1p {3*tw}

.control
set wr_singlescale
let w = 2*pi*4.884e9
foreach code 0 7 15
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  if $code = 7
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
  end
  if $code = 15
    alterparam b0 = 1
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 1
  end
  reset
  foreach vt 02 06 10
    alter vtune dc = $vt/10
    run
    let tstart = 2*10/4.884e9
    let tend = 3*10/4.884e9
    let ic = -i(vp)*cos(w*time)
    let is = -i(vp)*sin(w*time)
    meas tran qc integ ic from=$&tstart to=$&tend
    meas tran qs integ is from=$&tstart to=$&tend
    let c = 2*qc/(w*0.45*(tend-tstart))
    let g = 2*qs/(0.45*(tend-tstart))
    let cff = c*1e15
    let gms = g*1e3
    echo "c_code{$code}_v{$vt}_ff = $&cff"
    echo "g_code{$code}_v{$vt}_ms = $&gms"
  end
end
.endc
.end
