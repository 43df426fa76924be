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

7 Per-cycle run
===============

The per-cycle run (scripts/synth_cycles.py) drives the lock's cycle engine
of section 6 from a given state with a given ratio sequence, so that the
model can be laid beside the whole loop on transistors. It starts half a
period before a reference edge with both pump switches idle, from cp, the
R2-C2 node, vfine and vtune, and from the output cycles still to count
before the next feedback edge. Each later feedback edge falls when the
phase has gained the next ratio of the sequence. The frequency is anchored
at a measured point of the same circuit (vfine and vtune both at vset,
with its output frequency) in place of the search's residual, and moves
from there along the model's own tuning curves. The parameters are those
of section 1, from the same block and macro runs, without the noise,
band and held-out runs.

The run gives for each reference cycle:

- the pump charge into the filter from half a period before the cycle's
  reference edge to half a period before the next (fC);
- the phase error, feedback edge less reference edge (ps);
- the VCO's phase advance over the cycle less that of the straight line
  fitted through the phases at the reference edges, in time at the VCO
  (ps).

A charge or phase of the model differs from the circuit's by the model's
own errors, which are added into one tolerance for each figure. Table 3
lists the terms of the charge. Their values are taken at the bench's own
corner from its block runs, and at typical they give 6.73 fC.

