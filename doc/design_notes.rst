==============================
RAGLO design notes
==============================

The notes below keep each design failure met while building RAGLO, with its
cause and fix. Sections 1 to 10 cover the first transistor-level cut, whose
figures come from the schematic. Sections 11 to 16 cover the second cut,
whose divider is drawn. Each figure names the run that made it and says
whether the divider in it was the schematic or the extracted layout. Runs
called "signoff run" are whole runs of ``signoff run signoff/raglo.toml``;
runs called "signoff sim" are single benches.

1 Wide single fingers in the kit's MOS model
============================================

A pMOS tail of w = 600 um drawn as one finger carried 45 uA where the same
width in 30 fingers carried 2.8 mA (scratch ngspice run, tt, 27 C). The
kit's PSP models are only valid up to a finger width of about 15 um for the
pMOS, and the nMOS current per um drifts upward with finger width beyond a
few um. Every MOS in RAGLO therefore has w/ng of 5 um or less.

2 VCO core starved by its tail
==============================

The first core (nMOS 40/0.3, pMOS 80/0.3, tail 90/0.5 fed from a 3 um
diode) carried 0.15 mA a side at typical, with the tail deep in triode. The
diode ran at 33 uA/um, so its Vsg was near 1 V and the tail's Vdsat left no
headroom, and the wide single fingers above made it worse. The tail became
240/0.5 in 48 fingers at 10 uA/um from a 10 um diode, and section 34 gives
the tail that replaced it.

The balance point also sat with the nMOS at threshold, because the nMOS
pair was narrower than the pMOS pair. At slow_cold the core reached only
2 mS. The nMOS was widened relative to the pMOS, and both pairs were sized
at the slow corners (design review R1).

Table 1 gives the core at balance from the core_op bench (signoff sim at
each corner, schematic).

=========== ================ ================== ===========
Corner      -G = gm_n + gm_p Capacitance a side Tail Vsd
=========== ================ ================== ===========
typical     15.2 mS          707 fF             133 mV
slow_cold   9.40 mS          654 fF             41 mV
slow_hot    9.51 mS          655 fF             72 mV
fast_cold   20.7 mS          751 fF             253 mV
=========== ================ ================== ===========

The core meets twice 4.65 mS within 700 fF at the slow corners, where it is
sized. At typical and fast_cold it exceeds 700 fF, and the tank was centred
with it.

3 Varactor step at the pMOS threshold
=====================================

The first tank (varactor 160/0.5 behind 420 fF) tuned 126 MHz above
f(0.6 V) and 16 MHz below it at the output (scratch runs, tt). The inversion
step sits near abs(Vth_p), about 0.4 V, and a midpoint that swings little
leaves the step sharp (design review R2). Three changes moved it:

* the varactor well is tied to vdd, so body effect lifts the step by about
  0.1 V;
* the series MIM is five times the varactor, so the gate swings with nearly
  the whole tank and the large-signal curve spreads across 0.2 to 1.0 V;
* the varactor L is 0.2 um, which keeps more of its threshold.

With the varactor at 280/0.2 behind 1.59 pF, the code kept at typical tunes
from 2563.1 MHz at 0.2 V through 2442.7 MHz at 0.6 V to 2383.7 MHz at
1.0 V (range bench, signoff run, schematic). The upper half-span is 120 MHz
and the lower one 59 MHz.

4 Varactor self-bias drift
==========================

When the VCO starts, the average charge of the nonlinear varactor changes,
so the midpoint's average moves (to -0.16 V at first) and settles through
its rppd return. With 20 kOhm returns that took about 45 ns, and a 30 ns
run read the frequency 20 MHz low (scratch run of the lo deck, typical).
The returns are now 4 kOhm, which settles in about 9 ns at a cost of about
3% of tank Q. The tuning node itself settles through the 10 kOhm source in
about 15 ns, so the benches measure from 18 ns on.

5 Fixed MIM
===========

The plan keeps about 230 fF of fixed MIM a side for centring. The core
needed 700 fF, so the fixed MIM was removed, and the varactor was narrowed
from 300 to 280 um to put code 8 at 2446.5 MHz at 0.6 V and typical (lo
bench, signoff sim).

6 LO buffer swing at the slow corners
=====================================

With 165 Ohm loads and 2.4 mA the buffer gave 432 to 494 mVpp at the slow
corners (buffer_op bench). The output pole with 300 fF and the tail's
falling Vds limit it. The loads are now 240 Ohm and the tail 32 bias units
(2.86 mA at typical). In the whole circuit the divider's output common mode
is lower than the buffer bench assumed, about 0.71 V at slow_cold, which
leaves the buffer tail little Vds there. The trimmed code's smallest swing
at slow_cold is 623 mVpp (range bench, signoff run).

7 Divider
=========

The first divider sizing did not divide: its outputs decayed to balance.
The cell now has no tail. Its clock pair works as a switch, with a wide
track device (12 um) and a narrow hold device (4 um), and the data pairs are
wide (40 um). The clock gates are biased from a replica fed by the bias
block, through a bias-T.

At slow_hot the divider first did not run in the whole circuit at all. The
attempts below are each a whole signoff run on the schematic:

1. With 50 uA nominal from the bias block (42 uA at slow_hot, where the
   mirror output sits 0.19 V from vdd) it did not divide at code 8.
2. With 75 uA nominal it divided at slow_hot, but not at fast_cold, where
   the clock bias rose until the clock pair never turned off.
3. With 60 uA nominal it divided at every other corner. At slow_hot it read
   as dividing at code 8, but its outputs were at the level of numerical
   noise, and the measurements now refuse outputs under 50 mVpp.
4. The cause was found by probing the clock gates in the lo bench at
   slow_hot (signoff sim). When the VCO starts, its common mode drops by
   about 0.1 V. The 122 fF coupling capacitors passed that step to the
   clock gates, and behind 10 kOhm the gate bias took about 20 ns to come
   back, while the divider only starts once it is back. Coupling capacitors
   of 256 fF and 4 kOhm bias resistors return the bias in about 1 ns and
   bring the clock to the gates at 85% of its amplitude instead of 73%. The
   divider now starts at every corner (t90 of 63.8 ns at slow_hot) and
   keeps Q 90.02 degrees behind I there. The clock load on the tank rose
   from 38 to 45 fF a side (divider_op bench), above the plan's 40 fF, and
   code 8 moved from 2446.6 to 2442.7 MHz at typical.

Still open is speed at slow_hot: the code kept there (11) reaches 5.19 GHz
at 0.2 V, and at that frequency the divider's output decays over an 80 ns
run (scratch rerun of the range bench's deck), so band_high, band_low and
the swing rows have no figure at slow_hot. Loads of 274 to 378 Ohm with
more current, wider clock devices, a lower clock bias, a stronger cross
pair, a pMOS cross-coupled load and narrower data pairs were also tried
(signoff sim of the lo and divider_op benches) and did no better. A tail
for each latch does not fit at slow_cold, because the 40/0.3 data device
needs about 0.95 V of Vgs for 1.4 mA at ss and -20 C. The divider needs
more differential loop gain at slow_hot, which is left to the next cut.

8 Quadrature over mismatch
==========================

The first divider gave a 3 sigma quadrature error of 5.0 degrees at typical
over 30 samples (signoff run). Most of it came from the divider's 1 by 2 um
load resistors, whose 1.1% mismatch shifts the outputs' zero crossings. With
loads of 3 by 6.54 um (about 0.3%), the same run gives 2.59 degrees, and
2.53 degrees with the faster bias-T of section 7. With
the divider's mismatch switched off, the rest of the circuit alone gives a
sigma of 0.61 degree over 10 samples (signoff sim), so the buffers and the
VCO now hold most of what is left, against a budget of 0.24 and 0.12 degree.
Over 300 samples (make quad300 on the first cut) the sigma was 0.88
degree, against the plan's 0.40.

9 Bench mechanics
=================

* A start-up run read the tail current as settled only at the end of the
  record, because a tail in triode carries a large ripple at the VCO
  frequency. The start-up figures now judge a 1 ns running mean.
* A range run read a divider slip during lock as a failed divide. The range
  runs are 30 ns long and measure from 18 ns on, as the lo bench does.
* The divider is exactly symmetric on the schematic, so a whole-circuit run
  could read numerical noise at half the VCO rate as a running output. The
  lo bench now kicks the divider's I latch as it kicks the VCO, the
  start-up bench injects the divider's own noise, and the measurements
  refuse outputs that swing less than 50 mVpp.

10 CPU time of the first cut
=============================

Table 2 gives the CPU time of each bench in one whole signoff run on this
machine's 8 cores (design review R8). Each time is the wall time of its
single-threaded ngspice runs, added up. The whole run took 51.5 CPU-minutes
and 7 minutes 42 seconds of wall time. A whole-circuit transient costs about
0.9 CPU-minute per 50 ns simulated, against the plan's 3.

=================== ==== ============
Bench               Runs CPU-minutes
=================== ==== ============
quad                30   19.4
range               26   16.7
startup             4    10.3
lo                  4    2.5
pnoise              4    0.9
buffer_op           4    0.7
divider_op          4    0.6
fault vco_tail_open 1    0.4
core_op, inductor   4    0.0
=================== ==== ============

11 Divider at short L
=====================

The first divider could not divide 5.19 GHz at slow_hot (section 7). Its
data and cross pairs at L = 0.3 um put about 300 fF behind about 590 Ohm on
each output, a pole near 0.9 GHz (design review C1 and C5). The second cut
moves every data, cross and clock device and the clock replica to
L = 0.13 um, lowers the loads to 380 Ohm and lets the latch draw 3.3 to
5.8 mA over the corners. Each matched device is two separate instances,
drawn ABBA. The failures met on the way, each in signoff sim runs of the
divider_op and lo benches on the schematic, were these.

1. The first short-L sizing decayed to balance at slow_hot. Its cross pair
   (two 4 um halves) had no loop gain in hold, and the replica, 1 um wide at
   60 uA, put the clock gates at 0.76 V, so neither clock device turned off.
   The cross pair is now two 8 um halves, and the replica is 1.2 um wide, so
   the clock gates sit near threshold (0.67 to 0.75 V).
2. Raising the clock bias let the divider run at 5.5 GHz but stopped it at
   4884 MHz. The bias stays near threshold, and the current comes from
   clock-device width instead (track 2 x 16 um, hold 2 x 6 um).
3. Widening the LO buffer's input pair cut the divider's swing from 815 to
   689 mVpp. The loads went from 330 to 380 Ohm and the replica from 1.5 to
   1.2 um.

The divider_op bench now clocks the divider at the VCO's weakest level
(0.33 V a side through 200 Ohm, slow_hot) from the real bias block into the
real buffers. Table 3 gives its figures on the schematic (signoff sim of
divider_op at each corner, with --at temp=85 --at vdd=1.08 for the 85 C
rows and a scratch configuration for slow MOS with fast passives).

================================= ========== ========== ========= ==========
Corner                            I/Q at     I/Q at     Clock     Divider
                                  4884 MHz   5500 MHz   load      current
================================= ========== ========== ========= ==========
typical                           1281 mVpp  1168 mVpp  57.6 fF   4.63 mA
slow_cold                         949 mVpp   812 mVpp   58.4 fF   3.35 mA
slow_hot                          845 mVpp   725 mVpp   57.6 fF   3.28 mA
fast_cold                         1527 mVpp  1432 mVpp  58.4 fF   5.82 mA
tt, 85 C, 1.08 V                  907 mVpp   795 mVpp   57.8 fF   3.74 mA
ff, 85 C, 1.08 V                  927 mVpp   837 mVpp   58.0 fF   4.19 mA
ss, fast passives, 85 C, 1.08 V   725 mVpp   631 mVpp   56.1 fF   3.44 mA
================================= ========== ========== ========= ==========

At typical and fast_cold the slave latch's data and cross devices dip 0.15
to 0.25 V into triode at a clock crossing, because of the large swing. The
divider divides there. The clock load rose from 45 to 58 fF a side, within
the plan's 60 fF, and moved code 8 down by about 10 MHz.

12 LO buffer
============

The buffer's input pair must switch fully at the divider's smallest swing.
Two 22/0.2 um halves a side switch fully at 612 mVpp at slow_hot, below the
divider's 725 mVpp at 5.5 GHz there. The loads stay at 240 Ohm (two 480 Ohm
halves) and the tail is 33 bias units, 3.04 mA at typical, against the
parts list's 150 Ohm and 2.2 mA, which give under 600 mVpp into 300 fF at
slow_hot.

The divider's output common mode is about 0.76 V, which left the buffer
tail in triode at slow_hot (0.16 V, 2.2 of 3.2 mA). The bias unit was
halved in density (10/0.5 um) to give the tail more headroom. The
buffer_op bench also read its figures while vbn was still settling behind
the larger tail gates, and now measures from 20 ns after enable. Table 4
gives the buffer alone (buffer_op, signoff sim at each corner, schematic).

=========== ======= ============ ============ ================
Corner      Current Swing at     Swing at     Full-switching
                    2484 MHz     2750 MHz     input level
=========== ======= ============ ============ ================
typical     3.04 mA 840 mVpp     782 mVpp     624 mVpp
slow_cold   2.56 mA 832 mVpp     771 mVpp     533 mVpp
slow_hot    2.63 mA 752 mVpp     697 mVpp     612 mVpp
fast_cold   3.32 mA 890 mVpp     831 mVpp     624 mVpp
=========== ======= ============ ============ ================

The budget of 690 mVpp at slow_hot holds with little margin in the buffer
alone (697 mVpp at 2750 MHz). In the whole circuit the buffers see the
divider's larger swing and give 870 to 1000 mVpp at slow_hot.

13 Quadrature by block
======================

A buffer offset Vos moves its output crossing by Vos / A radians, where A
is the divider's amplitude at the buffer input (design review C4). The
divider's swing at typical rose from about 815 to about 1250 mVpp, and
every matched device is now two separate instances, because the kit draws
one L and W error for an instance whatever its fingers. Table 5 gives the
quadrature error over fixed-seed mismatch at typical on the schematic. The
runs for one block used scratch configurations whose netlists set mm_ok=0
on every MOS, rppd and cmim of the other cells, with 15 samples each
(signoff sim of the quad bench).

