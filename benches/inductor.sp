Tank inductor model at 4.9 GHz
* =============================================================================
* inductor.sp  Tank inductor Q and inductance
* =============================================================================

xind p n 0 raglo_ind
vp   p 0 dc 0 ac 0.5
vn   n 0 dc 0 ac 0.5 180

.control
ac lin 1 4.9e9 4.9e9
let z = 1/(-i(vp))
let q = mean(imag(z)/real(z))
let l_nh = mean(imag(z))/(2*pi*4.9e9)*1e9
print q l_nh
.endc
.end
