RAGLO phase-noise estimate at band code 8 and 0.6 V
* =============================================================================
* pnoise.sp  Leeson and FM phase-noise estimate
* =============================================================================
*
* An estimate from .noise, not a periodic noise analysis. At 1 MHz offset it
* adds in power the Leeson term of the core and the FM terms of the tank's
* bias network, each less 6 dB for the divide-by-two.
*
* Leeson: the core is held at its balance point, where .noise gives the
* differential noise current that it feeds the tank. The resistor across it
* adds the tank's 4kT/Rp, with Rp = Q w0 L for the stated Q of 10. With A the
* VCO's peak differential amplitude,
*   L(df) = S_i Rp^2 (f0 / (2 Q df))^2 / A^2.
*
* FM: a node of frequency sensitivity s (Hz/V) whose one-sided noise density
* is S_v (V^2/Hz) at df gives L(df) = s^2 S_v / (2 df^2). S_v comes from
* .noise on the macro at its operating point, through weighted sums of the
* nodes, so correlated sources count once. A, f and KVCO come from two
* transient runs of the macro, so the VCO carries its real divider load.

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

* -----------------------------------------------------------------------------
* Switch drain probes and the band FM sum
* -----------------------------------------------------------------------------

* Open except in the control block's AC runs.
idrive   ind_n      ind_p                 dc 0 ac 0
iprobe0p 0          xdut.xvco.xtank.sw0_p dc 0 ac 0
iprobe0n 0          xdut.xvco.xtank.sw0_n dc 0 ac 0
iprobe1p 0          xdut.xvco.xtank.sw1_p dc 0 ac 0
iprobe1n 0          xdut.xvco.xtank.sw1_n dc 0 ac 0
iprobe2p 0          xdut.xvco.xtank.sw2_p dc 0 ac 0
iprobe2n 0          xdut.xvco.xtank.sw2_n dc 0 ac 0
iprobe3p 0          xdut.xvco.xtank.sw3_p dc 0 ac 0
iprobe3n 0          xdut.xvco.xtank.sw3_n dc 0 ac 0

* Each drain weighted by its sensitivity in MHz/V, which the control block
* sets. The source is noiseless and loads nothing, and .noise on its output
* keeps the correlation of a resistor that reaches several drains.
.param s0p = 0 s0n = 0 s1p = 0 s1n = 0 s2p = 0 s2n = 0 s3p = 0 s3n = 0

* The varactors' gates, each weighted by its sensitivity in MHz/V: a
* midpoint moves its own varactor as the tuning input does, with the
* opposite sign, and holds half of that input's tuning, so s = KVCO/2 for a
* main midpoint and KVCO_fine/2 for a fine one. What moves every midpoint
* together, the return level vlevel, then counts with KVCO + KVCO_fine. The
* sum works on node voltages alone, so it holds for the extracted tank,
* whose devices are renumbered.
.param sm = 0 sf = 0
bgate gate_fm 0 v = {sm}*(v(xdut.xvco.xtank.mid_p) + v(xdut.xvco.xtank.mid_n))
+                 + {sf}*(v(xdut.xvco.xtank.fmid_p) + v(xdut.xvco.xtank.fmid_n))
bband band_fm 0 v = {s0p}*v(xdut.xvco.xtank.sw0_p) + {s0n}*v(xdut.xvco.xtank.sw0_n)
+                 + {s1p}*v(xdut.xvco.xtank.sw1_p) + {s1n}*v(xdut.xvco.xtank.sw1_n)
+                 + {s2p}*v(xdut.xvco.xtank.sw2_p) + {s2n}*v(xdut.xvco.xtank.sw2_n)
+                 + {s3p}*v(xdut.xvco.xtank.sw3_p) + {s3n}*v(xdut.xvco.xtank.sw3_n)

* The fixture's kick holds vco_p and vco_n 0.4 V apart at the operating
* point. The midpoints start 0.4 V apart as well, so the series MIMs hold no
* differential charge for the 17 ns gate returns to bleed off.
.ic v(xdut.xvco.xtank.mid_p)=0.4 v(xdut.xvco.xtank.mid_n)=0
.ic v(xdut.xvco.xtank.fmid_p)=0.4 v(xdut.xvco.xtank.fmid_n)=0

.control
* -----------------------------------------------------------------------------
* KVCO, frequency and amplitude from two runs about 0.6 V
* -----------------------------------------------------------------------------