===================== ======= ============ ======== ============
Mismatch in           Samples Phase sigma  Budget   Amplitude
                                                    sigma
===================== ======= ============ ======== ============
every block           30      0.322 deg    0.45 deg 0.031 dB
divider only          15      0.277 deg    0.30 deg 0.005 dB
LO and fb buffers     15      0.189 deg    0.30 deg 0.032 dB
VCO and bias only     not run              0.12 deg
===================== ======= ============ ======== ============

The two block sigmas account for the whole within the scatter of 15
samples, so the VCO's share was not run alone. With every block, the 3
sigma phase error is -0.95 to +0.98 degrees and the amplitude imbalance
-0.10 to +0.09 dB. On the final design, with the divider extracted, make
quad300 gives a sigma of 0.332 degree and 0.031 dB over 300 samples, and
3 sigma bounds of -0.74 to +1.25 degrees and -0.10 to +0.09 dB (kept in
doc/results/quad300.txt).

14 Divider layout
=================

The divider is drawn by layout/divider.tcl from the kit's Magic device
generators. A size table at its top holds every instance, and a placement
list gives the rows: loads, data, cross, clock and bias, then the three
MIM capacitors. The data, cross and clock rows interleave the halves of
both latches ABBA, with dummies and substrate ties at the row ends. The
loads are ABBA within each latch. make layout builds it in build/layout
and adds the EXTBlock layer that Magic leaves off rppd. The cell is 51.2 by
97.9 um (5014 um2), with 217 fF of wiring in all. Every MOS finger is its
own instance in the extracted netlist, so the extracted divider draws its
mismatch finger by finger.

The failures met while drawing it were these.

1. The generator's source and drain vias on the 0.5 um replica came within
   0.175 um of its gate pad (Metal2 space). Sources and drains now stay on
   Metal1 stripes with their own Via1 below the finger.
2. At L = 0.13 um the generator leaves 0.08 um between neighbouring fingers'
   gate pads (Metal1 space, 38 errors). Metal1 now fills across each
   device's gate pads.
3. Stubs of one net from the rows above and below a shared channel landed
   0.1 to 0.15 um apart (Metal2 and Via2 space). Such landings are merged
   into one Metal2 and Via2 area.
4. Via pads stuck out of 0.2 um Metal3 tracks (notch). Tracks are 0.3 um.
5. Q's stubs were longer than I's while Q's tracks lay further out in a
   shared channel, which unbalanced the outputs. Tracks are ordered sources
   first, then i_n, q_n, i_p, q_p.
6. Magic exits with status 0 after an uncaught Tcl error, and KLayout in
   batch ignores sys.exit, so a broken step looked like a pass. Magic runs
   under a wrapper that exits 1 on any error, and the KLayout steps raise.

Extraction costs swing. Table 6 gives the divide bench, clocked at
4968 MHz at 0.65 V differential through 216 Ohm a side into copies of the
buffers' devices (signoff sim of signoff/divider.toml, extracted and with
--schematic). The copies stand in the deck because signoff holds the row
to a layout of every cell that its configuration lists, and the buffers
are not drawn.

=========== ========== ==========
Corner      Extracted  Schematic
=========== ========== ==========
typical     1176 mVpp  1258 mVpp
slow_cold   856 mVpp   952 mVpp
slow_hot    757 mVpp   841 mVpp
fast_cold   1392 mVpp  1462 mVpp
=========== ========== ==========

The first layout lost 122 mV at typical. In scratch runs of the extracted
deck at typical, removing the wiring capacitance of the output nets (23 to
24 fF each, about 9 fF of it inside the devices' own source and drain
stripes) recovered 87 mV, removing that of the clock gates 25 mV, and
removing all of it gave 1307 mVpp, above the schematic.

15 Tank over supply
===================

With the varactor well on vdd, the tuning curve moved with the supply. At
fast MOS, 85 C and 1.08 V the kept code tuned only 24 MHz below f(0.6 V),
and band_low was missed (design review C3). The second tank puts source,
drain and well on vtune, so the curve no longer follows vdd. The failures
met on the way, each in signoff sim runs of the tank, lo and range benches
on the schematic, were these.

1. With the well on vtune alone, the inversion step fell to abs(Vth_p),
   about 0.4 V, and left 31 MHz below f(0.6 V) at typical. The gate returns
   now go to vret, about 0.19 V (0.16 to 0.23 V over the crossings), set by
   a copy of the core's bias diode (100 uA from ibias, not from vdd) into an
   rppd of about 1.9 kOhm. A 1.35 pF MIM shunts the midpoints' ripple at
   twice the VCO frequency.
2. The curve's centre follows Vth over process and temperature. With the
   280/0.2 um varactor the lower half-span was 23 MHz at fast MOS and 85 C.
   The varactor is now 108/0.45 um, so gate overlap is a smaller share of
   its capacitance, behind a 3.75 pF series MIM (50 um square).
3. At slow MOS with fast passives code 8 sits about 94 MHz above typical,
   and the search first needed code 15, with none to spare. The band units
   are 15% larger (31 fF).
4. The bits' effective weights were 1 : 2.15 : 4.47 : 9.13, which gave a
   25.1 MHz step from code 7 to 8. Bits 0 to 2 are sized to bit 3's weight
   as simulated. The steps now run 16.2 to 23.5 MHz (VCO alone with a 55 fF
   stand-in for the divider, typical), the largest, code 0 to 1, 1.47 times
   the nominal 16 MHz.

Most of the supply pushing comes from the core, not the tank. Its tail sits
in triode and its current follows vdd, and a scratch VCO deck with a fixed
MIM in place of the varactor pushed at about -200 MHz/V. The old well on
vdd offset that near 0.6 V only, at the cost of the half-spans at the
supply ends. The pushing bench gives -110.3 MHz/V at typical, code 8 and
0.6 V between 1.14 and 1.26 V (signoff run), against -126.9 MHz/V for the
first cut on the same bench. The tail now saturates above about 1.2 V
(section 34).

The wider varactor raised KVCO to about 615 MHz/V at the VCO as a mean
over 0.2 to 1.0 V, and 662 to 1093 MHz/V at 0.6 V (pnoise bench), above the
plan's 275 MHz/V. With about 23 MHz of supply drift at the held code, the
half-span budgets need at least about 420 MHz/V, so the plan's figure can't
be met with this core. Section 19 gives what that KVCO costs in phase
noise.

