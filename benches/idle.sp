RAGLO idle with en low
* =============================================================================
* idle.sp  Supply current with the macro disabled
* =============================================================================

.include $ROOT/benches/raglo_fixture.spi
.param en_level = 0

.save v(ind_p) v(ind_n) v(lo_i_p) v(lo_i_n) i(vdd)

* Taken from a transient, because a failed operating point would pass for
* one silently. The bench's ibias source draws its 100 uA from the same
* supply, and is taken off so that the figure is the macro's own vdd pin.
.control
tran 10p 40n 0 10p
let vco = v(ind_p) - v(ind_n)
let lo_i = v(lo_i_p) - v(lo_i_n)
meas tran idd_avg avg i(vdd) from=30n to=40n
meas tran vco_pp pp vco from=30n to=40n
meas tran lo_pp pp lo_i from=30n to=40n
let idle_ua = -idd_avg*1e6 - 100
let vco_mvpp = vco_pp*1e3
let lo_mvpp = lo_pp*1e3
echo "vco_mvpp = $&vco_mvpp"
echo "lo_mvpp = $&lo_mvpp"
if (vco_mvpp < 10) & (lo_mvpp < 10)
  echo "idle_ua = $&idle_ua"
else
  echo "idle: the macro still runs with en low, no figure"
end
.endc
.end