* The midpoints and vtune still settle through their returns at 8 to 14 ns,
* so KVCO is taken against the measured drop across the varactors, vtune less
* the mean midpoint, over the same 25 cycles. In steady state the drop
* follows vtune exactly. f falls as vtune rises, so KVCO is negative.
save v(ind_p) v(ind_n) v(vtune)
save v(xdut.xvco.xtank.mid_p) v(xdut.xvco.xtank.mid_n)
foreach tune 0.55 0.65
  alter vtsrc dc = $tune
  tran 1p 14n 0 2p
  let vco = v(ind_p) - v(ind_n)
  let drop = v(vtune) - (v(xdut.xvco.xtank.mid_p) + v(xdut.xvco.xtank.mid_n))/2
  meas tran t_first when vco=0 rise=1 from=8n
  meas tran t_last when vco=0 rise=26 from=8n
  meas tran drop_avg avg drop from=$&t_first to=$&t_last
  meas tran vpp pp vco from=$&t_first to=$&t_last
  let freq = 25/(t_last - t_first)
  if $tune = 0.55
    set low_run = $curplot
  else
    set high_run = $curplot
  end
end
alter vtsrc dc = 0.6

* the fine pair's slope, against the drop across the fine varactors
save v(vfine) v(xdut.xvco.xtank.fmid_p) v(xdut.xvco.xtank.fmid_n)
foreach tune 0.55 0.65
  alter vfsrc dc = $tune
  tran 1p 14n 0 2p
  let vco = v(ind_p) - v(ind_n)
  let drop = v(vfine) - (v(xdut.xvco.xtank.fmid_p) + v(xdut.xvco.xtank.fmid_n))/2
  meas tran t_first when vco=0 rise=1 from=8n
  meas tran t_last when vco=0 rise=26 from=8n
  meas tran drop_avg avg drop from=$&t_first to=$&t_last
  let freq = 25/(t_last - t_first)
  if $tune = 0.55
    set fine_low_run = $curplot
  end
end
alter vfsrc dc = 0.6
let kvco_fine = (freq - {$fine_low_run}.freq)/(drop_avg - {$fine_low_run}.drop_avg)
set fine_runs = $curplot
delete all

* slope, centre frequency, amplitude
let kvco = ({$low_run}.freq - {$high_run}.freq)/({$low_run}.drop_avg - {$high_run}.drop_avg)
let f_vco = ({$high_run}.freq + {$low_run}.freq)/2
let amp = ({$high_run}.vpp + {$low_run}.vpp)/4
let kvco_mhz_v = kvco/1e6
let f_vco_mhz = f_vco/1e6
let vpp_least = min({$high_run}.vpp, {$low_run}.vpp)
let weight = f_vco*(2*pi*f_vco)^2*1.4e-9/8
set vco_runs = $curplot

* -----------------------------------------------------------------------------
* Band array sensitivities
* -----------------------------------------------------------------------------

* A switch drain moves its side through the drain's capacitance C_x to
* ground, in series with the bit's MIM. A side whose capacitance grows by dC
* lowers f by f w^2 L dC / 8, and dC = k^2 dC_x, with k the drain's share of
* its side's swing. Hence s = f w^2 L k^2 |dC_x/dV| / 8, with L = 1.4 nH.
* k and dC_x/dV are small-signal, from AC runs at the operating point, with
* the drain moved 2 uA either way by its probe.

* drain shares of the swing
alter idrive ac = 1
ac lin 1 4.884e9 4.884e9
set drive = $curplot
alter idrive ac = 0

* drain capacitance slopes
foreach bit 0 1 2 3
  foreach side p n
    set drain = xdut.xvco.xtank.sw{$bit}_{$side}
    set probe = iprobe{$bit}{$side}
    alter $probe ac = 1

    alter $probe dc = -2u
    op
    let level = v($drain)
    set low_op = $curplot
    ac lin 1 1e9 1e9
    let cap_drain = imag(1/v($drain))/(2*pi*1e9)
    set low_ac = $curplot

    alter $probe dc = 2u
    op
    let level = v($drain)
    set high_op = $curplot
    ac lin 1 1e9 1e9
    let cap_drain = imag(1/v($drain))/(2*pi*1e9)

    alter $probe dc = 0
    alter $probe ac = 0

    let slope = (cap_drain - {$low_ac}.cap_drain)/({$high_op}.level - {$low_op}.level)
    let share = real({$drive}.v($drain)/{$drive}.v(ind_{$side}))
    let sens = {$vco_runs}.weight*share^2*abs(slope)/1e6
    echo "fm_sw{$bit}_{$side}_mhz_v = $&sens"
    alterparam s{$bit}{$side} = $&sens
  end