At 27 C and 1.2 V some code within 1 to 14 reaches 2442 MHz at 0.6 V at
every process with either passive corner (scratch configurations of signoff
sim, whole circuit with the first divider's 45 fF clock load). The binding
case is slow MOS with fast passives, where code 14 gives 2438.6 MHz. The
second divider's larger clock load moves it lower, so the margin grows.
Fast MOS with slow passives gives 2502.9 MHz at code 1. The sf and fs
corners keep more than 50 MHz of margin.

16 Crossed corners
==================

make crossings runs every block's bench, the lo, startup and range benches
at six crossed corners outside CI, with the divider extracted, and keeps
the output in doc/results/crossings.txt. Every binding row holds at each
of them. Table 7 gives the range bench there, with the code found at 27 C
and 1.2 V on the corner's process.

==================================== ==== ========= ========= =========
Corner                               Code f(0.2 V)  f(1.0 V)  Swing I
==================================== ==== ========= ========= =========
ss, fast passives, -20 C, 1.08 V     13   2592 MHz  2340 MHz  995 mVpp
ss, fast passives, 85 C, 1.08 V      13   2602 MHz  2352 MHz  819 mVpp
ss, slow passives, -20 C, 1.32 V     10   2514 MHz  2301 MHz  1265 mVpp
tt, 85 C, 1.08 V                     8    2599 MHz  2349 MHz  1002 mVpp
ff, fast passives, 85 C, 1.08 V      4    2615 MHz  2371 MHz  1021 mVpp
ff, slow passives, -20 C, 1.32 V     3    2540 MHz  2303 MHz  1341 mVpp
==================================== ==== ========= ========= =========

The tightest margins are band_high at slow MOS, -20 C and 1.32 V (30 MHz,
where the held code drifts down with the supply) and band_low at fast MOS,
85 C and 1.08 V (41 MHz). Start-up takes 14.8 to 24.7 ns, and the swings of
the lo and startup benches stay above 817 mVpp. The rows that the locked
file holds at fewer corners (lo_typical, core_capacitance, the inductor's
Q) are printed there too and read as missed where their corner does not
apply. The first cut failed at fast MOS, 85 C and 1.08 V (291 mVpp, and
f(1.0 V) of 2428 MHz), the cases of design review C2 and C3.

17 CPU time of the second cut
=============================

The whole run of signoff/raglo.toml on this design took 119.5 CPU-minutes
(user time) and 38.7 minutes of wall time on 8 cores, while make crossings
shared the machine. Table 8 gives each bench's share, from the wall time of
its single-threaded runs in that run scaled to the total. The extracted
divider makes each whole-circuit run about 2.3 times slower than the
schematic (82 against 36 s for the lo bench at typical, signoff sim).
signoff/divider.toml took 4.6 CPU-minutes. A whole .ci/run in a fresh
clone, both configurations with the tests, took 16.8 minutes of wall time
and 113.5 CPU-minutes on 8 cores with nothing else running.

=================== ==== ============
Bench               Runs CPU-minutes
=================== ==== ============
range               28   52
quad                30   43
startup             4    13
divider_op          4    4
lo                  4    3
pushing             1    2
buffer_op, pnoise   8    2
=================== ==== ============

18 Real-number model
====================

raglo_model solves the oscillation from the large-signal admittance per
side of each block against amplitude. The amplitude is where the core's
negative conductance meets the losses of the tank, the divider's clock
input and the inductor, and the frequency is where the inductor's
susceptance cancels 2 pi f C at that amplitude, C being the sum of the
core, the tank, the clock input and the wires. Each block is driven at
4884 MHz by a sine whose fundamental has amplitude A per side, and the
fundamental of its current gives C(A) and G(A). The model and trim benches
build the table at their own corner from the block runs below
(scripts/model_caps.py), so no oscillating core and no whole-circuit
frequency enters it. Without a table the model falls back to a linear
resonance of fixed capacitances, the sample part of the logic testbench.

Table 9 lists the block runs.

=================== ============================================= ==========================
Block               Drive                                         Grid
=================== ============================================= ==========================
inductor            .ac of its model, differential                4.0 to 6.0 GHz, 41 points
vco_core            floating source across p and n at balance,    0.20 to 0.70 V, 0.05 V steps
                    common mode free and loaded by 300 fF a side
tank                one source a side about 0.45 V, vtune stiff,  0.20 to 0.70 V, 0.1 V steps,
                    the core's bias diode on ib                   each code and vtune needed
divider clock input divider, buffers and loads of the divider_op  0.20, 0.45 and 0.70 V
                    bench, from a 1 Ohm source
wires               c_wire_p and c_wire_clk_p of the levels       25 fF
=================== ============================================= ==========================

The core's common mode is left free because in the VCO it falls as the
swing grows (0.44 to 0.53 V at typical over the grid with the drive held
differential). The model interpolates linearly in amplitude, in frequency
and between the tuning points held for a code, and stops with an error
outside the grids or where no balance exists.

The model bench compares the model with the whole circuit (the lo
testbench on the schematic with the divider extracted) at the nine points
of the specification and at codes 3 and 11 at 0.4 and 0.8 V, which are held
out. Table 10 gives the attempt so far.

======= ========================================== ========= ========= ========= =========
Attempt Model                                      typical   typical   slow_hot  slow_hot
                                                   nine (%)  held out  nine (%)  held out
======= ========================================== ========= ========= ========= =========
1       describing function of every block as      +0.792    +0.526    +1.120    +0.868
        above, signoff sim of the model bench
======= ========================================== ========= ========= ========= =========

Table 11 gives each point of those runs in MHz at the output. Held-out
points are marked with an asterisk.

========= ======= ======= ======= ======= ======= =======
Point     typical                 slow_hot
--------- ----------------------- -----------------------
Code, V   model   circuit error % model   circuit error %
========= ======= ======= ======= ======= ======= =======
0, 0.2    2770.1  2748.3  +0.79   2898.4  2882.2  +0.56
0, 0.6    2612.1  2599.4  +0.49   2726.5  2696.3  +1.12
0, 1.0    2475.2  2460.0  +0.62   2561.9  2553.5  +0.33
7, 0.2    2598.2  2582.9  +0.59   2685.1  2678.3  +0.25
7, 0.6    2464.2  2453.9  +0.42   2544.6  2518.0  +1.05
7, 1.0    2347.5  2336.5  +0.47   2406.7  2402.8  +0.17
15, 0.2   2440.1  2428.1  +0.49   2493.4  2490.5  +0.12
15, 0.6   2325.4  2316.3  +0.40   2377.2  2351.3  +1.10
15, 1.0   2225.9  2217.8  +0.37   2260.4  2258.3  +0.09
3, 0.4 *  2629.0  2615.4  +0.52   2747.5  2723.8  +0.87
3, 0.8 *  2460.9  2448.0  +0.53   2535.8  2517.5  +0.72
11, 0.4 * 2465.3  2453.9  +0.47   2548.2  2528.6  +0.78
11, 0.8 * 2320.1  2309.4  +0.46   2364.1  2350.7  +0.57
========= ======= ======= ======= ======= ======= =======

The model reads high at every point, by 0.37 to 0.79% at typical, and at
slow_hot by 0.1 to 0.6% at 0.2 and 1.0 V but by 1.1% at 0.6 V. A
diagnostic ngspice run at slow_hot, code 7 and 0.6 V, with a zero-volt source in
series with each block in a copy of the VCO level, gave the blocks'
admittances in the running circuit at 0.328 V a side. The core read 640.9
fF and -5.81 mS against 638 fF and -6.04 mS from its table, the clock input
65.4 fF against 65.2 fF, and the tank 625.2 fF against 595.7 fF. The whole
error at that point is the tank's. At 0.6 V the varactors sit on their
inversion step at slow_hot, and in the circuit their tuning node carries
about 110 mV peak to peak at twice the VCO frequency through the bench's 10
kOhm source, while the waveform holds 1 to 1.5% of second and third
harmonic. Replaying the circuit's waveforms onto the tank alone moved its
capacitance between 574 and 650 fF depending on how vtune was held, so the
sine drive misses the tank's environment there. The next attempt is to
drive the tank with vtune through the 10 kOhm source and with the core's
common mode at twice the frequency, taken from the core's own run once per
corner.

Table 12 gives the trim bench on this model at every corner (signoff sim
of the trim bench, model).

=========== ==== ========== ==========
Corner      Code Kept (MHz) Error (MHz)
=========== ==== ========== ==========
typical     8    2447.3     +5.26
slow_cold   12   2447.4     +5.38
slow_hot    12   2437.5     -4.52
fast_cold   4    2440.3     -1.68
=========== ==== ========== ==========

The figures above were taken on the tank and core schematics with the
first gate-return level. On the final design, with the tank, the core and
the divider drawn, the model reads 0.323% high at worst over the nine
points and 0.108% at the held-out points (model bench, signoff sim at
typical), and the CI run gives 0.323% and 0.108%. The trim
error there is -8.59, -1.96, -9.04 and -6.69 MHz at typical, slow_cold,
slow_hot and fast_cold (CI run).

The model bench took 11.3 CPU-minutes (user time) and 4.3 minutes of wall
time at typical with its three workers on the schematic tank and core, of which the block runs are about
2.5 CPU-minutes. The trim bench characterises all 16 codes at 0.6 V in 2.7
to 3.0 CPU-minutes and 1.2 minutes of wall time a corner.

make curves records the model's frequency of every code at 0.2 to 1.0 V at
each corner (doc/results/curves.txt). That record was made with the
earlier model, whose core capacitance came from an oscillation of the core
at each point, and has not been renewed. In it the codes that cover 2412 to
2484 MHz from 0.2 to 1.0 V are 3 to 12 at typical, 7 to 14 at slow_cold, 7
to 15 at slow_hot and 0 to 7 at fast_cold. The band step at 0.6 V runs 16.0
to 23.2 MHz at typical and 12.9 to 17.9 MHz at fast_cold, but reaches 29.4
MHz between codes 0 and 1 at slow_cold, where the frequency is highest.
That is beyond the plan's 1.5 times the nominal 16 MHz. Near the codes
that the search keeps there, the steps are 19 to 20 MHz, and at the
production trim's 27 C and 1.2 V the range bench measures 16.1 to 20.8 MHz
next to the kept code on transistors at every process, so the trim error
and the 3-count trim_fail rule hold. The large steps sit at codes that no
part needs.

19 Phase-noise estimate
=======================

The pnoise bench adds the FM noise of the tank's bias network to the
Leeson term of the core at 1 MHz offset at the divided output. It is an
estimate on the schematic from .noise at the macro's operating point, with
the divider extracted, and not a periodic noise analysis. KVCO, frequency
and amplitude come from two 14 ns runs of the macro at band code 8 and
0.55 and 0.65 V. Each gate return counts at its own midpoint with KVCO/2,
everything that moves vret counts with KVCO, and the band array's resistors
count at the switch drains through the drains' capacitance slope.

The first estimate with these terms read -98.5 to -103.7 dBc/Hz over the
corners (signoff sim of the pnoise bench), 8 to 14 dB short of the stretch
row. At typical vret carried 28.9 nV/rtHz at 1 MHz, of which RR gave 5.5,
the mirror MR 16.4 and the bias line on MR's gate 23.2, because vret's only
pole, RR with CR, lay near 63 MHz. The gate return level now passes through
a low-pass of 400 kOhm of rppd (two halves) and 10 pF of MIM (two plates of
58 x 58 um) to ground before it reaches RMP and RMN. No DC current flows
in it, so the tuning curves and every figure of the running circuit stay
as they were (tank bench at typical, within 0.3 fF). A MOS capacitor was
not used, since at 0.2 V it sits in depletion unless its body is tied to
vdd, which would put the supply's noise on the gates.

Table 13 gives the terms with the filter, from the whole signoff run of
the final design.

=========== ======= ====== ======= ====== ======
Corner      KVCO    Leeson Gate    vret   Total
            MHz/V   dBc/Hz returns dBc/Hz dBc/Hz
=========== ======= ====== ======= ====== ======
typical     -804    -121.8 -118.0  -121.5 -115.3
slow_cold   -921    -123.5 -117.1  -124.1 -115.6
slow_hot    -1095   -119.6 -114.1  -120.6 -112.3
fast_cold   -662    -122.8 -120.9  -119.3 -116.0
=========== ======= ====== ======= ====== ======

A first filter of 200 kOhm gave -111.9 dBc/Hz at slow_hot, which is why
the resistor was doubled. The band array's terms lie near -145 dBc/Hz. The
gate returns now set the figure, and slow_hot keeps 0.3 dB of margin;
halving them to about 2 kOhm with a larger series MIM would gain about
1.7 dB. The filter's time constant of 4 us sets how long after ibias the
frequency is final (datasheet, operating conditions); start-up itself does
not wait for it. The bench's 10 kOhm tuning source, which stands in for the
loop filter, would add about -109 dBc/Hz at typical and is not counted,
because it is not part of the macro.

20 Band-select logic and its flow
=================================

raglo_trim counts fb_div in its own domain and hands the count to ref_clk
through a window request and an acknowledge, each through two flops. The
first version held trim_done after trim fell, and the logic bench's second
search found trim_done from the old search still high for three cycles
after trim rose again. The results now clear once the synchronised trim is
low, so the tester reads trim_code before it drops trim.

A count of fb_div against a window of ref_clk is only phase-independent
when the window holds a whole number of fb_div periods. The logic bench
gives the parts that need an exact count a ref_clk a few ppm off 16 MHz
for that reason, and checks every other case against both possible counts.
A missing synchroniser stage changes no count in a zero-delay simulation,
so the planted logic fault is a stale count taken without waiting for the
acknowledge, which the cases with fb_div held low and stopping catch.

The stock OpenROAD flow routes the logic in about 7.5 minutes on one
thread with 601 cells (58 flip-flops) in a core of 140.6 x 136.1 um, with
ref_clk at 62.5 ns and fb_div at 10 ns (100 MHz, over the 86 MHz that the
VCO's top reaches). The two clocks are asynchronous, so no path between
them is timed. The count is held for two ref_clk cycles before it is read,
and the count-to-code path is about 4 ns at the slow corner in a session
without the clock groups.

21 CPU time with the model and the logic
========================================

The whole run of signoff/raglo.toml with the model, trim, logic and flow
benches and three faults took 149.8 CPU-minutes (user time) and 26.1
minutes of wall time on 8 cores, while make curves used one more core at
the start. Table 14 gives each bench's wall time summed over its runs, from
the run folders' file times, so a bench whose runs waited for a core reads
high. The model bench runs three circuit runs at once, so its CPU time is
about three times its wall time. The faults took 4.9 minutes of wall time.

=================== ==== ============
Bench               Runs Wall minutes
=================== ==== ============
quad                30   40.9
range               4    38.1
startup             4    22.0
trim                4    12.4
pnoise              4    8.7
flow                1    7.2
divider_op          4    6.4
lo                  4    5.1
model               1    4.3
pushing, buffer_op  5    3.5
=================== ==== ============

22 VCO core layout
==================

The core is drawn by layout/vco_core.tcl from the kit's Magic device
generators, in the manner of the divider. The pairs' fingers are 5 um wide
and those of the tail row 15 um. The
nMOS pair lies at the top, then the pMOS pair in its own n-well on top, then
the tail, the enable switch and the mirror diode in one n-well on vdd, and
below them the filter's two rppd resistors and two MIM capacitors. Each pair
is interleaved ABBA in units of two fingers, with a grounded dummy and a body
tie at each row end. The pMOS devices have 23 fingers, so their row ends in
one-finger units. Each pair row reads the same from the right with the two
devices swapped, so p and n mirror about the cell's vertical centre line.
The enable switch sits at the centre of the tail row, under the pMOS pair's
sources. Gates and drains reach horizontal Metal3 tracks through Metal2
stubs, and every p and n track climbs to a TopMetal1 rail. Between the pairs
one p and one n track take both the nMOS drains and the pMOS gates. The pair
drains keep their contacts and Metal1 only over the 1 um next to their stubs.
make layout builds the cell in build/layout beside the divider, and the
divider's own output is unchanged. The cell is 90.3 by 131.8 um (11902 um2),
with 326 fF of wiring in all.

Table 12 gives where the ports are. Coordinates are in um, with x = 0 on
the p/n axis and y = 0 at the top edge, where the tank abuts.

====== ========= ==============================================================
Port   Layer     Place
====== ========= ==============================================================
p      TopMetal1 rail 4 um wide centred at x = -4 from the bottom edge
n      TopMetal1 rail 4 um wide centred at x = +4 from the bottom edge
band0  Metal4    left trunk, x = -121.6, label at y = 1.0
band1  Metal4    left trunk, x = -122.8, label at y = 21.53
band2  Metal4    left trunk, x = -124.0, label at y = 43.78
band3  Metal4    left trunk, x = -125.2, label at y = 68.51
vfine  Metal4    left trunk, x = -131.2, label at y = 96.79
vtune  Metal4    left trunk, x = -134.8, label at y = 130.51
vss    Metal4    left trunk, x = -133.6, label at y = 291.9
en     Metal4    left trunk, x = -126.4, label at y = 327.0
vdd    Metal4    left trunk, x = -130.0, label at y = 331.0
ib     Metal4    right trunk, x = +127.6, label at y = 277.52
====== ========= ==============================================================

The failures met while drawing it were these.

1. The top cell was loaded before the device cells were generated, so the
   last generated MIM cell stayed the edit cell. Magic refused to save it
   under the top cell's name, printed an error and still wrote a GDS and
   exited 0. The top cell is now loaded once every device cell exists, and
   the script stops when the saved top cell is missing.
2. The enable switch's gate track was one stub wide (0.3 um), under the
   Metal3 area rule (M3.d). Every track is at least 1 um long.
3. The middle of the tail row and of the pMOS pair lay more than 20 um from
   an n-well tie (LU.a, 7 errors). Ties now stand between the tail and the
   switch and at the centre of the pMOS pair.
4. The first extraction gave p 48.6 fF and n 57.1 fF to ground, because
   only the n track lay beside the top track below the pMOS pair. p and n
   now lie between two top tracks, which the two ends of the pMOS row join
   on Metal4, and the two sides come within 0.3 fF of each other.
5. Adjacent p and n tracks in three channels gave 22 fF between p and n,
   which counts twice in the load on each side. A free track now keeps
   them apart, which cut it to 15.5 fF and the p and n wiring per side
   from 100 to 87 fF (ground plus twice the mutual capacitance).
6. Without their Metal1 gate bar, the pMOS pads at L = 0.2 um left notches
   of 0.15 um (M1.b, 49 errors). Only the nMOS gates are joined on Metal2
   alone.

The extraction leaves each resistor body on a floating net that carries its
capacitance to the substrate, as in the divider. This only touches the
filter nodes.

The first drawn core carried 87 fF of wiring a side, and its extracted
capacitance per side came to 701.7 fF at slow_cold, above the 700 fF that
the core_capacitance row allows. Each fF on p and n lowers the VCO by
about 0.8 MHz at the output. The largest part of the wiring sat in the
Metal1 drain stripes, which run the full finger width beside the gates of
the other side and beside the source stripes. Table 15 gives each change in the
order it was made, with the wiring per side on p and n and the capacitance
per side at slow_cold (signoff sim of core_op on the extracted core).

================================================ ============== ========
Change                                           Wiring p / n   cside
================================================ ============== ========
First drawn core                                 87.3 / 87.6 fF 701.7 fF
Pair drain contacts and Metal1 kept over 1 um    65.3 / 65.7 fF 679.7 fF
Free tracks between p, n and the top tracks      63.8 / 64.1 fF 678.1 fF
One p and one n track between the pairs, off vss 61.1 / 62.2 fF 675.5 fF
nMOS gates joined on Metal2 alone                60.6 / 61.6 fF 675.0 fF
================================================ ============== ========

The drain trim gains about 4.7 fF a side for each um of contact taken
away. It leaves each pair drain with 3 of its 14 contacts and makes the
drain current run along the silicided diffusion to them. This series
resistance is not in the capacitance-only extraction, so 1 um was kept
rather than the 0.6 um that gave a further 1.9 fF. A second free track
between p and n in the two shared channels gave 0.7 fF but spread the two
sides to 1.4 fF apart, and a free track between the n track and the pMOS
row cost 0.6 fF, so neither was kept. The p wiring is now 1.0 fF under the
n wiring, because the track next to the pMOS pair sees its n-well, which
is the top net. In a scratch run of the core_op deck that reads the
current in vn, the capacitance per side on n came out 0.6 fF above that
on p at slow_cold and at slow_hot.

Table 16 gives the core_op bench on the extracted core and on its
schematic (signoff sim of signoff/vco_core.toml, extracted and with
--schematic). The negative conductance does not move, because only
capacitance is extracted.

=========== ========== ========== ========== ==========
Corner      gneg ext.  gneg sch.  cside ext. cside sch.
=========== ========== ========== ========== ==========
typical     15.22 mS   15.22 mS   718.0 fF   706.9 fF
slow_cold   9.403 mS   9.403 mS   675.0 fF   654.3 fF
slow_hot    9.511 mS   9.511 mS   677.4 fF   655.0 fF
fast_cold   20.75 mS   20.75 mS   752.1 fF   751.0 fF
=========== ========== ========== ========== ==========

With the saturating tail of section 34 the extracted core gives 9.62 and
9.59 mS and 676.5 and 677.9 fF a side at slow_cold and slow_hot (signoff
sim of core_op).

In a scratch run at slow_cold with the p and n wiring taken out of the
extracted netlist, the devices alone gave 614 fF a side, 40 fF under the
schematic, because the drawn fingers carry smaller junctions than the
model's defaults for the same fingers. The wiring then adds about 61 fF a
side. The extracted core stays 25.0 fF (slow_cold) and 22.6 fF (slow_hot)
inside the 700 fF per side that the budget allows, which the
core_capacitance row reads now that the core's layout is listed in
signoff/raglo.toml. The whole run of signoff/vco_core.toml took 15.4 s of
wall time and 30.2 CPU-seconds.

23 Tank layout
==============

The tank is drawn by layout/tank.tcl from the kit's Magic device generators,
in the manner of the core. Every size is in the device table at the top of
the script, and the placement list names devices only, so a new size moves
the rows and tracks without other edits. Rows are stacked from the bottom
edge, where the core abuts, and each row is centred on the p/n axis. The RF
rows are mirror rows: the script draws the left half and places its mirror
image on the right with every P device and _p net exchanged for its N
partner, so both sides are equal by construction, and every MIM keeps one
orientation. The band units come first in binary order, each as a device row
under its two MIMs, with the series switch split into two halves on either
side of the axis, the pull-downs beside it and the bias resistors outside.
The fine pair and then the main pair follow, each as varactors in an n-well
on their own tuning net under the series MIMs. Above the RF rows lie the
return level's enable switch, the long resistors, the mirror MR in an
n-well on vdd, the MIMs of the half-supply divider, the return level and
the enable kick's cancellation, and the mirror gate filter's four MIMs.

Every MIM on p or n lies with its inner edge 2 um from the axis, so the
TopMetal1 rails (4 um wide, centred at x = -4 and +4 um as in the core)
pass over the MIMs' top plates and join them directly. p and n have no other
wiring. Bottom plates drop a Metal5 tab to a Metal3 track in the channel
below. Stubs on Metal2 join devices to the tracks, and a net on tracks in
several channels, or a port, gets a Metal4 trunk beyond the widest row (one
on each side for the nets of the mirror rows). The resistors of the RF rows
lie along their rows in one piece. RF1 and RF2 are drawn as 5 straight
segments each in series, which LVS merges. The cell is 108 923 um2.

Table 17 gives where the ports are. Coordinates are in um, with x = 0 on the
p/n axis and y = 0 at the bottom edge, where the core abuts.

====== ========= ==============================================================
Port   Layer     Place
====== ========= ==============================================================
p      TopMetal1 rail 4 um wide centred at x = -4, from y = 0 to 189.84
n      TopMetal1 rail 4 um wide centred at x = +4, from y = 0 to 189.84
band0  Metal4    left trunk, x = -88.89, top at y = 1.3
band1  Metal4    left trunk, x = -90.09, top at y = 21.83
band2  Metal4    left trunk, x = -91.29, top at y = 44.08
band3  Metal4    left trunk, x = -92.49, top at y = 68.81
vfine  Metal4    left trunk, x = -100.89, top at y = 97.09
vtune  Metal4    left trunk, x = -105.69, top at y = 129.75
vdd    Metal4    left trunk, x = -99.69, top at y = 320.95
en     Metal4    left trunk, x = -94.89, top at y = 336.33
ib     Metal4    right trunk, x = +97.29, top at y = 338.33
vss    Metal4    left trunk, x = -104.49, top at y = 393.43
====== ========= ==============================================================

The failures met while drawing it were these.

1. The series switch's stripes alternate between its two nodes on both sides
   of the axis, so sw_p and sw_n cannot each keep to one side and share a
   level with the other. Such a pair gets a level each, and the two swap
   their order from one bit to the next.
2. The first extraction made the tank bench about 100 times slower than the
   schematic. The RF rows' resistors were drawn in segments of about 4 um,
   whose 200 or so joints coupled to the switch and varactor nodes. In
   scratch ngspice runs a 2 ns transient took 241 s extracted, 12 s with the
   extracted devices alone and 2.5 s on the schematic. Those resistors now
   lie along their rows in one piece, and the long resistors use segments of
   up to 100 um, which brought the extracted run to 7.4 s.
3. Magic's wrapper named a generated cell as the failing one, because the
   script's loops reused the wrapper's variable cell. The top-level loops
   now use their own names.
4. A failed make layout left the previous GDS in place, and signoff judged
   it. The rule now removes the GDS before Magic runs.
5. The first drawing, of the tank before it was re-centred, exceeded the
   tank_capacitance row's first limit of 540 fF. The drawing adds 97 fF a
   side at code 0 and typical and 91 fF at fast_cold, about twice the plan's
   estimate, so the tank was re-centred with its own parasitics (section
   26). The row now holds the extracted tank to 493 fF at code 0 and 0.6 V,
   the most that still lets code 0 reach 2472 MHz at fast_cold with the
   drawn core and divider.

Table 18 gives the tank bench's capacitance per side at vtune = 0.6 V on
the re-centred tank, extracted from the whole run of signoff/tank.toml and
on the schematic from signoff sim with --schematic.

=========== ========= ========== ========== ==========
Corner      Netlist   Code 0     Code 7     Code 15
=========== ========= ========== ========== ==========
typical     extracted 457.7 fF   601.9 fF   764.6 fF
typical     schematic 360.7 fF   531.1 fF   721.3 fF
fast_cold   extracted 473.2 fF   599.8 fF   742.5 fF
fast_cold   schematic 382.2 fF   533.6 fF   702.2 fF
=========== ========= ========== ========== ==========

The added capacitance falls from code 0 to code 15, because the switches
that are on short the coupling across them. Scratch small-signal runs at
4884 MHz, code 0 and typical, each with one group of the extracted
capacitors taken out, gave these shares per side: 37 fF between the drain
and source stripes of the band switches, 11 fF from the switch nodes to
other nets, 32 fF on the main varactor nodes (the 50 um MIMs' bottom plates
to the substrate and the varactors' gate pads beside their source and drain
stripes), 6 fF on the fine pair's nodes and 33 fF on p and n themselves
(15 fF from each rail to ground and 7 fF between the rails, which counts
twice). These shares were taken on the first drawing, with the 50 um
series MIMs. The devices alone, with their drawn junctions, come 29 fF under
the schematic. Moving the MIMs' inner edges from 0.6 to 2 um off the axis
cut the coupling between p and n from 8.5 to 7.1 fF. The rest is set by the
switch fingers and MIM sizes rather than by the wiring. The whole run of
signoff/tank.toml on the re-centred tank took 7 min 34 s of wall time and
16.0 CPU-minutes, and ends SIGNOFF PASS with the layout fault caught.

24 Settling after enable
========================

Raising en lifted the tank's common mode by about 0.44 V, and the step
reached the varactors' midpoints through the series MIMs and went into the
400 kOhm, 10 pF filter that held the gate-return level. The output then
sat 55 to 113 MHz high and settled over microseconds (design review D1).

The first repair kept the filter and bypassed it around enable. The gate
returns joined at one node, and a settle timer in the tank (290 kOhm into
3 pF, about 600 ns to an inverter's threshold) held that node on the
unfiltered level and opened the filter's input from en until the timer ran
out, then returned the node to the filter, which had kept its charge. In a
tank-only transient at slow_hot (scratch ngspice run, schematic) the filter
moved by 0.5 mV across the whole sequence. The settle bench at slow_hot
then met 4 MHz (0.5 MHz from 1.0 to 1.08 us), but its reference was not
settled: once the filter was back, the level fell at about 12 mV/us. A
probe of the same run (scratch deck with a raw file, signoff sim at
slow_hot, divider and core extracted) showed why. While the VCO runs, the
varactors draw a DC current of about 0.2 uA from their gate returns and
pass it to the tuning input, whose node sat 2 mV above its source behind
the bench's 10 kOhm. Through 400 kOhm that current moves the return level
by tens of millivolts, and the filter's time constant sets how long it
takes. The short benches, which start from an operating point where no
such current flows, read the frequency before any of this had happened.

The return level now carries no resistance of that size. The mirror MR runs
thirty copies of the core's bias diode, 3 mA, into RR of 64 Ohm, and the
noise filter (400 kOhm and 20 pF to vdd) sits on MR's gate, where no DC
flows. The leakage then moves the level by well under 0.1 mV, and the
enable step leaves the midpoints through 4 kOhm in about 15 ns. An nMOS
switch, MNE, passes MR's current only while en is high, so the idle current
is unchanged, and the timer and return switches are gone. Three failures
were met on the way.

1. With 1 mA into 192 Ohm and the filter at 10 pF, the phase-noise estimate
   read -111.1 dBc/Hz at slow_hot (pnoise, signoff sim). The mirror gives
   the filter's own noise a gain of gm RR, about 1.6, and its own drain
   noise reaches the level through RR. Doubling the filter to 20 pF gave
   -111.5 dBc/Hz, so most of the level's 6.2 nV/rtHz came from MR itself.
   At a given level that noise falls as one over the square root of the
   current, and 3 mA into 64 Ohm was taken.
2. A pMOS switch at MR's drain, gated by an inverted en, could not pass
   0.2 V and sat in saturation, which left MR 0.36 V of Vsd at typical. MNE
   is an nMOS with en on its gate.
3. When MNE closes, MR's drain falls by about 0.8 V and its gate-drain
   capacitance kicked the filtered gate by -8.2 mV at slow_hot, which moves
   the level by about 8 mV and the output by about 4 MHz for several
   microseconds (tank-only transient, scratch ngspice run). A cascode on
   MR's drain did not help, because with no current its drain still rises
   to vdd. CK, 210 fF from en to the filtered gate, cancels the kick to
   -0.52, +0.83, +0.08 and -1.37 mV at typical, slow_cold, slow_hot and
   fast_cold.

Table 19 gives make settle on the saturating tail of section 34, with CK
at 440 fF and the divider, the core and the tank extracted. The four
corners ran side by side in 31 minutes of wall time. The macro draws 3 mA
more while it runs. The gate filter's move between the two windows is
within the settle_reference row's 12 uV at slow_hot, where the row is
judged, and at typical and slow_cold, but not at fast_cold, where the
residual kick is the largest (-4.2 mV in the tank-only transients,
against -0.5 mV at slow_hot).

=========== ============ ============ ============ ===================
Corner      1 us after   1 us less    Gate filter  Source
            en (MHz)     1.08 us      move (uV)
                         (MHz)
=========== ============ ============ ============ ===================
slow_hot    2491.69      0.00         0.8          make settle
typical     2468.88      0.00         11.2         make settle
slow_cold   2510.46      0.00         5.8          make settle
fast_cold   2426.08      0.12         32.3         make settle
=========== ============ ============ ============ ===================

The short benches start from the operating point with the VCO held by a
kick, and a kick centred away from the running common mode moved the
series MIMs' charge when the oscillation settled. Each deck now finds the
running common mode in a first 5 ns run and centres the kick there. make
slow-nodes records the return level, the mirror's filtered gate, a
midpoint, the tail filter and both tuning inputs over the lo deck's window
and 30 ns beyond it at every corner (doc/results/slow_nodes.txt).

Table 22 gives the largest move over the window, from 18 to 30 ns, and the
output frequency over the window against the same count 30 ns later (make
slow-nodes, tank, core and divider extracted, on the saturating tail of
section 34). The return level and the mirror's gate barely move. The
midpoints, the tail filter and the tuning inputs still settle from the kick
by up to 1.9 mV (vtune at fast_cold, behind its 10 kOhm), and the frequency
30 ns later lies within 1.52 MHz of the window's at every corner. A 200 ns
run of the same deck at typical (scratch copy) puts the midpoints 1.7 mV
above their value in the window by 100 ns, after which they move by less
than 0.05 mV, so the short benches read the output about 1.5 MHz below
its settled value there.

=========== ======== ======== ======== ======== ======== ========= =========
Corner      Level    Mirror   Midpoint Tail     vtune    f window  f 30 ns
            (uV)     gate(uV) (uV)     filter   (uV)     (MHz)     later
                                       (uV)                        (MHz)
=========== ======== ======== ======== ======== ======== ========= =========
typical     27.8     0.9      1258     385      -22      2465.64   2466.85
slow_cold   25.0     0.9      804      611      994      2506.12   2507.64
slow_hot    36.3     1.1      1311     227      -811     2492.26   2493.32
fast_cold   51.3     1.5      1153     271      1860     2421.52   2422.46
=========== ======== ======== ======== ======== ======== ========= =========

25 Fine tuning input
====================

A fine varactor pair on vfine sits beside the main pair and returns like
it: an inversion-mode pMOS with source, drain and well on vfine behind a
series MIM of the same ratio, its gate returned through 16 kOhm. Its slope
must stay within 40 to 70 MHz/V at 0.6 V at every corner, and the rows
also ask for 20 MHz each way within 0.3 to 0.9 V. Three attempts were made
at both.

1. A copy of one eighth of the main pair gave 49.0 MHz/V, 11.9 MHz up and
   14.0 MHz down at typical, and 40.8 MHz/V, 10.6 and 11.6 MHz at
   fast_cold (tank_fine, signoff sim, schematic).
2. The large-signal capacitance of the fine branch against vfine was taken
   for four variants: returned to the 0.2 V level or to ground, with the
   well on vfine or on vdd, at the oscillation's amplitude (scratch ngspice
   runs of one branch at each corner). Returning to ground shifts the curve
   by exactly 0.2 V, and the well on vdd lifts the step. Over every mix of
   the four with non-negative weights, the largest range each way is 0.87
   of 0.3 V times the slope at 0.6 V, reached by the plain branch, because
   the swing spreads the inversion step into a hump centred near 0.6 V.
   With the slope held to 70 MHz/V the range is then at most 18.3 MHz.
3. The pair was sized at 1.08 times the copy, so that slow_hot, where the
   slope is steepest, stays inside 70 MHz/V. Table 20 gives the result.

=========== ========== ========== ========== ===================
Corner      Slope      Up, 0.6 to Down, 0.6  Source
            (MHz/V)    0.3 V      to 0.9 V
=========== ========== ========== ========== ===================
typical     49.61      12.29      14.06      CI run, tank_fine
slow_cold   54.84      12.11      16.79      CI run, tank_fine
slow_hot    66.27      14.56      16.12      CI run, tank_fine
fast_cold   41.53      10.97      12.10      CI run, tank_fine
=========== ========== ========== ========== ===================

Both range rows therefore stay open with these figures. A wider range
would need two varactor branches whose steps lie about 0.6 V apart, which
needs a second return level with its own filter.

26 Re-centring for the fine pair and the drawn VCO
==================================================

The fine pair adds about 45 fF a side at 0.6 V (tank bench, typical), the
drawn core 11 to 21 fF over its schematic, and the drawn tank 91 to 97 fF
at code 0, falling to about 40 fF at code 15 because switches that are on
short the coupling across them. Together they would have taken code 0 at
fast_cold to about 2400 MHz. The main varactor branch was scaled twice: to
84/0.45 um behind 2.9 pF, with an estimate of 50 fF a side for the drawn
tank, and then to 72/0.45 um behind 2.5 pF once the tank was drawn. The
scaling lowers the main KVCO by a third, which also lowers the gate
returns' noise. The estimated wire loads of the tank rails (15 fF a side)
went with the drawings, because the drawn cells carry their own rails.

Table 21 gives the band's reach at each corner's own temperature and
supply with both tuning inputs at 0.6 V, and code 8 (CI run, tank_fine and
lo). The trim and range rows hold at every corner with the re-centred tank
(README, section 1).

=========== ============ ============ ============
Corner      Code 0 (MHz) Code 8 (MHz) Code 15 (MHz)
=========== ============ ============ ============
typical     2586.7       2449.1       2345.2
slow_cold   2678.0       2513.3       2391.0
slow_hot    2676.0       2508.2       2382.2
fast_cold   2488.9       2379.2       2294.7
=========== ============ ============ ============

27 Clock load of the extracted divider
======================================

The extracted divider loads each tank node with 64.4 to 65.9 fF through its
bias-T, against 56 to 58 fF for its schematic and 60 fF in the plan's
budget (divider_op bench, signoff run of the second cut). The excess of
about 6 fF a side lowers the output by about 5 MHz. It is part of every
whole-circuit figure, which simulates the extracted divider, and of the
re-centring above.

28 CPU time with the drawn VCO
==============================

Drawing the tank and the core made every whole-circuit run about twice as
slow again, because the extracted cells carry each finger as its own
device: the core has 148 MOS instances where its schematic has 9, and the
tank 92 where its schematic has 39. A lo run of 35 ns takes about 3 minutes
on one thread, and the settle bench's 1.1 us about an hour and a half on a
loaded machine. Table 23 gives the CI run's benches, each as the wall time
of its runs summed (run folders' file times, so runs that waited for a core
read high), and each configuration's whole run.

================== ==== ================
Bench              Runs Wall minutes
================== ==== ================
quad               30   128.5
range              4    101.3
startup            4    70.9
tank_fine          4    70.9
trim               4    63.6
pnoise             4    63.5
model              1    34.6
lo                 4    18.6
pushing            1    12.3
flow               1    7.3
idle               4    3.7
divider_op         4    3.5
buffer_op, others  13   1.5
settle             1    over 35, running
================== ==== ================

The whole .ci/run had run for over 95 minutes on 8 cores, against the aim
of 30 minutes, when this record was written, with the settle bench, the
faults and the three drawn cells' configurations still to come. Its total
CPU time was not measured, since the run had not ended. The configurations
of the drawn cells alone took 7.6 minutes (tank), 0.3 minute (vco_core)
and about 2 minutes (divider) of wall time in earlier whole runs. The settle bench alone is a single
run of over an hour, and the quad, range and tank_fine benches hold most of
the rest. A netlist of the drawn cells with their parallel fingers merged
would bring the whole-circuit runs back to about the speed of the
schematic, at the cost of the finger-by-finger mismatch that the quad
bench draws in the divider; section 30 does this.

29 Benches on the drawn cells
=============================

The extracted cells keep their nets' names but not their devices', so two
benches that named devices failed once the tank and the core were drawn.

1. The phase-noise bench summed each return resistor's own noise by name.
   It now weights the varactor gates' node voltages by their sensitivities
   in one sum, and the band array's switch drains in another, so .noise
   counts correlated sources once and needs no device names.
2. The start-up bench read the tail current from the tail device, and
   failed at every corner in the CI run. It now reads the drop across the
   enable switch, which sits in deep triode once the tank's common mode is
   up, and counts a drop over 0.2 V, the first nanosecond after en while the
   common mode rises, as no current. At fast_cold the tail then reaches 90%
   0.49 ns after en and 13.7 ns before the outputs' t90 (signoff sim of the
   corrected bench); the other corners were not rerun.


30 Merged fingers and the CI time
=================================

The CI run of the drawn VCO did not finish within its two hours. Magic
writes each gate finger as its own instance, so the merged varactor, core
and divider put about 360 PSP evaluations into each time step where the
schematic has about 60. A lo run at typical took about four minutes, and
the settle bench over an hour.

The whole-circuit benches now simulate a netlist in which each device's
fingers are one instance (scripts/merge_fingers.py, run by make extracted
on signoff extract's netlist of each drawn cell). Fingers merge where they
share model, gate, bulk, width and length and the same two nets as drain
and source, in either order. The count goes into m, and each junction
area and perimeter is the mean over the fingers, turned to the first
finger's orientation. Every net and every extracted capacitance is kept.
The drawn cells' own configurations still simulate Magic's netlist.

The first attempt carried the count in ng instead, and the lo bench at
typical then read 2576.7 MHz against 2449.1. PSP's nf is not a plain
multiplier: 15 varactor fingers as one device with ng = 15 show 7% less
gate capacitance than the 15 fingers apart, and a core nMOS 22% less
drain capacitance (scratch ngspice runs of three fingers both ways). With
m the same runs agree to every printed digit, because mult scales every
current and charge and a junction's charge is linear in its area and
perimeter. The kit's mismatch divides its sigma by sqrt(m w l), as the
average of the fingers' own draws does, so the quad bench keeps its
statistics but draws other samples: its 30 samples now give -1.22 to
+1.51 degrees, where the per-finger netlist gave -1.41 to +1.39.

The lo bench at typical gives 2449.12 MHz, 17.39 mA and 1208 mVpp on the
merged netlist in 39 s, and 2449.11 MHz, 17.39 mA and 1208 mVpp on
Magic's in about 4 minutes (signoff sim, one thread each, while other
runs shared the machine). Every figure of the CI run that the previous
record holds agrees with it within its printed digits, except the quad
bench's samples and the pnoise bench's KVCO at fast_cold (-414.9 against
-417.2 MHz/V).

Table 24 gives the CI run on the merged netlists, each bench as the wall
time of its runs summed from the run folders' file times. The whole
.ci/run took 41.9 minutes of wall time on 8 cores (make lo and the tests
about 4 minutes, signoff/raglo.toml 36.6 minutes, the three drawn cells'
configurations about 3.5 minutes), with three other workers' block
simulations sharing the machine. The settle bench, a single run of 24.3
minutes that started nine minutes into the run, sets the wall time of
signoff/raglo.toml, and the rest of its benches had ended within 13
minutes.

================== ==== ================
Bench              Runs Wall minutes
================== ==== ================
tank_fine          32   99.7
range              32   49.6
model              14   34.1
quad               30   27.1
settle             1    24.3
startup            4    16.5
trim               4    14.5
flow               1    9.6
pnoise             4    8.8
pushing            1    4.7
lo                 4    3.2
divider_op         4    2.0
buffer_op, others  13   1.8
================== ==== ================

The three faults of signoff/raglo.toml failed in that run. vco_tail_open
patched the core's schematic alone, so the merged netlist no longer
matched it and the run stopped before it could simulate. It now patches
the schematic and the core's layout script alike, and its build runs make
extracted. tank_bit3_on_band2 left the band3 port on no device, and the
tank's layout script stopped on a port with no trunk. The patch now also
draws the band3 pin on a stub of its own, joined to nothing, as the slip
would leave it. On a patched copy the lo bench at typical gave no
frequency, and the trim bench at typical kept code 12 with an error of
-54.0 MHz (signoff sim). A run of signoff run --only faults timed out
after 60 minutes on its clean reference runs, on a machine loaded with
other work, and judged nothing. The second whole .ci/run (section 33)
caught all three faults.


31 Crossed corners with the drawn VCO
=====================================

make crossings was rerun on the design with the tank, core and divider
drawn and merged (doc/results/crossings.txt). Every swing, start-up,
quadrature and divider row holds at the six crossings, but band_high
misses at the two that join -20 C with 1.32 V. Table 25 gives the range
bench at the crossings, with the code found at 27 C and 1.2 V on the
corner's process.

==================================== ==== ========= ========= =========
Corner                               Code f(0.2 V)  f(1.0 V)  Swing I
==================================== ==== ========= ========= =========
ss, fast passives, -20 C, 1.08 V     14   2533.8    2379.6    1006 mVpp
ss, fast passives, 85 C, 1.08 V      14   2539.0    2385.7    817 mVpp
ss, slow passives, -20 C, 1.32 V     11   2454.2    2326.1    1282 mVpp
tt, 85 C, 1.08 V                     8    2553.2    2394.9    1010 mVpp
ff, 85 C, 1.08 V                     5    2560.4    2404.8    1027 mVpp
ff, slow passives, -20 C, 1.32 V     4    2479.8    2335.6    1356 mVpp
==================================== ==== ========= ========= =========

At slow MOS, slow passives, -20 C and 1.32 V the code kept at 27 C and
1.2 V sits at 2435.0 MHz there, and the output at 0.6 V falls to 2402.8 MHz
once the part is cold and at the high supply, 20 MHz of it from the
supply's pushing of -170 MHz/V. The band then spans 128 MHz, against about
210 MHz in the second cut at the same corner, because the re-centring for
the fine pair cut the main varactor from 108 to 72 um and its series MIM
from 3.75 to 2.5 pF (section 26), and the large swing at 1.32 V flattens
the tuning curve further. The upper half-span of 51 MHz falls 30 MHz short.
Meeting band_high there needs about 30 MHz more reach at the low end of the
tuning range, from a larger main varactor share or from less supply
pushing, while keeping band_low, the reach rows and the phase noise at
slow_hot, which is 1 dB from the stretch limit. That redesign of the tank
was not made in this cut, and the miss stood in signoff/pending as
crossing_band_high until the repair of section 34, which lowered the
pushing instead.

The other misses in the record are rows that the crossings do not judge:
lo_typical is taken at typical only, inductor_q_27c and inductor_q_85c
belong to 27 C and 85 C at typical and slow_hot, and core_capacitance
holds the core's budget at the slow corners where it was sized (752 fF at
fast MOS with slow passives, -20 C and 1.32 V).