=============== ===================================================== ===========================================
Term            Model's error                                         Charge of a cycle
=============== ===================================================== ===========================================
Overlap         both switches take the mean of their two overlaps     Icp abs(t_ov,up - t_ov,dn)
Front end       the CML front's edge moves up to 14 ps with the ratio Icp x 14 ps
Tuning slopes   2.3% (held-out points), over 18 MHz from the anchor   Icp x 0.023 x 18 MHz / f x 5.5 T
Pump current    2% (the pump's match bound), on the lead alone        0.02 Icp (I_idle T / Icp + 2 / f)
=============== ===================================================== ===========================================

The overlap is each switch's measured charge at zero error over its full
current, so the pulse's charge at zero error carries no current error, and
only the lead itself does: the static lead that the offset sink needs, plus
two output periods of the modulator's phase. The 18 MHz is the bound of the
open run's offset, and the phase drifts until the last cycle's feedback
edge, 5.5 periods after the start. A charge error dQ moves vfine within a
cycle by at most dQ / (C1 + C3), which advances the VCO by
Kf dQ / (C1 + C3) x T / f in time. The VCO figure's tolerance is that
advance for the charge tolerance plus the largest lead's charge times the
slope and filter accuracies (2.3% and 0.8%), 1.72 ps at typical. The
comparison with the whole loop on transistors is kept in the design
notes, section 32.5.

8 Results
=========

Table 4 gives the bench's figures at each corner, from signoff sim of
synth_model with the wide gear on the macro whose VCO tail saturates above
1.2 V (design notes, section 34), the four corners side by side on a
shared machine, which sets the CPU times. Above and below give the side of
the channel on which the frequency at vset starts.

======================================= ==================== ==================== ==================== ==================== ========
Figure                                  typical              slow_cold            slow_hot             fast_cold            Unit
======================================= ==================== ==================== ==================== ==================== ========
Fine slope at vfine 0.3 V               -34.24               -26.11               -29.36               -37.49               MHz/V
Fine slope at vfine 0.6 V               -59.68               -58.64               -69.26               -54.06               MHz/V
Fine slope at vfine 0.9 V               -15.62               -32.76               -15.34               -12.03               MHz/V
Coarse slope at vtune 0.6 V             -298.62              -289.09              -341.41              -274.69              MHz/V
Pump current up / dn at 0.6 V           43.18 / 43.16        39.87 / 39.86        40.88 / 41.00        45.23 / 45.11        uA
Wide pump up / dn at 0.6 V              378.6 / 361.6        338.5 / 326.5        344.1 / 334.8        399.6 / 385.5        uA
Wide pump and offset ratios             8.57 / 8.72          8.34 / 8.79          8.29 / 8.71          8.69 / 8.72
Charge at gear's fall                   118.0                124.5                82.2                 112.1                fC
Offset sink, leakage                    1.774 / -1431.6      1.517 / -19.2        1.702 / -4522.5      1.899 / -555.6       uA, pA
Reset overlap                           2.359                2.850                3.488                1.696                ns
C1, C2, C3                              6.27 / 211.26 / 2.22 6.89 / 232.32 / 2.42 6.89 / 232.43 / 2.40 5.65 / 190.12 / 2.02 pF
R2, R3                                  47.04 / 114.79       51.37 / 125.33       52.28 / 128.48       42.08 / 102.71       kOhm
Wide R2, R3                             16.07 / 39.16        18.34 / 44.79        17.76 / 43.36        14.25 / 34.87        kOhm
f_int, C_int                            114.45 / 100.73      110.13 / 110.70      84.55 / 110.74       155.06 / 90.73       Hz, pF
Fast gear f_int                         713.62               682.84               529.91               973.59               Hz
Fast gear currents, source / sink       31.17 / -33.57       28.77 / -29.62       30.00 / -33.16       32.27 / -34.64       nA
Band step, residual                     17.45 / 14.73        20.39 / 16.19        21.00 / 16.50        14.35 / 13.18        MHz
Macro noise at 50 kHz, 1 MHz (open)     -74.69 / -115.38     -75.38 / -116.28     -73.71 / -113.16     -75.11 / -116.97     dBc/Hz
Bandwidth at vfine 0.3 V                69.81                54.08                62.54                72.78                kHz
Bandwidth at vfine 0.6 V                115.05               111.44               132.47               101.48               kHz
Bandwidth at vfine 0.9 V                34.85                66.49                34.89                28.19                kHz
Phase margin at vfine 0.3 V             60.47                60.22                60.11                60.45                deg
Phase margin at vfine 0.6 V             56.27                53.65                49.38                59.96                deg
Phase margin at vfine 0.9 V             53.78                59.92                56.67                42.41                deg
Wide gear bandwidth at vfine 0.6 V      336.51               328.37               375.84               298.61               kHz
Wide gear margin at vfine 0.3 V         59.43                58.60                59.14                59.32                deg
Wide gear margin at vfine 0.6 V         55.78                52.08                49.98                59.33                deg
Wide gear margin at vfine 0.9 V         49.81                58.48                52.62                35.17                deg
Noise at 50 kHz, macro                  -81.54               -82.03               -81.81               -80.57               dBc/Hz
Noise at 50 kHz, pump                   -77.99               -77.74               -76.81               -78.62               dBc/Hz
Noise at 50 kHz, r2                     -99.86               -100.20              -99.07               -100.51              dBc/Hz
Noise at 50 kHz, r3                     -95.70               -96.02               -94.86               -96.36               dBc/Hz
Noise at 50 kHz, slow                   -107.27              -108.77              -108.10              -105.61              dBc/Hz
Noise at 50 kHz, vset                   -114.44              -114.46              -116.73              -111.73              dBc/Hz
Noise at 50 kHz, modulator              -133.97              -134.01              -134.09              -133.77              dBc/Hz
Noise at 50 kHz, reference              -105.15              -105.19              -105.27              -104.94              dBc/Hz
Noise at 50 kHz, sum                    -76.32               -76.29               -75.54               -76.40               dBc/Hz
Noise at 1 MHz, macro                   -115.17              -116.13              -112.99              -116.71              dBc/Hz
Noise at 1 MHz, pump                    -111.07              -113.30              -111.04              -110.86              dBc/Hz
Noise at 1 MHz, r2                      -131.58              -134.33              -131.96              -131.23              dBc/Hz
Noise at 1 MHz, r3                      -121.18              -122.67              -120.15              -122.18              dBc/Hz
Noise at 1 MHz, slow                    -155.31              -156.90              -154.92              -154.90              dBc/Hz
Noise at 1 MHz, vset                    -169.02              -170.37              -170.74              -167.06              dBc/Hz
Noise at 1 MHz, modulator               -114.19              -116.51              -115.34              -113.19              dBc/Hz
Noise at 1 MHz, reference               -137.29              -139.62              -138.45              -136.30              dBc/Hz
Noise at 1 MHz, sum                     -108.09              -110.03              -107.73              -108.00              dBc/Hz
Integrated error, 1 kHz to 10 MHz       5.414                5.575                6.493                4.852                deg
Reference spur                          -67.78               -71.60               -69.75               -65.35               dBc
Lock at 2412 MHz, above / below         55.50 / 40.81        54.88 / 63.44        269.13 / 39.06       40.13 / 39.00        us
Lock at 2442 MHz, above / below         55.38 / 40.38        54.69 / 63.69        269.88 / 40.31       40.44 / 39.63        us
Lock at 2484 MHz, above / below         55.69 / 40.94        55.31 / 64.13        270.50 / 40.44       40.19 / 39.13        us
Held-out slope at 0.45 V, model / run   52.74 / 54.10        47.54 / 48.64        58.36 / 59.40        50.40 / 51.16        MHz/V
Held-out slope at 0.75 V, model / run   44.35 / 46.15        54.75 / 56.34        45.16 / 45.74        40.93 / 42.80        MHz/V
Held-out bandwidth error, 0.45 / 0.75 V -2.37 / -3.22        -1.90 / -2.61        -1.73 / -1.04        -1.30 / -3.27        kHz
Held-out margin error, 0.45 / 0.75 V    0.29 / 0.31          0.30 / 0.45          0.32 / 0.17          0.06 / -0.02         deg
CPU time of the bench                   10.47                11.60                10.80                11.60                min
======================================= ==================== ==================== ==================== ==================== ========

The margins are judged at typical, where the locked gear gives 53.8
degrees and the wide gear 49.8, both at vfine 0.9 V. The return level of
0.15 V, which the band needs, also moves the fine pair's curve, so at 0.9
V the fine slope falls to 12 to 16 MHz/V at typical, slow_hot and
fast_cold. The slow path's zero then rises to 3.5 kHz at fast_cold, where
the margins fall to 42.4 and 35.2 degrees, and at slow_hot the margins at
vfine 0.6 V are 49.4 and 50.0 degrees. The noise rows miss at every
corner. In band the pump's noise and the macro's gate-return noise set the
sum, and the pump's flicker gives most of the integrated error. At 1 MHz
the pump, the modulator and the macro each lie within a few dB of the
budget. The lock misses because the residual of the search is larger than
the fine path's useful reach on one side of the channel. At typical the
lock from above now takes 55.7 us and from below 40.9 us. At slow_hot from
above, vfine stays near 0.98 V, where the fine slope has fallen, and the
lock takes 270.5 us. The held-out slopes lie within 4.4% of their runs,
and the bandwidths and margins computed from them within 3.3 kHz and 0.5
degree.

9 Limits of the model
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