end
let sm_mhz_v = abs({$vco_runs}.kvco)/2e6
let sf_mhz_v = abs({$vco_runs}.kvco_fine)/2e6
alterparam sm = $&sm_mhz_v
alterparam sf = $&sf_mhz_v
reset

* -----------------------------------------------------------------------------
* Noise at the nodes that modulate the tank
* -----------------------------------------------------------------------------

alter vtsrc ac = 1

* every varactor gate, through the weighted sum, in MHz/rtHz
noise v(gate_fm) vtsrc lin 1 1e6 1e6 1
let sf_gate = (1e6*onoise_spectrum)^2
set gate_noise = $curplot

* the return level and a midpoint alone, for the record
noise v(xdut.xvco.xtank.vlevel) vtsrc lin 1 1e6 1e6 1
let sv_level = onoise_spectrum^2
set level_noise = $curplot
noise v(xdut.xvco.xtank.mid_p) vtsrc lin 1 1e6 1e6 1
let sv_mid = onoise_spectrum^2
set mid_noise = $curplot

* The tuning sources, a condition of use and not part of the macro: each
* input's bench source of 10 kOhm, at the tuning node.
noise v(vtune) vtsrc lin 1 1e6 1e6 1
let sv_vtune = onoise_spectrum^2
set vtune_noise = $curplot
noise v(vfine) vtsrc lin 1 1e6 1e6 1
let sv_vfine = onoise_spectrum^2
set vfine_noise = $curplot

* band array, through its weighted sum
noise v(band_fm) vtsrc lin 1 1e6 1e6 1
let sf_band = (1e6*onoise_spectrum)^2
set band_noise = $curplot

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
* Terms at 1 MHz, at the divided output
* -----------------------------------------------------------------------------

let kvco = {$vco_runs}.kvco
let kvco_fine = {$vco_runs}.kvco_fine
let amp = {$vco_runs}.amp
let f_vco_mhz = {$vco_runs}.f_vco_mhz
let kvco_mhz_v = {$vco_runs}.kvco_mhz_v
let kvco_fine_mhz_v = kvco_fine/1e6

* noise densities
let vn_level_nv = sqrt({$level_noise}.sv_level)*1e9
let vn_mid_nv = sqrt({$mid_noise}.sv_mid)*1e9

* terms, at the VCO and then at the output
let offset = 1e6
let rp = 10*2*pi*4.884e9*1.4e-9
let zmag = rp*(4.884e9/(2*10*offset))
let divide = 20*log10(2)
let lin_leeson = s_i*zmag^2/amp^2
let lin_gate = {$gate_noise}.sf_gate/(2*offset^2)
let lin_band = {$band_noise}.sf_band/(2*offset^2)
let lin_vtune_source = kvco^2*{$vtune_noise}.sv_vtune/(2*offset^2)
let lin_vfine_source = kvco_fine^2*{$vfine_noise}.sv_vfine/(2*offset^2)

let l1m_leeson_dbc = 10*log10(lin_leeson) - divide
let l1m_fm_gate_dbc = 10*log10(lin_gate) - divide
let l1m_fm_band_dbc = 10*log10(lin_band) - divide
let l1m_vtune_10k_dbc = 10*log10(lin_vtune_source) - divide
let l1m_vfine_10k_dbc = 10*log10(lin_vfine_source) - divide
let l1m_total = 10*log10(lin_leeson + lin_gate + lin_band) - divide

* figures
print f_vco_mhz kvco_mhz_v kvco_fine_mhz_v amp in_pa vn_level_nv vn_mid_nv
print l1m_leeson_dbc l1m_fm_gate_dbc l1m_fm_band_dbc l1m_vtune_10k_dbc l1m_vfine_10k_dbc

* The total stands only while the VCO runs in both runs and a midpoint makes
* noise. The kit's rppd is an OSDI device, and returns that fell silent in
* .noise would leave the gate term out without an error.
let vpp_least = {$vco_runs}.vpp_least
if (vpp_least > 0.5) & (vn_mid_nv > 1)
  let l1m_dbc = l1m_total
  print l1m_dbc
else
  echo "pnoise: VCO stopped or midpoints silent, no total"
  echo "least swing $&vpp_least V, midpoint $&vn_mid_nv nV/rtHz"
end
.endc
.end