32 Synthesizer loop, first cut
==============================

The loop of plan section 9 is built at first cut around the macro, with
its own configuration signoff/synth.toml. Its analog cells are schematics
judged by block benches at the four corners. Its logic runs in Icarus and
goes through the stock flow as one top, raglo_synth_logic, which holds
raglo_trim, raglo_synth_ctl, raglo_sdm and mmd_back.

32.1 Phase detector, pump, filter and slow path
-----------------------------------------------

The phase detector is two static edge flops reset through a six-stage
long-channel delay, which gives 1.6 to 3.6 ns of overlap, so up and dn
both reach 99.5% of the pump's current or more at every corner. The pump
steers 38 to 47 uA over vfine 0.3 to 0.9 V and the corners. A replica
branch with its own amplifier sets the up source equal to dn at the
output's voltage, and a five-transistor buffer holds the idle branch at
the output. The filter is C1 6.21 pF, R2 46.9 kOhm and C2 211.2 pF, then
R3 114 kOhm and C3 2.0 pF onto vfine, about 220 pF in all. The slow path
is a weak-inversion OTA of 0.13 uA driving 100 pF of MIM, so its
capacitance does not move with vtune.

The slow path has a fast gear for the lock. While gear is high, an nMOS
switch of 2/0.5 um joins a second tail of six units of the first to the
pair, and the pair stays in weak inversion, so gm and the largest currents
into vtune both rise about sixfold. The switch sits on the tail's side,
away from vtune, so the locked gear keeps its capacitance, noise and
offset. Its leakage when off raises the locked gear's f_int by 0.2% at
typical and 0.7% at slow_hot, and coarse_zero stays at 2.07 kHz or less.

