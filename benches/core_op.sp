VCO core held at its balance point
* =============================================================================
* core_op.sp  VCO core at balance
* =============================================================================
*
* A replica core with p and n tied finds the balance voltage. The core under
* test is then held there, driven differentially at 4.9 GHz, and its
* admittance per side gives -G = gm_n + gm_p (less gds) and C.

.param freq = 4.9e9

vdd  vdd  0 {vdd}
venb enb  0 0
iref ib   0 100u
irep ibr  0 100u

xrep vdd 0 bal bal ibr enb vco_core

vp   p    0 dc 0.5 ac 0.5
vn   n    0 dc 0.5 ac 0.5 180
xdut vdd 0 p n ib enb vco_core

.control
op
let vbal = v(bal)
print vbal
alter vp dc = $&vbal
alter vn dc = $&vbal
op
let tail_vsd = v(vdd) - v(xdut.tail)
let top = v(xdut.top)
let idd_ma = -i(vdd)*1e3/2
print tail_vsd top idd_ma
ac lin 1 4.9e9 4.9e9
let y = -i(vp)/0.5
let gneg = -real(y)
let gneg_ms = mean(gneg)*1e3
let cside_ff = mean(imag(y))/(2*pi*4.9e9)*1e15
print gneg_ms cside_ff
.endc
.end
