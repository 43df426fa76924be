RAGLO phase-noise estimate at band code 8 and 0.6 V
* =============================================================================
* pnoise.sp  Leeson phase-noise estimate
* =============================================================================
*
* An estimate from .noise, not a periodic noise analysis. The core is held at
* its balance point, where .noise gives the differential noise current that
* it feeds the tank. The resistor across it adds the tank's 4kT/Rp, with
* Rp = Q w0 L for the stated Q of 10. With A the VCO's peak differential
* amplitude, L(df) = S_i Rp^2 (f0 / (2 Q df))^2 / A^2, less 6 dB for the
* divide-by-two. A, f and KVCO come from two transient runs of the macro, so
* the VCO carries its real divider load.

.include $ROOT/benches/raglo_fixture.spi

.param f0 = 4.884e9
.param rp = {10*2*3.14159265*f0*1.4e-9}

* -----------------------------------------------------------------------------
* Core held at balance, for the Leeson term
* -----------------------------------------------------------------------------

* replica at balance
venb  enb_bal 0 0
irep  ibr     0 100u
xrep  vdd 0 bal bal ibr enb_bal vco_core

* core under test
iref  ib_bal  0 100u
vp    p       0 dc 0.5 ac 1
vn    n       0 dc 0.5
xbal  vdd 0 p n ib_bal enb_bal vco_core
hp    sense_p 0 vp 1
hn    sense_n 0 vn 1
rtank p       n {rp}

* The fixture's kick holds vco_p and vco_n 0.4 V apart at the operating
* point. The midpoints start 0.4 V apart as well, so the series MIMs hold no
* differential charge for the 17 ns gate returns to bleed off.
.ic v(xdut.xvco.xtank.mid_p)=0.4 v(xdut.xvco.xtank.mid_n)=0

.control
* -----------------------------------------------------------------------------
* KVCO, frequency and amplitude from two runs about 0.6 V
* -----------------------------------------------------------------------------

* The midpoints and vtune still settle through their returns at 8 to 14 ns,
* so KVCO is taken against the measured drop across the varactors, vtune less
* the mean midpoint, over the same 25 cycles. In steady state the drop
* follows vtune exactly. f falls as vtune rises, so KVCO is negative.
save v(xdut.vco_p) v(xdut.vco_n) v(vtune)
save v(xdut.xvco.xtank.mid_p) v(xdut.xvco.xtank.mid_n)
foreach tune 0.55 0.65
  alter vtsrc dc = $tune
  tran 1p 14n 0 2p
  let vco = v(xdut.vco_p) - v(xdut.vco_n)
  let drop = v(vtune) - (v(xdut.xvco.xtank.mid_p) + v(xdut.xvco.xtank.mid_n))/2
  meas tran t_first when vco=0 rise=1 from=8n
  meas tran t_last when vco=0 rise=26 from=8n
  meas tran drop_avg avg drop from=$&t_first to=$&t_last
  meas tran vpp pp vco from=$&t_first to=$&t_last
  let freq = 25/(t_last - t_first)
  if $tune = 0.55
    set low_run = $curplot
  end
end
delete all

* slope, centre frequency, amplitude
let kvco = (freq - {$low_run}.freq)/(drop_avg - {$low_run}.drop_avg)
let f_vco = (freq + {$low_run}.freq)/2
let amp = (vpp + {$low_run}.vpp)/4
let kvco_mhz_v = kvco/1e6
let f_vco_mhz = f_vco/1e6
let vpp_least = min(vpp, {$low_run}.vpp)
set vco_runs = $curplot

* -----------------------------------------------------------------------------
* Leeson term
* -----------------------------------------------------------------------------

op
let vbal = v(bal)
alter vp dc = $&vbal
alter vn dc = $&vbal
noise v(sense_p, sense_n) vp lin 1 4.884e9 4.884e9
let s_i = onoise_spectrum^2/4
let in_pa = sqrt(s_i)*1e12

* -----------------------------------------------------------------------------
* Term at 1 MHz, at the divided output
* -----------------------------------------------------------------------------

let amp = {$vco_runs}.amp
let f_vco_mhz = {$vco_runs}.f_vco_mhz
let kvco_mhz_v = {$vco_runs}.kvco_mhz_v
let rp = 10*2*pi*4.884e9*1.4e-9
let zmag = rp*(4.884e9/(2*10*1e6))
let l1m_leeson_dbc = 10*log10(s_i*zmag^2/amp^2) - 20*log10(2)
print f_vco_mhz kvco_mhz_v amp in_pa l1m_leeson_dbc

* The figure stands only while the VCO runs in both runs.
let vpp_least = {$vco_runs}.vpp_least
if vpp_least > 0.5
  let l1m_dbc = l1m_leeson_dbc
  print l1m_dbc
else
  echo "pnoise: VCO stopped, least swing $&vpp_least V, no figure"
end
.endc
.end
