==============================
Synthesizer loop model
==============================

The loop model predicts the closed loop's stability, phase noise, reference
spur and lock time from runs of its blocks at one corner. Its small-signal
part gives the bandwidth, the phase margin, the noise of every source at
the output and the reference spur. Its time-domain part runs the loop cycle
by cycle from the state that the band search leaves and times the lock. The
command bench synth_model (scripts/synth_model.py) makes the parameters and
runs both parts at every corner of signoff/synth.toml. No closed-loop run
enters a parameter.

1 Parameters
============

Every parameter is taken at the bench's own corner. Table 1 lists the runs.
The macro runs use the lo deck's body at band code 8, extracted with merged
fingers, with the main run cut to 18 ns and the frequency taken over its
last 8 ns. A slope point runs twice in one deck, at v - dv and v + dv, and
gives the mean frequency and the chord's slope there.

============================== ====================== =====================================================
Parameter                      Run                    How
============================== ====================== =====================================================
Pump up and dn, mismatch       synth_pump.sp          operating points at 0.6 V, switches static, less the idle current
Idle current                   synth_pump.sp          both switches off; the offset sink and the leakage beside it
Pump currents, 0 to 1 V        synth_pump.sp          DC sweep of the output, for the lock's large swings
Wide pump and its sweep        synth_pump.sp          the same operating points and sweep with gear high
Charge at gear's fall          synth_pump.sp          output current's integral about gear's fall, up and dn on, less the settled currents
Pump noise current             synth_pump.sp          .noise at 1 kHz to 10 MHz, up on, dn on and idle
Reset overlap                  synth_pfd.sp           each switch's charge at zero error over its full current
C1, R2, C2, R3, C3             synth_filter.sp        AC run of loop_filter with the 0.17 pF varactor load, fitted (section 2)
Wide filter                    synth_filter.sp        the same AC run and fit with gear high
vset and its noise             synth_filter.sp        operating point, .noise at 1 kHz to 10 MHz
f_int, capacitance             synth_coarse.sp        follower loop gain's unity crossing; AC at 1 kHz on vtune
Slow path noise, largest drive synth_coarse.sp        .noise with vtune held; output current at vfine - vset = +-0.3 V
Fast gear f_int, largest drive synth_coarse.sp        the same two runs with gear high
Gear length                    raglo_synth_ctl.sv     its GEAR_WAIT count of reference cycles
Fine slope                     lo deck, vtune 0.6 V   vfine 0.3, 0.6 and 0.9 V, dv = 50 mV; held-out points 0.45 and 0.75 V
Fine frequency beyond          lo deck, vtune 0.6 V   vfine 0.1 and 1.0 V, a third run in the 0.3 V and 0.9 V decks
Coarse slope                   lo deck, vfine 0.6 V   vtune 0.2, 0.6 and 1.0 V, dv = 25 mV
Band step                      lo deck, codes 0, 15   the larger mean step of the two halves of the band about code 8
Macro phase noise              pnoise.sp              its 1 MHz terms, and the gate returns' FM density at 1 kHz to 10 MHz
============================== ====================== =====================================================

Two sources are not measured. The modulator's quantisation noise at the
output is the MASH 1-1-1 formula below. The reference is assumed to have a
flat phase noise floor of -150 dBc/Hz at 16 MHz.

2 Filter fit
============

The filter deck feeds 1 A of AC current into cp with hold low and reads cp,
the R2-C2 node and vfine from 100 Hz to 10 MHz. The ratio of cp to each
inner node is 1 + s R C of its branch, which gives R2 C2 and R3 C3. The
admittance at cp divided by s is then linear in the capacitances::

   Y(s) / s = C1 + C2 / (1 + s R2 C2) + C3 / (1 + s R3 C3)

and a least-squares fit over the rows gives C1, C2 and C3, and with them R2
and R3. C3 includes the varactor load and the hold switches' junctions. The
fit's largest impedance error is printed (0.8% at typical, from the 1 GOhm
that biases cp at the lowest rows).

3 Small-signal loop
===================

The pump's gain is Icp / 2 pi, with Icp the mean of the up and dn currents
at 0.6 V. The filter's transimpedance is vfine over the pump current::

   Z(s) = 1 / (s C1 + 1 / (R2 + 1 / (s C2)) + 1 / (R3 + 1 / (s C3))) x 1 / (1 + s R3 C3)

The slow path integrates vfine - vset onto vtune with w_int = 2 pi f_int,
so the VCO's output phase per volt on vfine is::

   P(s) = 2 pi (Kf + Kc w_int / s) / s

with Kf and Kc the fine and coarse slopes at the output in Hz/V. The open
loop at the phase detector is::

   G(s) = (Icp / 2 pi) Z(s) P(s) / N

