RAGLO supply pushing at band code 8 and 0.6 V
* =============================================================================
* pushing.sp  Output frequency against supply
* =============================================================================

.include $ROOT/benches/raglo_fixture.spi

.save v(lo_i_p) v(lo_i_n) v(ind_p) v(ind_n)

* -----------------------------------------------------------------------------
* Two supplies, 24 output and 48 VCO cycles from 18 ns each
* -----------------------------------------------------------------------------
.control
foreach supply 1.14 1.26
  alterparam vdd = $supply
  reset
  tran 1p 5n 0 2p
  let cm = (v(ind_p) + v(ind_n))/2
  meas tran kick_cm_v avg cm from=3n to=5n
  alterparam kick_cm = $&kick_cm_v
  reset
  tran 1p 30n 0 2p
  let lo_i = v(lo_i_p) - v(lo_i_n)
  let vco = v(ind_p) - v(ind_n)
  meas tran i_first when lo_i=0 rise=1 from=18n
  meas tran i_last when lo_i=0 rise=25 from=18n
  meas tran v_first when vco=0 rise=1 from=18n
  meas tran v_last when vco=0 rise=49 from=18n
  meas tran i_top max lo_i from=18n to=30n
  meas tran i_bottom min lo_i from=18n to=30n
  let f_out = 24/(i_last - i_first)/1e6
  let ratio_error = abs((i_last - i_first)/(v_last - v_first) - 1)
  let swing = (i_top - i_bottom)*1e3
end

* The figure stands only while both runs divide by two at full swing.
* The 1.14 V run is the second plot, tran2.
let f_low_supply_mhz = tran2.f_out
let f_high_supply_mhz = f_out
let ratio_error = max(tran2.ratio_error, ratio_error)
let swing_least = min(tran2.swing, swing)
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
