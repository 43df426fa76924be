==============================
RAGLO datasheet
==============================

RAGLO is a trimmed quadrature LO macro for a 2.4 GHz ISM direct-conversion
radio on IHP SG13G2. An LC VCO runs at twice the carrier, 4824 to 4968 MHz,
and a divide-by-two of two source-coupled latches gives I and Q at 2412 to
2484 MHz into the mixers. A 4-bit switched-MIM array selects the band, and
the logic block raglo_trim finds the code at production test, which is then
fused. The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C.

1 Function
==========

The VCO's tank holds inversion-mode sg13_lv pMOS varactors in series with
MIM capacitors. Their source, drain and well are on vtune, and their gates
return through rppd to a level of about 0.15 V that the bias current sets,
so the tuning curve does not move with the supply. That level is held by a
3 mA mirror into 45 Ohm whose gate is filtered, so neither the enable step
nor the varactors' gate leakage can move it for long. A smaller pair of the
same kind on vfine gives the synthesizer loop a fine tuning input. A complementary
cross-coupled core with a pMOS tail source drives the tank, whose lumped
inductor (1.4 nH, Q of 10 at 4.9 GHz) lies outside the macro and is
attached at ind_p and ind_n. The
tail's gate is filtered by two RC sections and stays charged while en is
low, so enable only closes a switch at the tail's drain. The tail
saturates from about 1.2 V, so above that the core's current and swing,
and with them the output frequency, no longer follow the supply. The divider's
clock inputs are AC-coupled from the tank. CML buffers drive the I and Q
outputs, and a small buffer on I feeds the chip's PLL feedback divider
while a copy of it loads Q.

::

   ibias, en --> bias ----------------------------------------------+
                  |                                                 |
   vtune, vfine > tank <-- band[3:0]                                |
                  |                                                 |
   ind_p/n ====== vco_core --vco_p/n--> divider --I--+--> lo_buffer --> lo_i_p/n
                                                     +--> fb_buffer --> fb_p/n
                                                     |
                                                     +-Q-+--> lo_buffer --> lo_q_p/n
                                                         +--> fb_buffer (dummy load)

   ref_clk, fb_div, trim, band_fuse[3:0], rst_n --> raglo_trim --> band[3:0],
                                    trim_done, trim_fail, trim_code[3:0]

2 Pins
======

The analog macro raglo and the logic block raglo_trim have the pins below.
raglo_trim sits beside the macro and drives its band code.

=============================== ========== ========= ==============================================
Pin                             Block      Direction Description
=============================== ========== ========= ==============================================
vdd, vss                        raglo      supply    1.08 to 1.32 V
vtune                           raglo      in        coarse tuning voltage, 0.2 to 1.0 V
vfine                           raglo      in        fine tuning voltage, 0.3 to 0.9 V, from the loop filter; 0.6 V without the loop
ind_p, ind_n                    raglo      inout     tank terminals for the inductor, which lies outside the macro
band[3:0]                       raglo      in        band code, binary; code 15 is the lowest frequency
en                              raglo      in        enable, CMOS level, active high
ibias                           raglo      in        bias current, 100 uA sunk into the macro
lo_i_p, lo_i_n, lo_q_p, lo_q_n  raglo      out       differential I and Q; Q lags I by 90 degrees
fb_p, fb_n                      raglo      out       CML tap of I for the chip's PLL feedback divider
ref_clk                         raglo_trim in        16 MHz reference
rst_n                           raglo_trim in        asynchronous reset, active low
trim                            raglo_trim in        test mode; high runs the search
fb_div                          raglo_trim in        feedback divider output, f_out / 32, asynchronous
band_fuse[3:0]                  raglo_trim in        fused code, used while trim is low
band[3:0]                       raglo_trim out       to the macro
trim_done                       raglo_trim out       search finished
trim_fail                       raglo_trim out       with trim_done, the search failed
trim_code[3:0]                  raglo_trim out       the code to fuse
=============================== ========== ========= ==============================================

3 Operating conditions
======================

