RAGLO at band code 8 and 0.6 V
* =============================================================================
* lo.sp  RAGLO running at a fixed band code
* =============================================================================

.include $ROOT/benches/raglo_fixture.spi

.save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(ind_p) v(ind_n) i(vdd)

.control
* common mode of the running VCO, for the kick
tran 1p 5n 0 2p
let cm = (v(ind_p) + v(ind_n))/2
meas tran kick_cm_v avg cm from=3n to=5n
alterparam kick_cm = $&kick_cm_v
reset

tran 1p 30n 0 2p
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let vco = v(ind_p) - v(ind_n)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata lo.txt lo_i lo_q vco idd
.endc
.end