with N = 152.625 (2442 MHz). The slow path's zero lies at f_int Kc / Kf. The
margins take Kc as the largest of the three coarse points, which puts the
zero highest, and Kf at vfine 0.3, 0.6 and 0.9 V. The wide gear's margins
are taken the same way with its own pump current, filter and f_int, and
the lowest of the three is printed as gear_margin_deg. The held-out points take
Kf from the cubic Hermite curve through the three fine points (values and
slopes), and are compared with the slope that their own deck measured.

Both tuning slopes are negative, so a rising vfine or vtune lowers the
frequency. The phase detector's up, raised when the reference leads, drives
the pump's dn input, so a lagging VCO sinks charge, lowers vfine and is sped
up. With that polarity the loop is the usual negative feedback, and the
small-signal part works with the magnitudes of Kf and Kc. The time-domain
part keeps the signs. The bench fails if a measured slope is not negative.

4 Phase noise
=============

Each source is taken to the output as a one-sided density S (rad^2/Hz), and
L = S / 2 in dBc/Hz. With H = abs(G / (1 + G)) and E = abs(1 / (1 + G)), table 2 gives
the terms.

========= ============================================= =======================================
Term      Source                                        S at the output
========= ============================================= =======================================
macro     pnoise deck's L_vco(f)                        2 L_vco E^2
pump      time-averaged pump current S_i (A^2/Hz)       N^2 (2 pi / Icp)^2 S_i H^2
r2, r3    4 k T R in series with each resistor          P^2 abs(vfine / e_R)^2 4 k T R E^2
slow      slow path's output current S_c                (2 pi Kc)^2 S_c / (w^2 (w C_int)^2) E^2
vset      vset's voltage density S_v                    (2 pi Kc w_int)^2 S_v / w^4 E^2
modulator (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 2 x that x H^2
reference -150 dBc/Hz at 16 MHz                         2 N^2 x 10^(-15) H^2
========= ============================================= =======================================

vfine / e_R comes from the filter's nodal equations with the pump open.
In lock the pump's up switch carries the idle current's charge each cycle,
so it is on for the reset overlap t_ov plus (-I_idle T - (Iup - Idn) t_ov) / Iup,
and dn for t_ov (or the other way round for an idle current that sources).
The pump's noise is the idle state's density plus, for each switch of duty
d, d^2 of its state's excess density at f (the window's mean) and d (1 - d)
of its excess at 10 MHz (the bands that the window's harmonics fold down).
Flicker noise therefore counts with d^2 and the wideband floor with d.

The macro's density is its Leeson and band terms falling as 1/f^2 from
1 MHz, plus its gate-return term following the gate FM density that the
pnoise deck gives at 1 kHz to 10 MHz (log-log between points). The integrated phase error is the square root of the sum's S over
1 kHz to 10 MHz, in degrees.

5 Reference spur
================

In lock the pump's two pulses end together after the reset overlap. The
first harmonic of their current at f_ref, I_1, gives a ripple of
abs(Z(j 2 pi f_ref)) I_1 on vfine, a peak deviation of beta = Kf abs(Z) I_1 / f_ref
and a sideband of 20 log10(beta / 2). The slow path and the loop gain are
negligible at 16 MHz.

6 Lock
======

The time-domain part starts where the search leaves the loop: cp, the R2-C2
node, vfine and vtune at vset, and the frequency at vset off the channel by
half a band step plus 6 MHz, in either direction. The output frequency is::

   f = f_channel + residual + F_fine(vfine) - F_fine(vset) + F_coarse(vtune) - F_coarse(vset)

with each F a cubic Hermite curve through the measured points and straight
beyond the outermost. Between events the pump current into cp is held, at
its value for cp's voltage at the interval's start, and the three filter
nodes follow exactly from the network's modes (one of them the total charge,
with rate zero). vtune follows the slow path's drive, gm (vfine - vset)
limited by tanh to its largest currents, over C_int. The loop starts in
its wide gear, with the pump's currents and sweep, the filter and the slow
path's gm and largest currents of the gear-high runs, and takes the locked
gear's on the reference edge GEAR_WAIT cycles after the closing, where
gear falls in raglo_synth_ctl. The node voltages carry over, and the
charge of the fall goes into cp. The output phase is
the integral of f over 4 ns steps (Simpson's rule), and a feedback edge
falls where the phase reaches the divider's next count, solved by Newton's
method.

The phase detector is tri-state. A reference edge raises up, a feedback
edge raises dn, and both fall one reset overlap after the later one, so no
dead zone is left. The divider takes each ratio from a MASH 1-1-1 on 16 bits
with 4 LSBs of dither into its second stage from a 15-bit de Bruijn
sequence inverted on every other pass, as raglo_sdm does, restarted at the
channel.

The lock detector follows the lock port's definition. Edges pair as they
come, a reference edge with the next feedback edge or the other way round.
A pair wider than 4 ns, or a second edge of one kind before its partner
(the counts two apart), is a miss, which clears the pairing, so the
detector recovers after slipped cycles. A reference cycle is good when no
miss came since the previous reference edge. Lock rises
two reference cycles (the synchroniser) after 64 good cycles in a row, but
not before the reference edge that follows gear's fall, and it falls on a
bad one. The frequency is read at each reference edge as the
phase gained over the last 16 reference cycles (1 us), because a single
cycle's reading moves by up to about 20 kHz with the modulator's sequence. The
lock time is the later of the first reference edge from which every reading
stays within 10 kHz of the channel and the time from which lock stays high.
A run that has not settled 20 us before its end, 100 us, runs again to
250 us and then to 600 us, and one that has not settled by then prints no
lock time.

7 Results
=========

Table 3 gives the bench's figures at each corner, from signoff sim of
synth_model with the fast gear, typical and fast_cold run alone and the two
slow corners side by side on a shared machine, which sets the CPU times.
Above and below give the side of the channel on which the frequency at vset
starts.

======================================= ==================== ==================== ==================== ==================== ========
Figure                                  typical              slow_cold            slow_hot             fast_cold            Unit
======================================= ==================== ==================== ==================== ==================== ========
Fine slope at vfine 0.3 V               -26.43               -18.91               -20.19               -27.99               MHz/V
Fine slope at vfine 0.6 V               -50.33               -55.41               -66.84               -42.58               MHz/V
Fine slope at vfine 0.9 V               -31.30               -43.92               -24.70               -30.64               MHz/V
Coarse slope at vtune 0.6 V             -248.04              -268.72              -327.27              -211.03              MHz/V
Pump current up / dn at 0.6 V           43.18 / 43.12        39.87 / 39.86        40.88 / 40.85        45.23 / 45.09        uA
Offset sink, leakage                    1.774 / 1.213        1.517 / -0.289       1.702 / 19.499       1.899 / 8.071        uA, pA
Reset overlap                           2.357                2.847                3.483                1.711                ns
C1, C2, C3                              6.26 / 211.23 / 2.20 6.88 / 232.29 / 2.40 6.88 / 232.39 / 2.39 5.64 / 190.09 / 2.00 pF
R2, R3                                  46.90 / 114.88       51.22 / 125.44       52.15 / 128.32       41.93 / 102.73       kOhm
f_int, C_int                            114.45 / 100.73      110.13 / 110.70      84.55 / 110.74       155.06 / 90.73       Hz, pF
Fast gear f_int                         1222.41              1172.24              902.19               1677.10              Hz
Fast gear currents, source / sink       57.32 / -59.71       52.66 / -52.91       55.01 / -58.61       59.41 / -61.92       nA
Band step, residual                     17.26 / 14.63        20.67 / 16.34        21.02 / 16.51        13.78 / 12.89        MHz
Macro noise at 50 kHz, 1 MHz (open)     -74.61 / -116.18     -74.42 / -116.11     -72.57 / -112.96     -75.70 / -118.18     dBc/Hz
Bandwidth at vfine 0.3 V                55.04                40.35                44.36                55.87                kHz
Bandwidth at vfine 0.6 V                98.69                105.98               128.35               81.45                kHz
Bandwidth at vfine 0.9 V                64.15                86.42                53.26                60.52                kHz
Phase margin at vfine 0.3 V             60.18                58.53                59.56                58.90                deg
Phase margin at vfine 0.6 V             58.49                54.74                50.32                60.85                deg
Phase margin at vfine 0.9 V             60.68                57.84                60.36                59.66                deg
Fast gear margin at vfine 0.3 V         49.79                39.89                43.91                47.77                deg
Fast gear margin at vfine 0.6 V         55.31                51.94                48.52                55.58                deg
Fast gear margin at vfine 0.9 V         52.98                53.52                49.14                50.11                deg
Noise at 50 kHz, macro                  -79.91               -80.56               -80.66               -78.93               dBc/Hz
Noise at 50 kHz, pump                   -77.94               -77.73               -76.81               -78.59               dBc/Hz
Noise at 50 kHz, r2                     -99.79               -100.17              -99.05               -100.49              dBc/Hz
Noise at 50 kHz, r3                     -95.61               -95.98               -94.83               -96.32               dBc/Hz
Noise at 50 kHz, slow                   -107.34              -108.88              -108.49              -105.67              dBc/Hz
Noise at 50 kHz, vset                   -114.52              -114.58              -117.15              -111.79              dBc/Hz
Noise at 50 kHz, modulator              -133.92              -134.00              -134.09              -133.75              dBc/Hz
Noise at 50 kHz, reference              -105.10              -105.17              -105.27              -104.93              dBc/Hz
Noise at 50 kHz, sum                    -75.73               -75.84               -75.24               -75.68               dBc/Hz
Noise at 1 MHz, macro                   -115.99              -115.96              -112.79              -117.98              dBc/Hz
Noise at 1 MHz, pump                    -112.53              -113.74              -110.99              -113.06              dBc/Hz
Noise at 1 MHz, r2                      -133.02              -134.77              -131.88              -133.43              dBc/Hz
Noise at 1 MHz, r3                      -122.63              -123.12              -120.09              -124.40              dBc/Hz
Noise at 1 MHz, slow                    -156.97              -157.54              -155.31              -157.26              dBc/Hz
Noise at 1 MHz, vset                    -170.68              -171.01              -171.16              -169.42              dBc/Hz
Noise at 1 MHz, modulator               -115.65              -116.96              -115.29              -115.41              dBc/Hz
Noise at 1 MHz, reference               -138.76              -140.07              -138.40              -138.52              dBc/Hz
Noise at 1 MHz, sum                     -109.42              -110.31              -107.63              -110.07              dBc/Hz
Integrated error, 1 kHz to 10 MHz       5.528                5.845                6.759                4.993                deg
Reference spur                          -69.19               -72.02               -69.69               -67.48               dBc
Lock at 2412 MHz, above / below         35.19 / 57.81        56.44 / 302.38       53.50 / 40.94        36.81 / 57.44        us
Lock at 2442 MHz, above / below         34.13 / 57.56        55.63 / 302.44       54.56 / 42.13        36.88 / 58.13        us
Lock at 2484 MHz, above / below         33.31 / 57.94        56.00 / 301.81       55.31 / 44.00        37.31 / 59.31        us
Held-out slope at 0.45 V, model / run   41.59 / 42.53        40.83 / 41.42        49.40 / 50.55        36.72 / 37.18        MHz/V
Held-out slope at 0.75 V, model / run   47.63 / 48.64        56.16 / 56.41        54.53 / 55.53        41.18 / 42.15        MHz/V
Held-out bandwidth error, 0.45 / 0.75 V -1.69 / -1.80        -1.05 / -0.41        -2.00 / -1.70        -0.80 / -1.70        kHz
Held-out margin error, 0.45 / 0.75 V    0.13 / 0.19          0.14 / 0.07          0.34 / 0.30          -0.04 / -0.01        deg
CPU time of the bench                   17.65                25.04                20.07                24.41                min
======================================= ==================== ==================== ==================== ==================== ========

The margin holds at 50 degrees or more at every corner. The fast gear's
margin is 49.8 degrees at typical, where its row is judged, 47.8 at
fast_cold, and 43.9 and 39.9 at slow_hot and slow_cold, where the fine
slope at 0.3 V is lowest. The noise rows miss
at every corner. In band the pump's noise and the macro's gate-return noise
set the sum, and the pump's flicker gives most of the integrated error. At
1 MHz the pump, the modulator and the macro each lie within a few dB of the
budget. The lock misses because the residual of the search is larger than
the fine path's useful reach on one side of the channel (at typical 14.6
MHz against 14.9 MHz at vfine 0.1 V, where the fine slope has fallen to
9 MHz/V). The fast gear moves vtune about eleven times faster for its 240
cycles, but it ends with vfine still far from vset, and the loop's slowest
mode, near the R2-C2 zero, takes some 25 us to settle the step in the
slow path's ramp within 10 kHz. The held-out slopes lie
within 2.3% of their runs, and the bandwidths and margins computed from
them within 2 kHz and 0.4 degree.

8 Limits of the model
=====================

The macro's phase noise is the pnoise deck's estimate and carries no
upconverted flicker noise of the core. Its tuning curves are taken as
separable, the fine curve at vtune 0.6 V and the coarse curve at vfine
0.6 V, both at code 8. The small-signal part takes the pump current at
0.6 V at every fine point. The pump's noise and currents are its static
states' and leave out the switching edges, whose charge the reset overlap
already counts. The lock model carries no noise source, only the
modulator's sequence, and holds the pump's current through each interval.
In the wide gear the pump's idle branch is not held: its buffer can sink
or source only its 10 uA tail against up to 380 uA, so the idle branch
sits near a rail and each switch's first nanoseconds share charge with it.
The model takes the static currents and leaves this out.