On the same gear the pump and the filter widen the whole loop. Eight more
units of each pump source (MNW beside MN, MPW beside MP) and of the offset
sink (MOFFW) share the sources' drains and are switched at their gates:
ibw follows ib and vbpw follows vbp through small pass switches, and each
is held at its rail in the locked gear. The drains, and so the output,
never see a switch, and MPW loads the replica loop only while gear is high.
MOFFW has L = 2.1 um, so the offset sink grows by the pump's own ratio and
the static phase of lock, about 2.7 ns, is the same in both gears. In the
filter a transmission gate across two thirds of R2 and another across two
thirds of R3 leave 16.1 and 39.2 kOhm, a ratio of 2.93, the square root of
the pump's 8.6, so the zero and both poles keep their ratios to the
crossover and the margin holds. The gates are half the size of the hold
switches and leave under 14 fC on the filter as gear falls, about 3 kHz.
The table below gives both gears of the three cells from signoff sim of
the charge_pump, loop_filter and coarse benches at each corner.

================================== ============ ============ ============ ============ ====
Figure                             typical      slow_cold    slow_hot     fast_cold    Unit
================================== ============ ============ ============ ============ ====
Pump current at 0.6 V, wide gear   370.1        332.5        339.4        392.6        uA
Pump ratio, wide to locked         8.57         8.34         8.29         8.69
Offset sink ratio                  8.72         8.79         8.71         8.72
Pump mismatch, wide, 0.3 to 0.9 V  4.8          22.3         32.1         5.2          %
Pump mismatch, locked gear         0.26         0.31         0.73         0.42         %
Replica loop margin, locked gear   101.1        110.2        99.4         101.1        deg
Charge at gear's fall, dn on       -357         -395         -535         -273         fC
Charge at gear's fall, both on     118          125          82           112          fC
Zero ratio, wide to locked         2.93         2.96         2.94         2.95
Pole ratio, wide to locked         2.93         2.97         2.95         2.95
Filter charge at gear's fall       -2.4         7.2          11.5         -13.7        fC
f_int, locked gear                 114.5        110.1        84.6         155.1        Hz
f_int, fast gear                   714          683          530          974          Hz
Largest currents, locked gear      4.49 / -5.30 4.23 / -4.63 4.16 / -5.45 4.67 / -5.37 nA
Largest currents, fast gear        31.2 / -33.6 28.8 / -29.6 30.0 / -33.2 32.3 / -34.6 nA
Follower margin, fast gear         90.8         90.7         90.9         90.6         deg
Slow path supply, fast gear        3.14         3.03         3.13         3.16         uA
================================== ============ ============ ============ ============ ====