The macro is specified under the conditions below. ibias must flow for
2 us before en rises, so that the tail's filter is charged, and for 50 us
before a trim or a frequency measurement, so that the return level's
mirror gate, filtered with a time constant of 8 us, has settled. From 1 us
after en the output lies within one trim count (4 MHz) of its settled
frequency.

=========================== ===================================================
Condition                   Value
=========================== ===================================================
Supply                      1.08 to 1.32 V
Temperature                 -20 to 85 C
ibias                       100 uA, applied 2 us before en and 50 us before a trim
en                          1 us before a trim or a frequency measurement
vtune                       0.2 to 1.0 V, from a source of 10 kOhm or less
vfine                       0.3 to 0.9 V, from a source of 10 kOhm or less
Output load                 300 fF per side on each of I and Q
fb_p, fb_n load             the feedback divider's input, about 20 fF per side
ref_clk                     16 MHz
=========================== ===================================================

4 Electrical characteristics
============================

Each figure below names the run that made it. "signoff sim" is a run of
the named bench at the four corners on this design, on 22 December 2026,
with the same fixed seeds that signoff run uses, and "CI run" is the whole
.ci/run of this design in a fresh clone on the same day. In every transistor figure
the tank, the VCO core and the divider are their extracted layouts
(capacitance only, each device's fingers merged), and the buffers and the
bias block are schematics with estimated wire loads. The figures at 0.2 and 1.0 V are the worst over every
code that raglo_trim's search can keep at 27 C and 1.2 V on the corner's
process, each held at the corner's temperature and supply.

The corners are those of the specification's limits. Slow corners use the
kit's worst-case passives and fast_cold its best-case ones.

=========== ======= ====== =====
Corner      Process Supply Temp.
=========== ======= ====== =====
typical     tt      1.20 V 27 C
slow_cold   ss      1.08 V -20 C
slow_hot    ss      1.08 V 85 C
fast_cold   ff      1.32 V -20 C
=========== ======= ====== =====

The figures at each corner are in the table below. The fine range rows are
open (design notes, section 25).

=================================== ============== ======== ========= ======== ========= ====== ====================
Parameter                           Limit          typical  slow_cold slow_hot fast_cold Unit   Source
=================================== ============== ======== ========= ======== ========= ====== ====================
Codes kept by the search                           10       11        11       7                signoff sim, range
Output at 0.2 V, kept codes         2484 at least  2523.7   2527.6    2528.4   2526.9    MHz    signoff sim, range
Output at 1.0 V, kept codes         2412 at most   2369.2   2369.2    2370.0   2373.1    MHz    signoff sim, range
Output swing I, kept codes          600 at least   1179.3   1067.7    922.6    1236.8    mVpp   signoff sim, range
Output swing Q, kept codes          600 at least   1178.1   1066.6    920.4    1235.2    mVpp   signoff sim, range
Output, code 8, 0.6 V               2412 to 2484   2465.7                                MHz    signoff sim, lo
Q lag behind I, code 8, 0.6 V       88 to 92       90.06    90.06     90.01    90.04     deg    signoff sim, lo
Start-up t90, I                     200 at most    17.59    21.91     24.66    14.27     ns     signoff sim, startup
Start-up t90, Q                     200 at most    17.69    22.01     24.36    14.37     ns     signoff sim, startup
Output 1 us after en less settled   -4 to 4        0.00     0.00      0.00     0.12      MHz    make settle
Supply current, running             20 at most     17.08                                 mA     signoff sim, lo
Idle current, en low                400 at most    181.4    158.4     160.9    206.0     uA     signoff sim, idle
Supply pushing, code 8, 0.6 V       -200 to 200    -35.2                                 MHz/V  signoff sim, pushing
KVCO at the VCO, code 8, 0.6 V                     -583.6   -579.6    -691.8   -530.2    MHz/V  signoff sim, pnoise
Fine slope, vfine 0.5 to 0.7 V      40 to 70       58.75    58.94     69.25    53.19     MHz/V  CI run, tank_fine
Fine range, vfine 0.6 to 0.3 V      20 at least    15.52    14.04     17.28    14.81     MHz    signoff sim, tank_fine
Fine range, vfine 0.6 to 0.9 V      20 at least    12.96    16.26     13.50    11.76     MHz    signoff sim, tank_fine
Code 0, vtune and vfine 0.6 V       2472 at least  2605.0   2668.7    2660.5   2536.1    MHz    signoff sim, tank_fine
Code 15, vtune and vfine 0.6 V      2424 at most   2359.7   2384.9    2364.7   2333.1    MHz    signoff sim, tank_fine
Phase noise at 1 MHz, estimate      -112 (stretch) -115.4   -116.3    -113.2   -117.0    dBc/Hz signoff sim, pnoise
Trim error, tuning 0.6 V            -20 to 20      2.00     -5.57     1.98     1.90      MHz    model, signoff sim, trim
Model against transistors, worst    1 at most      0.248                                 %      signoff sim, model
Model, held-out points, worst       1 at most      0.225                                 %      signoff sim, model
=================================== ============== ======== ========= ======== ========= ====== ====================

Over 30 fixed-seed mismatch samples at typical, the quadrature phase error
lies within -1.41 and +1.80 degrees (mean and 3 sample sigma of the 30
samples' printed figures, against 2) and the amplitude imbalance within
-0.11 and +0.09 dB (against 0.3), in signoff sim of the quad bench. The record of 300 samples (make quad300) predates the drawn VCO
and was not rerun. The drawn divider alone, clocked at 4968 MHz from a
source no stronger than the VCO, extracted, gives a smaller output swing of
1176 mVpp at typical, 856 at slow_cold, 757 at slow_hot and 1392 at
fast_cold (the second cut's whole run of signoff/divider.toml, against 600
at least). The divider has not changed since, and signoff/divider.toml
passed again in the CI run.

With every code that the search can keep, band_high and band_low hold at
the four corners and at the twelve crossings of make crossings (design
notes, section 34). The lowest top there is 2500.2 MHz, with slow MOS and
slow passives at -20 C and 1.32 V, and the highest bottom 2399.0 MHz, with
fast MOS and fast passives at 85 C and 1.08 V. Slow MOS with fast passives
keeps code 15, the last.

The range bench searches on transistors at 27 C and 1.2 V on the corner's
process and then holds the code, as a fused part does. The trim bench
searches on the model at the corner's own temperature and supply.

The I/Q phase and amplitude errors are taken without any trim. The
quadrature figures are the mean and 3 sigma over 30 fixed-seed mismatch
samples of the VCO, the extracted divider and the buffers at typical, and
include the nominal circuit's Q lag beyond 90 degrees.

The phase-noise figure is an estimate, not a periodic noise analysis. It
adds the Leeson term of the core at its balance point, from .noise and the
stated tank Q of 10, to the FM noise of every varactor gate and of the band
array, from .noise at the macro's operating point through sums of the nodes
weighted by their frequency sensitivity, which two runs of the macro give.
The sources that drive vtune and vfine are not counted. A 10 kOhm source on
vtune adds -111.5 dBc/Hz at typical and -109.3 at slow_hot on its own, and
on vfine -125.4 and -123.2 (signoff sim, pnoise); the loop filter that drives vfine must keep
its noise below that of such a source. It is a stretch figure and gates
nothing.

The idle current is the macro's vdd pin with en low, taken from a
transient. It is the bias block and the VCO's tail filter, which stay on so
that enable needs no settling. The return level's 3 mA flow only while en
is high.

5 Band-select trim
==================

5.1 Procedure
-------------

raglo_trim counts fb_div, which the chip's feedback divider gives at f_out
/ 32 with the loop open, over windows of 128 ref_clk cycles. One count is
4 MHz, and fb_div's phase against the window moves a count by one, so a
count of 610 comes from any output between 2436 and 2444 MHz. Each code
waits 8 cycles before its window. A successive approximation over the four bits is
followed by one more window on the neighbouring code, and the code whose
count is nearer 610 is kept. Two codes equally near 610 resolve toward the
higher code, the lower frequency. trim_fail rises with trim_done when a
window sees no fb_div edge, or when the kept count is more than 3 from 610.
A normal search takes 698 ref_clk cycles (43.6 us) from trim rising to
trim_done. With fb_div absent, trim_done and trim_fail rise after 203
cycles (12.7 us). With trim low, band follows band_fuse.

The tester steps are in the table below.

==== ============================================================================
Step Action
==== ============================================================================
1    With the part at 27 C, apply a 1.2 V supply and ibias, and release rst_n.
     Wait 50 us.
2    Raise en. Hold vtune and vfine at 0.6 V and run ref_clk at 16 MHz, with the
     feedback divider dividing fb_p, fb_n by 32 onto fb_div.
3    Wait 1 us after en, then raise trim.
4    Wait for trim_done, at most 60 us. A part without trim_done by then fails.
5    Read trim_code and trim_fail while trim is still high; both clear when trim
     falls. A part with trim_fail set is rejected.
6    Fuse trim_code into band_fuse.
7    Drop trim. band now follows band_fuse. Keep trim low for at least 3 ref_clk
     cycles before any new search.
==== ============================================================================

5.2 Sequencer
-------------

The search sequencer has the states below. Reset or trim falling returns
it to IDLE from any state.

=========== ====================================================================
State       Action
=========== ====================================================================
IDLE        band follows band_fuse; the search starts when the synchronised trim is high
SETTLING    8 cycles with the code under test on band, then waits for a low acknowledge
COUNTING    window of 128 cycles; the count runs in the fb_div domain
RETURNING   takes the count once the acknowledge has risen and fallen; watchdog 64 cycles
FINISHED    trim_done, trim_fail and trim_code held until trim falls
=========== ====================================================================

5.3 Logic implementation
------------------------

raglo_trim goes through the kit's stock OpenROAD flow (make flow). Its
figures are in the table below, from the flow bench in the signoff run.

============================== ================ ==========
Figure                         Value            Limit
============================== ================ ==========
Setup slack, slow corner       7.526 ns         0 at least
Hold slack, slow corner        0.296 ns         0 at least
Setup slack, fast corner       8.970 ns         0 at least
Hold slack, fast corner        0.125 ns         0 at least
Routing violations             0                0
Cells after routing            601
Flip-flops                     58
Core                           140.6 x 136.1 um
============================== ================ ==========

The slow corner is the kit's 1.08 V, 125 C Liberty and the fast corner its
1.32 V, -40 C one, each timed alone with a 5% derate. ref_clk is
constrained at 62.5 ns and fb_div at 10 ns. The two clocks are
asynchronous and no path between them is timed, because every crossing
goes through a two-flop synchroniser or is read only after a synchronised
flag shows that the count has stopped.

6 Stability and start-up
========================

No block has a feedback amplifier, so no loop needs a stability proof. The
bias block mirrors ibias with plain current mirrors, and the tank's return
level is a mirror into a resistor. The VCO and the
divider are the self-starting blocks. Their start-up is shown by the
startup rows at every corner, where t90 counts only once each output's
period is twice the VCO's and the VCO has reached 90% of its final
amplitude, starting from seeded noise at the tank's own level.

7 Area
======

The divider, the VCO core and the tank are drawn and signed off alone (DRC
clean and LVS matched, SIGNOFF PASS of each configuration in the CI run).
The buffers
and the bias block are schematics, and their area is estimated from the
device area in their netlists as 1.3 times the MIM area plus 5 times the
MOS and rppd area. The table below gives each part.

======================================== ========== ==============================
Part                                     Area (um2) Source
======================================== ========== ==============================
divider                                  5 014      drawn
vco_core with its RC filter              11 902     drawn
tank with the return level and filter    108 923    drawn
two lo_buffer, two fb_buffer, bias       4 300      estimate
wiring between blocks                    26 000     estimate, 20% of the above
inductor, 1.4 nH differential            62 500     estimate, 250 x 250 um with ring
whole macro                              219 000    estimate, with the inductor
raglo_trim, placed and routed            19 138     flow core, 140.6 x 136.1 um
======================================== ========== ==============================

8 Deviations from the parts list
================================

The circuit departs from the specification's parts list where the table
below gives a reason.

=========================== ======================== ==============================================
Part                        Parts list               As built, and why
=========================== ======================== ==============================================
LO buffer load and tail     about 150 Ohm, 2.2 mA    240 Ohm, 3.0 mA. The listed values give under 600 mVpp at slow_hot into 300 fF.
Varactor gate returns       rppd to ground           rppd to a 0.15 V level, 3 mA from a mirror of the bias current into 45 Ohm, whose gate is behind a 400 kOhm, 20 pF low-pass. The level sets the tuning curve so that the band holds from 27 C and 1.2 V to the ends of the supply and temperature ranges, and the low-pass keeps the bias line's noise off the varactors.
Varactor well               not stated               on vtune, with source and drain, so the curve does not move with vdd.
Divider tail                not stated               none; the clock pair sets the current, for headroom at 1.08 V.
KVCO                        about 275 MHz/V (plan)   530.2 to 691.8 MHz/V at the VCO at 0.6 V over the corners (signoff sim, pnoise); the half-span budgets need 420 MHz/V or more.
Fine tuning range           20 MHz each way (plan)   11 to 16 MHz each way at 40 to 70 MHz/V; the varactor's large-signal curve allows at most 0.87 of 0.3 V times the slope.
=========================== ======================== ==============================================

9 Plots
=======

The plots below are drawn by make plots. The tuning curves come from the
real-number model on block characterisation at typical (make curves, on
this design). The swing and quadrature by corner come from the signoff
run, on transistors with the divider extracted, before the VCO was drawn,
and were not drawn again; section 4 gives this design's figures. The
layout pictures come from make layout-png.

.. image:: plots/tuning_typical.png

.. image:: plots/swing_quadrature.png

.. image:: divider_layout.png

.. image:: vco_core_layout.png

.. image:: tank_layout.png

10 Synthesizer loop
===================

raglo_synth, built at first cut, locks the macro to f_out = 16 MHz x
(n_int + n_frac / 65536) from 2412 to 2484 MHz. Its analog cells are
schematics and its logic is SystemVerilog; nothing of it is drawn yet. The
figures below come from its block benches (signoff sim of
signoff/synth.toml at each corner, schematic), from the loop model
synth_model (doc/synth_model.rst), and from the Icarus benches and the
flow. Where the CI run of signoff/synth.toml differs, its figures stand.

10.1 Pins
---------

The loop adds these pins to the macro's.

=========================== ======= ===================================================
Pin                         Dir.    Description
=========================== ======= ===================================================
ref_clk                     in      16 MHz reference
rst_n                       in      asynchronous reset, active low
n_int[7:0], n_frac[15:0]    in      f_out / 16 MHz, 150.75 to 155.25; a change starts a search
lock                        out     fb and reference edges counted alike within one over 64 cycles, phase error within about 4 ns
search_fail                 out     the last search ended with trim_fail, not at a band end
=========================== ======= ===================================================

10.2 Operation
--------------

At enable and on every channel change the sequencer holds vfine and vtune
at vset (0.6 V, from the bias current), sets the divider to 32 and waits
80 reference cycles (5 us), the time the hold switches need from 0 V at
slow_hot. It then runs raglo_trim with the channel's target count,
round(f_out / 4 MHz), keeps the code found, lets the divider follow the
modulator and opens hold four reference cycles later. A search takes
about 48 us. A search that ends on code 0 or 15 short of its target still
closes the loop, because the slow path carries the rest on vtune.

10.3 Figures
------------

The loop model's figures at each corner are in the table below. Every
parameter comes from block runs and runs of the macro alone at the same
corner. The rows are judged at typical.

====================================== ============= ======== ========= ======== ========= ======
Parameter                              Limit         typical  slow_cold slow_hot fast_cold Unit
====================================== ============= ======== ========= ======== ========= ======
Bandwidth, vfine 0.6 V                                115.1    111.4     132.5    101.5     kHz
Phase margin, worst of vfine 0.3, 0.9  50 at least   53.78    59.92     56.67    42.41     deg
Wide gear margin, vfine 0.3 to 0.9    45 at least   49.81    52.08     49.98    35.17     deg
Phase noise at 1 MHz                   -112 at most  -108.09  -110.03   -107.73  -108.00   dBc/Hz
Phase noise at 50 kHz                  -92 at most   -76.32   -76.29    -75.54   -76.40    dBc/Hz
Integrated error, 1 kHz to 10 MHz      1 at most     5.41     5.58      6.49     4.85      deg
Reference spur                         -60 at most   -67.8    -71.6     -69.8    -65.4     dBc
Lock after the search, worst           40 at most    55.7     64.1      270.5    40.2      us
====================================== ============= ======== ========= ======== ========= ======

The noise, error and lock rows miss at first cut and are open. The
pump's noise sets most of the first three: its up switch conducts for 4.9
ns a cycle, and its sources carry 74 pA/sqrt(Hz) at 10 kHz. The search can
leave 14.7 MHz for the fine path to cover. For 360 reference cycles (22.5
us) after the loop closes, a wide gear runs the pump at 8.6 times its
current, R2 and R3 at a third and the slow path about six times faster,
and lock is not raised before the loop returns to its locked gear. The
return level of 0.15 V flattens the fine curve above vset (12 to 16 MHz/V
at vfine 0.9 V at typical, slow_hot and fast_cold), so the margins at
fast_cold and vfine 0.9 V fall below the rows' limits, which are judged at
typical, and at slow_hot the lock from above takes 270.5 us with vfine
near 0.98 V. The reference's phase noise is assumed flat at -150 dBc/Hz.

The block benches give the figures below at each corner.

====================================== ============= ======== ========= ======== ========= ======
Parameter                              Limit         typical  slow_cold slow_hot fast_cold Unit
====================================== ============= ======== ========= ======== ========= ======
Pump up/dn mismatch, 0.3 to 0.9 V      2 at most     0.26     0.31      0.73     0.42      %
Pump current, 0.3 to 0.9 V, least      30 at least   39.7     38.0      38.9     40.7      uA
Pump current, 0.3 to 0.9 V, most       50 at most    43.8     40.3      41.6     46.8      uA
Pump current ratio, wide gear          7.5 to 10     8.57     8.34      8.29     8.69
R2-C2 zero ratio, wide gear            2.6 to 3.3    2.93     2.96      2.94     2.95
Switches at full current, zero error   95 at least   99.8     99.94     99.94    99.4      %
Filter capacitance in all              250 at most   219.7    241.6     241.7    197.8     pF
Hold to vset from 0 V                  5 at most     3.69     4.36      4.72     2.89      us
Slow path's zero, largest ratio        3 at most     1.53     1.47      1.12     2.07      kHz
MMD front input load, per side         20 at most    14.6     14.3      13.9     15.4      fF
MMD front supply current, 3 GHz                      1530     1324      1252     1819      uA
Retime clock-to-q                                    132      218       213      85        ps
====================================== ============= ======== ========= ======== ========= ======

The MMD front's two rows are from signoff sim of its bench on the schematic
after its change for the crossed corners (design notes, section 32.7). It
divides by 4, 5, 6 and 7 exactly at 3 GHz and 2.4 GHz from the macro's
fb_buffer at every corner and at the six crossed corners. Its output edge
moves by 6 to 14 ps with the ratio at the four corners, and by up to 29 ps
at the crossings (slow MOS, fast passives, 85 C and 1.08 V), which reaches
the phase detector as a timing error that follows the modulator; the loop
model does not yet count it. At the crossings (make synth-crossings,
schematics, before the loop's gears were added) vset reads 495.6 to 707.6
mV against 540 to 660, and the slow path's output current has the wrong
sign with fast MOS at 85 C and 1.08 V. Both stand open (design notes,
section 32.7). The loop's logic passes its benches with 0 failures and 0
unknown outputs after reset, and routes with no violation and 0.038 ns of
setup slack at 750 MHz at the slow corner.

10.4 Stability
--------------

The pump's buffer and replica amplifiers, the hold buffer and the slow
path's OTA are feedback amplifiers. Their margins, from loop-broken AC
runs, are 88.8 to 90.6, 99.4 to 110.2, 95.9 to 122.0 and 90.6 to 91.0
degrees over the corners (charge_pump, loop_filter and coarse benches).
