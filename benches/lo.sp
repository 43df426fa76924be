RAGLO at band code 8 and 0.6 V
* =============================================================================
* lo.sp  RAGLO running at a fixed band code
* =============================================================================

.include $ROOT/benches/raglo_fixture.spi

.save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(xdut.vco_p) v(xdut.vco_n) i(vdd)

.control
tran 1p 30n 0 2p
let lo_i = v(lo_i_p) - v(lo_i_n)
let lo_q = v(lo_q_p) - v(lo_q_n)
let vco = v(xdut.vco_p) - v(xdut.vco_n)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata lo.txt lo_i lo_q vco idd
.endc
.end