The wide gear's mismatch is large at the slow corners only at the ends of
the output range, where the up switch carries 90 uA a finger. Its charge
at the fall is the wide current that flows while ibw discharges, about 2
ns, and ns settling to its lower current. The loop model takes the charge
with both switches on, 118 fC at typical, because gear falls on the
reference edge that raises dn while up, in lock, is already on.

The plan's b of about 20 with the third pole at 500 kHz gives 44 to 47
degrees at slow_hot, where the fine KVCO is 66.3 MHz/V and rppd runs 11%
high (scripts/loop_filter_sizing.py). The filter was therefore sized for
b = 35, 95 kHz and the third pole at 700 kHz, which gives 50.2 to 60.2
degrees over the corners by that calculation and costs about 1.5 dB of the
modulator's attenuation at 1 MHz.

The failures met, each in signoff sim runs of the block benches, were
these.

1. Replica fingers of another width than the pump's switches gave 1.5%
   mismatch at 0.9 V. The switches now use the replica's finger width.
2. A five-transistor replica amplifier can't pull its output below its
   tail node, which left the replica 110 mV off at 0.9 V at slow_hot and
   the mismatch at 6%. A mirrored-output amplifier replaced it.
3. The replica loop's 0.5 pF Miller capacitor gave 61% overshoot from its
   right-half-plane zero. 4 pF with a 15 kOhm nulling resistor gives 99 to
   110 degrees.
4. The buffer's step response was disturbed by the replica loop feeding
   the idle branch. Its margin is now taken from the loop gain of an AC
   run, with the replica's output held.
5. The first full-current figure took the peak and so counted injection
   spikes. It now takes the minimum over the third quarter of the pulse.
6. The slow path's 40:1 mirrors at L = 2 um sank 1.3 times what they
   sourced at nA currents. L = 8 um leaves about 9 mV of offset.
7. f_int was 175 Hz at first, which puts the slow path's zero near 2.8
   kHz at fast_cold. The OTA's tail was cut to 0.13 uA (84 to 155 Hz).
8. vset came out at 666 mV because the nMOS mirror gives 8% more at its
   higher drain voltage. RSET is 54 kOhm.
9. At slow_cold the filter bench's operating point failed on floating
   nodes held by 1 TOhm, and ngspice's fallback ignored the bench's .ic
   levels. The bench now holds those nodes through 1 GOhm and sets its
   start levels by switches that open before hold rises.
10. The hold switches bring vfine and vtune to vset within 4.7 us of a
    start from 0 V at slow_hot, while the sequencer first waited 1 us. It
    now waits 80 reference cycles (5 us) before the search.
11. The coarse bench first kept the fast gear's supply current as a
    vector, which the next analysis's plot hid, so the run printed no
    figure. Such values are now kept as control variables to the end.
12. The first wide pump switched its extra units at their drains. As gear
    fell, MNW's drain swung 0.3 V and pulled ib down 43 mV through its
    overlap capacitance, so dn fell to 27 uA for 100 ns and left 660 fC
    on the filter. The units are now switched at their gates, and ib no
    longer moves.
13. With its gates on vbp for good, MPW's 2 pF cut the replica loop's
    margin from 101 to 76 degrees. Its gate now joins vbp only while gear
    is high, which gives the locked gear its old margin back.
14. A wide pump with the offset sink left alone moves the static phase of
    lock from about 0.3 to 2.7 ns as gear falls, some 30 rad at the
    output, which the locked loop takes 20 us or more to settle. The
    offset sink now grows with the pump.
15. With R2 alone lowered, the third pole at 650 kHz stood within 2.5
    times the wide crossover, and the lock runs gave 43 to 47 degrees and
    51 to 79 us from below. R3 now falls with R2, which keeps 57.8 degrees
    at typical.
16. Keeping the twelve-unit fast tail with the wide pump stops a vtune
    ramp of up to 140 kHz per microsecond as gear falls, against 11 in
    the locked gear, and the locked loop's slow mode then needs 20 us or
    more. Six units, together with the 360-cycle gear, gave the shortest
    worst case in lock runs on the typical run's parameters (section
    32.3).

32.2 Logic
----------

raglo_trim gained a target count input, which the production trim ties to
610 (flow top raglo_trim_production) and the loop sets to round(f_out / 4
MHz), and a trim_limit output, set when the kept code is 0 or 15 and the
target lies beyond it. mmd_back holds cells 2 to 6 of the 2/3 chain on
clk_out, each cell's own clock standing as a registered tick, and loads
its ratio six clk_out edges after each output edge. raglo_sdm is a MASH
1-1-1 on 16 bits whose dither, four LSBs into the second stage from a
balanced sequence of period 2^16, keeps the mean exact over every 2^16
cycles for even n_frac (every 2 MHz channel).

The failures met were these.

1. The first flow had -0.41 to -0.59 ns of setup slack at 750 MHz, from
   the tick chain through cells 2 to 5 and the lock detector's run
   counter. Both are now registered, and the slack is +0.033 ns.
2. A one-LSB dither into stage 1 or 2 left errors of 1 to 3 LSB in the
   mean over 2^16 cycles, and a dither into stage 3 kept the mean but did
   not whiten the noise (slopes of 40 to 86 dB per decade). This was found
   in a Python model before the RTL was written.
3. The divider's bench lost clock pulses shorter than its inertial delays,
   and its reset never took hold because the front model started unknown.
   It now uses transport delays and holds rst_n low from time 0.
4. The division cycle that holds a mode change is 134 or 54 input periods
   long, so the sequencer opens hold four reference cycles after it.
5. The first check of gear's length counted 238 cycles in the case that
   reaches its lock step two cycles after hold opens. The bench now times
   gear from its own edges and checks that it rose with hold's fall.

raglo_synth_ctl raises gear on the reference edge that opens hold and
drops it 360 reference cycles (22.5 us) later, and lock is held low until
the edge after that, so a lock is only reported in the locked gear. gear
is low at reset, in the search and after a kick that drops lock. The
loop's SPICE level takes gear as a port of raglo_synth and passes it to
the pump, the filter and the slow path, and synth_agree, which starts from
the locked state, ties it low.
With the 360-cycle count the logic bench passes with 0 failures and the
flow routes with no violation and 0.038 ns of setup slack at the slow
corner (signoff sim of synth_logic and synth_flow).

32.3 Loop model
---------------

synth_model takes its parameters at its own corner from block runs of the
pump, detector, filter and slow path and from runs of the macro alone
(doc/synth_model.rst gives its equations and table). Its first cut misses
four of the loop's rows at typical, which stand in signoff/pending with
their figures. The pump's noise sets most of them. Its up switch conducts
for 4.9 ns a cycle, 2.4 ns of reset overlap and 2.6 ns to carry the 1.77 uA
offset sink, and its sources carry 74 pA/sqrt(Hz) at 10 kHz, which gives
-77.9 dBc/Hz at 50 kHz and 4.3 of the 5.5 degrees rms. The macro's
gate-return level adds -79.9 dBc/Hz at 50 kHz in the loop. The lock from
14.6 MHz below the channel needs the slow path to slew vtune, because the
fine path reaches only 14.9 MHz even at vfine 0.1 V, so it takes 100 us at
typical and about 450 us at slow_cold.

The loop's wide gear (section 32.1) shortens the lock. For 360 reference
cycles after the closing the pump runs at 8.6 times its current, R2 and
R3 at a third and the slow path about six times faster, and the loop keeps
57.8 degrees or more at vfine 0.3 to 0.9 V in that gear. It gives 48.3 us
at typical for the worst of 2412 and 2484 MHz (42.5 to 43.1 us from above,
47.8 to 48.4 us from below), against 57.9 us with the slow path's gear
alone (signoff sim of synth_model at typical). The phase margin, noise and
spur rows of the locked gear move by 0.04 dB or degree or less, from the
wide units' leakage in the locked gear (1.4 nA at typical, 4.5 nA at
slow_hot, against the 1.77 uA offset sink). The lock row stays open.

From above, the wide loop settles within about 16 us, and what remains
after gear falls is the step of the slow path's ramp: it stops a vtune
ramp of about 65 kHz per microsecond, against 11 in the locked gear, and
the locked loop's slow mode near the R2-C2 zero, about 8 us, takes some
20 us to bring the 540 kHz dip that follows within 10 kHz. From below, the fine path must reach 14.6 of
its 14.9 MHz, where its slope is a fifth of that at vset. The loop
overshoots into the flat end of the curve, vfine falls to 0.04 V and cp
to 0.1 V, where the wide pump's dn current has fallen to 57% and its up
current to 77% of their values at 0.6 V, and the loop stays there for
about 12 us before it swings back. It is still moving
when gear falls. The figure from below is not smooth in the gear's length
or its strengths: lock runs on the typical run's parameters gave 45 to 53
us for lengths of 280 to 440 cycles and fast tails of four to twelve
units. The table below gives the lock at every corner from signoff sim of
synth_model (typical and fast_cold alone, the slow corners side by side),
with the figures of the slow path's gear alone from the runs before this
change.

================================ ============= =============== ============= ============= ====
Figure                           typical       slow_cold       slow_hot      fast_cold     Unit
================================ ============= =============== ============= ============= ====
Lock, worst of 2412 and 2484 MHz 48.31         351.69          74.31         47.94         us
Lock from above, 2412 / 2484 MHz 42.50 / 42.63 50.81 / 51.00   73.94 / 74.31 36.13 / 36.06 us
Lock from below, 2412 / 2484 MHz 47.81 / 48.31 351.25 / 351.69 50.44 / 51.94 47.75 / 47.94 us
Slow path's gear alone, worst    57.94         302.38          55.31         59.31         us
Wide gear margin, worst          57.84         53.07           50.68         57.47         deg
================================ ============= =============== ============= ============= ====

At the slow corners the residual, 16.3 and 16.5 MHz, is larger than the
fine path's reach on one side. At slow_hot from above, vfine and cp stay
at the top, where the wide pump's up current falls, the phase error slips
for the whole gear, and gear falls with the loop 2.5 MHz off. At
slow_cold from below, vfine stays pinned until the locked slow path has
moved vtune, 350 us. Both worsen against the twelve-unit slow path, which
covered more of the excess within the gear.

Lock runs on the typical run's parameters show where the rest lies at
2484 MHz. Ending the slow path's fast gear 120 cycles before the pump's
and the filter's, as a second gear output would, brings the lock from
above to 32.2 us but leaves 48.1 us from below. A residual of 10 MHz in
place of 14.6 MHz still takes 40.9 us from below. What remains is the
locked loop's own settling after gear falls, set by the R2-C2 zero at 16
kHz, which the locked gear's margin and noise rows hold where it is.

The failures met while building the model were these.

1. The bench's pattern for the lo deck's main run also matched its 5 ns
   pre-run, so the first run exited with an error. It now matches the main
   run's line exactly.
2. A flat-plus-1/f fit of the gate-return FM noise from two points could
   not hold, because that noise is 1/f below the level's 40 kHz low-pass
   and about 1/f^2 above it. The model interpolates five points from 1 kHz
   to 10 MHz on log-log axes.
3. The residual of the search exceeds the fine path's reach, so the lock
   model drove vfine to 0.13 and 1.07 V, beyond its measured curve, with
   the pump's current held at its 0.6 V value. Runs at vfine 0.1 and 1.0 V
   and the pump's currents over 0 to 1 V now cover that range.
4. Counting the pump's whole noise density at its switch's duty d put the
   in-band noise about 11 dB high. Slow noise passes only the window's
   mean, so it counts with d squared, and only the wideband part folds
   with d (1 - d).
5. The model's lock detector paired edges by absolute count and never
   recovered after slipped cycles. It now pairs edges as they come and
   clears the pairing on a miss, as raglo_synth_ctl does.
6. A first gear of seven units (7.0 times f_int) held for 320 cycles
   cut the lock from below only to 61 us, and holding it for 480 or 640
   cycles made the lock from above slower, 55 to 65 us. With vfine still
   far from vset when gear falls, the slow path stops a ramp of up to
   90 kHz per microsecond at once, and the loop's slow mode takes about
   25 us to bring the error within 10 kHz. Lengths of 80 to 400 cycles
   and gm ratios of 7 to 14 were tried in lock runs on the typical run's
   parameters, and twelve units for 240 cycles gave the shortest worst
   case with the fast gear's margin at 45 degrees or more. A second pair
   with source degeneration, modelled as 40 to 160 times the current at
   10 to 14 times gm, still gave 40.9 to 45.4 us on its worse side, so it
   was not built.
7. Lock runs with the wide gear scaled ideally from the typical run (pump
   and offset sink both 8.6 times, up equal to dn, R2 and R3 at a third)
   gave 39.9 us for 360 cycles and a six-unit slow path. With the block
   decks' own gear-high figures, 4.6% between the wide up and dn and an
   offset ratio 1.8% above the pump's, the same gear gives 48.3 us,
   because the state of the loop when gear falls from below moves with
   them. The gear's length and the slow path's units were then checked
   on the typical run's own parameters.

32.4 MMD front end and retime
-----------------------------

mmd_front takes fb_p/fb_n through a CML clock amplifier, coupled through
101 fF onto a replica bias, into cell 0, whose four latches have their
tails switched by that clock as in the macro's divider. Cell 1 has
current-source tails and a clock shifted 150 mV down from q0, and a
tail-less mirror converter with two inverters gives clk_out. Each gate of
a 2/3 cell is one transistor on a latch's track node, twice the data
device's width, which forces the output low. retime is a static
master-slave flop of transmission gates with one local clock inverter.

The failures met, each in signoff sim runs of the front's and the flop's
benches, were these.

1. The bias diode was drawn on an inner net instead of ib, so every tail
   was off.
2. fb and q0 were coupled at vdd - 0.15 V, which put the clock pairs in
   triode with both halves on, and cell 1 sat near balance. The clocks are
   shifted down.
3. Without noise the latches stayed at balance in simulation; the bench
   starts them from held states (.ic) and shows that their bias does not
   drift.
