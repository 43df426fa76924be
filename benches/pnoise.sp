Leeson estimate of the divided output phase noise
* =============================================================================
* pnoise.sp  Leeson phase-noise estimate
* =============================================================================
*
* An estimate, not a periodic noise analysis. The core is held at its
* balance point, where .noise gives the differential noise current that it
* feeds the tank; the resistor across it adds the tank's 4kT/Rp, with
* Rp = Q w0 L for the stated Q of 10. A free-running copy of the VCO gives the amplitude A (peak,
* differential). Then L(df) = S_i Rp^2 (f0 / (2 Q df))^2 / A^2, less 6 dB
* for the divide-by-two.

.param f0 = 4.884e9
.param rp = {10*2*3.14159265*f0*1.4e-9}

vdd   vdd   0 {vdd}
venb  enb   0 0

* replica at balance
irep  ibr   0 100u
xrep  vdd 0 bal bal ibr enb vco_core

* core under test, held at balance
iref  ib    0 100u
vp    p     0 dc 0.5 ac 1
vn    n     0 dc 0.5
xdut  vdd 0 p n ib enb vco_core
hp    sense_p 0 vp 1
hn    sense_n 0 vn 1
rtank p     n  {rp}

* free-running VCO at band code 8 and 0.6 V
ivco  ibv   0 100u
vtsrc vtsrc 0 0.6
rtune vtsrc vtune 10k
vb3   b3    0 {vdd}
vb0   b0    0 0
xvco  vdd 0 vco_p vco_n vtune b0 b0 b0 b3 ibv enb vco
cdiv_p vco_p 0 40f
cdiv_n vco_n 0 40f

.include $ROOT/spice/vco.spice

.ic v(vco_p)=0.7 v(vco_n)=0.3

.control
op
let vbal = v(bal)
alter vp dc = $&vbal
alter vn dc = $&vbal
noise v(sense_p, sense_n) vp lin 1 4.884e9 4.884e9
setplot noise1
let s_i = onoise_spectrum^2/4
tran 2p 15n 0 2p
let vdiff = v(vco_p) - v(vco_n)
meas tran vpp pp vdiff from=10n to=15n
let amp = vpp/2
let s_i = noise1.s_i
let rp = 10*2*pi*4.884e9*1.4e-9
let zmag = rp*(4.884e9/(2*10*1e6))
let lvco = 10*log10(s_i*zmag^2/amp^2)
let l1m_dbc = lvco - 20*log10(2)
let in_pa = sqrt(s_i)*1e12
print in_pa amp l1m_dbc
.endc
.end