4. Series-gated AND gates needed three stacked levels at 1.08 V and their
   lower pair leaked. The force-low transistor on the track node replaced
   them.
5. An earlier mod gate held its state while mod was low, which stopped the
   chain for p0 = 1 when mod fell just after capture. A latch-level model
   of the chain showed it; the synchronous force fixed it.
6. The converter, driven by 0.3 V, reached only 0.78 V with 360 to 420 ps
   of delay. q1's swing is now 0.5 V, and the converter swings 0.05 to
   1.09 V.
7. fb coupled straight onto cell 0's clock brought only 0.2 V to the clock
   gates at slow_hot, and swallows failed. The clock amplifier was added.
8. Three-level stacks failed at 3 to 3.3 GHz at slow_hot with wire loads,
   even at twice the current. Cell 0 was rebuilt with switched tails.
9. The bench changed p asynchronously and tore a division cycle. p and
   mod_in now change through flops on clk_out.
10. The coupled clock bias moved 4.6 mV inside the measured window. Its
    resistor is 10 kOhm and the bench waits 5 ns, and the drift is under
    1.5 mV.
11. Two local clock inverters gave 202 ps clock-to-q and +51 ps hold in the
    retime flop; one inverter and larger gates give 132 ps and -15 ps.

The front's output edge moves by 6 to 14 ps with the ratio. When cell 0
swallows, one low phase of q0 lasts two input periods, so cell 1's latch
settles further and q1's edge shifts. Bleed currents did not remove it and
a faster latch made it worse. The front drew 1.1 to 1.6 mA at first cut,
and 1.3 to 1.8 mA since the change of section 32.7, under half of the
loop's 4 mA budget.

32.5 Bias and the whole loop
----------------------------

synth_bias takes the synthesizer's one ibias input, 100 uA, into a mirror
of ten 10 uA units with self-cascoded outputs, and gives the macro its
100 uA and the pump, filter, slow path and MMD front their 10, 10, 2 and
20 uA. Its bench loads each output with the block it feeds. At slow_cold
the transient's operating point of that loaded network did not converge
in the first CI run of signoff/synth.toml. 1 TOhm from every node to
ground (.option rshunt), under 1 pA at the supply, lets it; every output
then lies within 2.5% of its value at every corner.

raglo_synth (spice/raglo_synth.spice) joins the macro, synth_bias and the
loop's analog cells, with the logic's nets as ports. make cosim compiles
mmd_back and raglo_sdm behind one wrapper for ngspice's d_cosim with
ngspice's own Verilator script. That script names the library after its
first argument ending in .v and wrote one called '.so' otherwise, so the
wrapper is passed through a .v link. make synth-agree runs the whole loop
on transistors at typical from a locked state, outside CI, and writes each
cycle's pump charge, phase error and VCO phase increment. The same bench
runs the loop model's block and macro runs beside it and then the model's
per-cycle run (the loop model's description, section 7) from the
transistor run's state half a period before the first periodic reference
edge, with the ratios that its divider used. The model's frequency is
anchored at the transistor run's open point.

At lock the pump's replica loop follows cp's ripple within every reference
cycle, and its Miller capacitor settles onto that ripple with a time
constant of about 150 ns, away from its operating point. In scratch runs
of synth_bias with the detector, pump, filter and slow path alone at
typical (schematics, fb leading by the offset sink's static phase), the
pump's current over the lead, up switch less offset sink, was 39.0 uA in
the first pulse and 39.5 uA after 1 us, while synth_bias's outputs did not
move and the idle branch followed cp within 10 ns. The bench therefore first runs that
network alone through 16 periodic cycles with C2 held at vset
(benches/synth_agree_pump.sp), and checks that the pulse current moves by
0.1% or less over the last three. The closed run then starts cp and every
node of the pump from that run's state 20 ns before a reference edge,
which is about where its own first reference edge comes.

The last recorded run (make synth-agree, typical,
doc/results/synth_agree.txt) stopped 19.09 ns into its closed run, at the
first reference edge, with 'timestep too small' on the branch of vddb. Its
pump run took about 7 minutes on one core, and its pulse current moved by
0.014% over the last three cycles, at 39.62 uA. The open run found 2452.24
MHz at vset, 10.24 MHz above the channel, as the run before it, and the
closed run started from vtune 0.6349 V with cp 9.8 mV below vset. Up to
the stop, the up switch carried 41.33 uA in the first start pulse, flat
within 0.02 uA, at the pump run's level. No cycle of the window was
reached, so the comparison is not shown. Both recorded runs took the pump
and filter before their wide gear (section 32.1). Since it landed the
bench's decks tie gear low, and the bench has not run again.

Table 26 therefore still gives the six cycles of the first run's waveform,
started from the pump's operating point, read again by the bench's
scripts with the divider check repaired and the 1% check left out, beside
the model's per-cycle run from the same state. The transistor columns are
the extracted macro with the loop cells as schematics and the logic by
d_cosim, and the model columns take their parameters from the same run's
block runs at typical.

===== ===== ================ ================ ================ ================ ============= =============
Cycle Ratio Charge, trans.   Charge, model    Phase, trans.    Phase, model     VCO, trans.   VCO, model
                (fC)             (fC)             (ps)             (ps)             (ps)          (ps)
===== ===== ================ ================ ================ ================ ============= =============
1     152   -23.22           -8.82            -2365.3          -2362.4          -0.58         -0.31
2     152   -12.17           1.43             -2612.4          -2603.7          -0.54         0.05
3     154   -0.56            11.79            -2859.6          -2845.3          -0.44         -0.07
4     152   -22.26           -13.05           -2287.7          -2267.7          -0.02         -0.06
5     152   -12.84           -2.64            -2535.3          -2509.2          0.72          0.19
6     153   -2.28            7.74             -2783.7          -2751.0          1.21          0.17
===== ===== ================ ================ ================ ================ ============= =============

The phase errors agree within 33 ps and the VCO increments within 1.04 ps,
against a tolerance of 1.72 ps. The charges do not: the transistors sink
9 to 14 fC more in every cycle, 14.40 fC at most against the row's 5 fC
and the 6.73 fC that the model's stated accuracy gives. Part of that is
the unsettled start, which the first three cycles show as 12 to 14 fC
against 9 to 10 fC in the last three. Of the rest, part lies in the
model, whose pump currents are those of the synth_pump block run, with its output
held at 0.6 V by a source and an ideal 10 uA bias: 43.18 uA up, 43.12 uA
dn and a 1.774 uA offset sink. In the last run's first start pulse the up
switch carried 41.33 uA and the offset sink 1.729 uA, with synth_bias and
cp's ripple, and the pump run above gives the same 41.3 uA at lock. The
up current is therefore 1.85 uA (4.3%) low over the lead of about 2.6 ns
and, if synth_bias lowers dn by the sink's 2.5%, about 0.8 uA low against
dn over the 2.4 ns reset overlap, while the weaker sink gives back 2.8 fC
a cycle. Together that is about 4 fC a cycle in the model's favour. The
other 5 to 6 fC are not resolved by that waveform, which held no dn pulse
of the window. The overlap is the next suspect, because the model takes it
from the synth_pfd run with inverter pairs on both inputs, where the loop
takes fb from retime. The bench now writes the up, dn and offset-sink
currents apart, so that the next run separates them. The model's
parameters come from block runs only and are not fitted to the loop, and
the row keeps its 5 fC.

The failures met were these.

1. The bench read each division's ratio just after the feedback edge that
   starts it, and stopped: the divider divided 152, 152, 154, 152, 152,
   153 where it expected 152, 154, 152, 152, 153, 154. mmd_back loads the
   ratio given at one edge for the division after the next, as mmd_tb
   checks, so the bench now reads each ratio just before the division's
   first edge.
2. The pump's up switch carried 39.3 uA in the first periodic pulse and
   40.4 uA in the last (2.5%), because the bench started the pump from its
   operating point with cp held, away from the state that its replica
   loop reaches under cp's ripple. The bench now checks that the current
   of the switch held on by the lead moves by 1% or less over the window,
   and prints no figure otherwise. It starts every node of the pump from
   the pump run's state at lock, as above.
3. In a scratch run, vbp alone started at its level at lock, with the
   replica amplifier's other nodes at their operating point, drove the
   amplifier to its rail: the up switch carried 55.7 uA in the first
   pulse and took 300 ns to come back. Every node of the pump is therefore
   started from the same state.
4. The repaired run stopped at the first reference edge with 'timestep too
   small', as above. A copy of its deck, cut at 19.4 ns, stops at the same
   19.094 ns, and so does one with 1 TOhm from every node to ground, on
   vddlo's branch instead. The closed run alone, in a fresh ngspice with
   the same parameters as the run printed them, passes that edge (scratch
   runs at typical). What the first and open runs leave in the session
   across its reset is therefore the cause, and the repair is to run the
   closed run in an ngspice of its own. That repair is not made yet, and the bench has
   not run again.

32.6 Planted faults of the loop
-------------------------------

The pump's replica drawn at the up source's full width sets up to a
quarter of dn, and cp_match reads 119.6 to 119.8% at every corner. The same
patch was first also meant to move the model's spur. It does not: the
model's detector run finds no full current and the bench stops, so
reference_spur reads no value, which the CI run counted as an error and
not as a catch. That entry stays as a listed miss in signoff/pending. The
pump's offset sink drawn 4 um wide instead of 1 um sinks 8.4 uA, keeps the
up switch on for 14.5 ns a cycle and moves the model's spur from -69.2 to
-56.2 dBc at typical (signoff sim of synth_model on a patched copy), which
reference_spur catches. The modulator's second stage fed from the third's
residue gives a noise slope of 20.0 dB per decade and a mean error of one
LSB (sdm bench).

32.7 Crossed corners
--------------------

make synth-crossings runs the shortest bench of every analog block of the
loop (pfd, charge_pump, loop_filter, coarse, mmd_front, retime and
synth_bias) at the six crossed corners of section 16, two runs at a time,
and keeps the output in doc/results/synth_crossings.txt. The loop's cells,
and the macro's fb_buffer and bias cell that drive the MMD front, are
schematics. The six corners are written once, in
benches/crossed_corners.toml, which the macro's and the loop's crossing
configurations both include. The first run found misses in three blocks.
The MMD front was repaired. The second run found the repair's clock bias
drifting too far at one corner, and the third the bias block's bench
stopped by the next step (failure 2). The recorded run is the fourth, on
the front as it now stands. In it the detector, pump, retime flop, bias
block and MMD front meet every row at all six corners, and the filter meets
every row but lf_vset (540 to 660 mV). Table 27 gives the misses, the MMD
front's from the first run and the others from the recorded run.

==================================== ========= ================= ==================
Corner                               vset      Slow path         MMD front, first
==================================== ========= ================= ==================
ss, fast passives, -20 C, 1.08 V     495.6 mV  met               met
ss, fast passives, 85 C, 1.08 V      512.5 mV  met               no output edge
ss, slow passives, -20 C, 1.32 V     660.9 mV  met               met
tt, 85 C, 1.08 V                     589.3 mV  met               met
ff, fast passives, 85 C, 1.08 V      556.6 mV  wrong sign        wrong ratios
ff, slow passives, -20 C, 1.32 V     707.6 mV  met               met
==================================== ========= ================= ==================

The failures met were these.

1. The MMD front stopped at 85 C and 1.08 V with fast passives. With slow
   MOS clk_out gave no edge at 3 or 2.4 GHz, and with fast MOS the ratio
   of 5 read 3.78 to 12.10 input periods at 3 GHz. rppd at bcs is 18%
   below its value at slow_hot, so the clock amplifier's gain and cell 0's
   latch swings fell with it (a0 swung 0.09 V with slow MOS), while the
   replica bias left ck0 at 0.60 V with slow MOS and 0.50 V with fast MOS,
   too little overdrive for the switched tails. M8 is now 0.8 um instead
   of 1.2 um, which lifts ck0 by about 50 mV, and the loads of the clock
   amplifier (R1, R2) and of cell 0's a0 and q0 latches (R5 to R8) are 15%
   longer. M8 alone repaired the fast MOS case, but with slow MOS cell 0
   then divided by 4 and missed its swallows (the ratio of 5 read up to
   21). A lower ck0 (M8 at 2.4 um) stopped the front at slow_hot too, and
   M8 at 0.6 um or a wider s0 latch stopped every swallow of cell 0.
2. With the higher ck0 level and larger cell-0 swings, the coupled clock
   bias moved 2.10 mV over the run with fast MOS, slow passives, -20 C and
   1.32 V (second run), against 2. It settles through R3 and R4, which are
   now 7.0 kOhm instead of 10 kOhm, and the high-pass corner with the
   coupling MIM moves from about 160 to 230 MHz. 5.0 kOhm left more margin
   (1.65 mV at most over the crossings, third run) but stopped the
   transient's operating point in synth_bias's bench, which loads the bias
   block with the front, at slow_cold and at both crossings with slow MOS
   at -20 C. The drift is now 1.89 mV at most over the crossings (recorded
   run), with fast MOS, slow passives, -20 C and 1.32 V, and 1.67 mV over
   the four corners. After both changes the front's and the bias block's
   benches meet every row at the four corners (signoff sim of
   signoff/synth.toml on the schematic) and at the six crossings. The front
   draws 1530 uA at 3 GHz and typical instead of 1354, and 1252 to 1819 uA
   over the four corners. Its output edge moves with the ratio by up to 29
   ps at 3 GHz with slow MOS, fast passives, 85 C and 1.08 V, against 6 to
   14 ps at the four corners.
3. vset misses at four crossings. It is 10 uA into one rppd of 54 kOhm
   through two mirrors, and the kit's rppd spans 286/234, exactly the
   row's 660/540, between wcs and bcs, with 1.8% more from -20 to 85 C.
   The resistor read 48.3 to 60.2 kOhm over the ten corners, and the nMOS
   mirror's ratio 1.02 to 1.15, rising with its drain voltage at high
   supply and fast MOS (operating points of the vset branch alone on the
   schematic). At the locked corners the slow resistor comes with the low
   supply and the fast one with the high supply, so the mirror offsets the
   resistor, but the crossings pair them the other way. A constant current
   can't meet the row at every corner, so no change of the filter's sizes
   can. A bias current that tracks rppd is needed, and the miss stands
   open in signoff/pending as synth_crossing_vset.
4. The slow path's bench prints no figure with fast MOS, fast passives, 85
   C and 1.08 V, because its direction check fails. With vfine 50 mV
   above vset the integrator still sinks 0.09 nA, where it sources 2.45 nA
   at typical. Its output mirror's nMOS diode (1 um by 8 um) carries 0.95
   nA at only 14 mV, under kT/q, so it conducts a fraction of its
   saturated current while the output copy, at 0.6 V, sinks 3.65 nA
   against 3.56 nA from the pMOS side (operating point on the schematic).
   The mirror needs its diode well above 4 kT/q, for example from a
   narrower and shorter nMOS pair, whose higher threshold lifts it. The
   cell was not changed in this cut, and the miss stands in signoff/pending
   as synth_crossing_coarse. These runs took the slow path before its fast
   gear (section 32.1) was added. A rerun of make synth-crossings on the
   gear circuits was stopped before it ended. Its run log for the slow path
   at this corner prints figures, with coarse_swing at -439% against at
   least 50%, so the miss remains.

33 CPU time with the loop
=========================

A whole .ci/run in a fresh clone with signoff/synth.toml added took 59.7
minutes of wall time on 8 cores, with the five configurations side by side
and a 45 CPU-minute whole-loop run of make synth-agree sharing the machine.
signoff/raglo.toml took 50.3 minutes for its rows and 7.9 for its faults.
Its settle bench, a single run of about 26 minutes, started only 28
minutes into the run, because the loop's benches held the cores first, and
it set the wall time. signoff/synth.toml took 30.4 minutes for its rows and
4.7 for its faults. Table 28 gives its benches, each as the wall time of
its runs summed from the run folders' file times, on a machine loaded to
about twenty runs at once.

================== ==== ================
Bench              Runs Wall minutes
================== ==== ================
synth_model        11   46.6
mmd_front          4    39.0
synth_flow         1    24.6
pfd                4    17.0
retime             4    6.2
synth_bias         4    3.4
loop_filter        4    3.1
synth_logic        1    1.4
others             9    1.1
================== ==== ================

After the repairs of sections 32.5 and 32.6, signoff run of
signoff/synth.toml alone in a fresh clone took 21.2 minutes and ended
SIGNOFF OPEN, every failure being one of its pending rows. The whole
.ci/run was not repeated on that commit. The run misses the 30-minute aim
by about half. The settle bench started
first would end the macro's run near 40 minutes, and the MMD front's bench,
whose four runs of about 2.5 CPU-minutes each read high here from the
load, is the next to shorten.

The next whole .ci/run, on the commit that shared the logic benches' check
task, failed after 54.7 minutes. A repeat in a fresh clone showed why: the
MMD front's four runs, about 2.5 CPU-minutes each alone, were stopped at
their 10-minute time-out while the five configurations shared the cores
at a load of 20 to 27, and the tank's own bench took 26.6 of its 30
minutes. Every configuration now sets patience = 3, which triples each
time-out, and the front's bench allows 20 minutes before that.

The settle bench's transient noise sets a breakpoint every 10 ps. A copy
that started the VCO and the divider with one 20 uA, 200 ps kick each
instead ran three times faster, but it put the output at 2442.8 MHz at
slow_hot, 65 MHz below the lo bench's 2508.2 MHz at the same corner (both
signoff sim). Without the breakpoints the steps grow to the 10 ps limit,
where the integration's phase error is about 2.6% of a 200 ps period. The
noise stays, and with it the run's 26 minutes.

The whole .ci/run on the commit that added the loop's two gears, its
crossed corners and the per-cycle comparison (a418f74), in a fresh clone
with an empty HOME, passed in 105.3 minutes of wall time on 8 cores:
signoff/raglo.toml and signoff/synth.toml ended SIGNOFF OPEN on their
pending rows, and the three drawn cells SIGNOFF PASS. The macro's rows took
96.3 minutes. Its settle bench, the last of them to start because own
rows run after the specification's, started 55 minutes into the run and
took 44 minutes. signoff/synth.toml took 63.9 minutes for its rows, of
which the loop logic's flow took over 40, and 11.6 for its faults. Two
scratch copies of the whole loop shared the machine for about its first
quarter hour, and a make synth-crossings run, stopped unfinished, from 24 to 65
minutes. The run misses the 30-minute aim by more than half.

34 Band top with every code that the search can keep
=====================================================

raglo_trim counts f_out / 4 MHz, and fb_div's phase against its window
moves each count by one, so where a code's count sits near a decision the
search can keep either of two codes. The range bench picked the code
nearest 2442 MHz by frequency, which at typical held code 8 (2449.1 MHz at
27 C and 1.2 V) where the search keeps code 9 (2433.2 MHz) at every phase,
and at fast_cold held code 5 where the search can also keep code 6. The
bench now follows the search over every count that each window can
return, holds every code that it can keep, and judges the band on the
worst of them. At fast_cold code 6 reaches 2474.8 MHz at 0.2 V, and
band_high is missed at a locked corner (signoff sim of the range bench).
make crossings gained the six crossings of supply and temperature with
typical, slow and fast transistors that it did not run.

The band top missed at 1.32 V, where the part is cold or its MOS slow and
the held code sits below 2440 MHz. From 1.08 to 1.32 V the output at 0.6 V
fell by about 50 MHz at -20 C (typical MOS, code 9: 2452.5 to 2403.9 MHz),
about 200 MHz/V, and the larger swing flattened the upper half of the curve
from 75.5 to 60.6 MHz. The search leaves the held code up to half a band
step and a count below 2440 MHz. The first four attempts changed the tank
alone, each in scratch ngspice runs of the lo deck at every locked corner
and every crossing, with the merged extracted cells and the devices resized
in place. Table 29 gives the worst figures of each over the sixteen
conditions.

1. The main pair at 1.5 times its size (108/0.45 um behind 3.78 pF), the
   fine pair at 1.07 times, a 1.30 nH inductor to re-centre the band and
   the return level lowered to about 0.14 V (RR at 47 Ohm). Every band
   row held at every condition. The smaller inductor lowers Rp from 430
   to 400 Ohm, and twice 2 / Rp becomes 10.0 mS, above the core's 9.40 mS
   at slow_cold (core_op, signoff sim). Widening the core to meet it adds
   about 7% to its 675 fF a side at slow_cold, beyond its 700 fF budget,
   and takes back half of the room that the smaller inductor made.
2. The return level alone lowered to about 0.11 V (RR at 38 Ohm). The
   varactor's step moves toward 0.2 V, so the search keeps codes with
   fewer units on, whose tops are higher. It also adds about 30 fF a side
   at 0.6 V, and code 0 at fast_cold fell to 2466.9 MHz, below the
   reach_high row's 2472, while band_low missed with fast MOS, 85 C and
   1.08 V.
3. The return level lowered to about 0.16 V (RR at 54 Ohm). Code 0 at
   fast_cold kept 2481.0 MHz, and fast_cold's band top became 2484.3
   MHz, 0.3 MHz above the limit, but the tops at 1.32 V and -20 C stayed at
   2469.2 MHz (slow MOS), 2474.8 MHz (fast MOS, slow passives) and 2476.9
   MHz (typical MOS).
4. The return level at about 0.15 V and the series MIMs at 1.2 times their
   area, to hold band_low. The runs were stopped once code 0 at fast_cold
   gave 2474.8 MHz and typical MOS at -20 C and 1.32 V 2473.9 MHz.
5. The repair went to the cause, the supply pushing. The tail sat in
   triode at every supply, 240/0.5 as 24 copies of a 10/0.5 diode, which
   would have carried 2.4 mA in saturation, so the core's current
   followed vdd (1.08 to 1.99 mA at balance from 1.08 to 1.32 V, typical
   MOS, -20 C). A tail that saturates near the current it carries at 1.2
   V stops the swing there. Its overdrive must then be low, or it never
   leaves triode, and its conductance in triode must stay, or core_gm
   fails at the slow corners, where the tail still sits in triode at 1.08
   V. The steps, in the same scratch runs, were these.

   a. Diode 25/0.5 and tail 400/0.5 (16 copies, 1.6 mA), with the level's
      mirror MR grown with the diode to keep its 3 mA. The pushing at 0.6 V
      fell from about 200 to 94 MHz/V (typical MOS, -20 C), and code 0 at
      fast_cold rose by 50 MHz. core_gm fell to 9.31 mS at slow_cold,
      0.01 mS above its limit.
   b. The same with RR at 0.75 of its resistance. Every band row held,
      with core_gm still 0.01 mS above its limit.
   c. The enable switch, whose drop also comes off the tail's headroom,
      at three times its width, and 14 copies (1.4 mA) in 30/0.5 and
      420/0.5. core_gm is at least 9.62 mS. With RR at 0.75 the top at
      slow MOS, -20 C and 1.32 V fell 0.6 MHz short with the code that
      the search left 9.8 MHz below 2440 MHz.
   d. As c with RR at 0.70, about 45 Ohm and a level of about 0.15 V. Every
      band row holds with at least 16 MHz to spare.

========================= ========== ============ ==================
Attempt                   Lowest top Highest      Code 0 at
                          (MHz)      bottom (MHz) fast_cold (MHz)
========================= ========== ============ ==================
drawn tank, unchanged     2454.2     2404.8       2489.3
1: larger pair, 1.30 nH   2493.5     2385.8       2476.6
2: level 0.11 V           2480.7     2413.3       2466.9
3: level 0.16 V           2469.2     2402.7       2481.0
4: level 0.15 V, MIM 1.2  2473.9     not run      2474.8
5a: tail 1.6 mA           2473.1     2382.5       2539.2
5b: 5a, RR at 0.75        2486.1     2391.5       2521.6
5c: tail 1.4 mA, RR 0.75  2483.4     2399.5       2540.4
5d: 5c, RR at 0.70        2500.0     2392.3       2536.5
========================= ========== ============ ==================

Step d is the design. The core's diode is 30/0.5 (3.3 uA/um), the tail
420/0.5 in 28 fingers, and the enable switch 240/0.13. RF2 halves to 20
kOhm, so that with the tail's larger gate the second filter section keeps
its corner near 5 MHz. In the tank, MR is 900/0.5 (still thirty diodes,
3 mA) and RR 42.4/7.2 um. CK first grew to 630 fF, three times its old
value with MR's Cgd, but make settle then found the mirror's filtered gate
falling by 49.3 to 56.4 uV between its windows, against 12 uV, because CK
now over-cancelled MR's kick. Tank-only enable transients (scratch ngspice
runs of the extracted tank) gave +6.8 and +7.7 mV at typical and slow_hot
with 630 fF and -12.7 and -10.2 mV with the old 210 fF. CK is now 440 fF
(17.0 um), which leaves -2.1, +0.5, -0.5 and -4.2 mV at typical,
slow_cold, slow_hot and fast_cold, and make settle's gate moves are in
table 19. Both cells were redrawn from their scripts, with DRC and LVS
clean. On the extracted cells core_op gives core_gm 9.62 and 9.59 mS at
slow_cold and slow_hot and 676.5 and 677.9 fF a side (signoff sim).

Table 30 gives the range bench at the crossings, with every code that the
search can keep at 27 C and 1.2 V on the corner's process (make crossings,
doc/results/crossings.txt). band_high and band_low hold at all twelve. The
lowest top is 2500.2 MHz, with slow MOS and slow passives at -20 C and
1.32 V, and the highest bottom 2399.0 MHz, with fast MOS and fast passives
at 85 C and 1.08 V. Slow MOS with fast passives now needs code 15, the
last, which gives 2436.5 MHz at 27 C and 1.2 V. The run's other rows hold
where they apply.

================================== ===== ========= ========= =========
Corner                             Codes f(0.2 V)  f(1.0 V)  Swing I
================================== ===== ========= ========= =========
ss, fast passives, -20 C, 1.08 V   15    2525.8    2372.0    1003 mVpp
ss, fast passives, 85 C, 1.08 V    15    2525.5    2372.2    765 mVpp
ss, slow passives, -20 C, 1.32 V   11    2500.2    2351.5    1261 mVpp
ss, slow passives, 85 C, 1.32 V    11    2510.6    2359.7    1232 mVpp
tt, -20 C, 1.08 V                  10    2528.1    2369.6    1099 mVpp
tt, 85 C, 1.08 V                   10    2530.6    2374.6    981 mVpp
tt, -20 C, 1.32 V                  10    2504.3    2352.8    1259 mVpp
tt, 85 C, 1.32 V                   10    2516.0    2365.0    1223 mVpp
ff, fast passives, -20 C, 1.08 V   7     2548.6    2389.4    1097 mVpp
ff, fast passives, 85 C, 1.08 V    7     2553.2    2399.0    984 mVpp
ff, fast passives, 85 C, 1.32 V    7     2540.4    2389.5    1188 mVpp
ff, slow passives, -20 C, 1.32 V   5, 6  2508.2    2366.7    1332 mVpp
================================== ===== ========= ========= =========

The fine pair returns to the same level, so its curve moved with it. At
vfine 0.6 V its slope rose to 54 to 69 MHz/V, within the fine slope row,
but at 0.9 V it fell to 12 to 16 MHz/V at typical, slow_hot and fast_cold
(synth_model, signoff sim). The loop model's margins, judged at typical,
hold there at 53.8 and 49.8 degrees, but at fast_cold and vfine 0.9 V the
slow path's zero rises to 3.5 kHz and the margins fall to 42.4 and 35.2
degrees, and the lock at typical rose from 48.3 to 55.7 us, now set from
above (doc/synth_model.rst, table 4). A return for the fine pair at about
0.2 V, a tap on RR, would restore its curve, and was not built here.

The pushing bench gives -35.2 MHz/V at typical, code 8 and 0.6 V, where
it gave -170.0 with the tail in triode (signoff sim). Two rows kept less
margin than before: the quadrature error over 30 samples at typical now
reaches +1.80 degrees against 2, where it reached +1.51, and the fine
slope at slow_hot is 69.25 MHz/V against at most 70, where it was 66.27
(signoff sim of quad, CI run of tank_fine).
