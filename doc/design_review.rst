==============================
RAGLO design review
==============================

The plan was reviewed before any design work, with only the specification
and the plan at hand. Each fault below was shown with a failing case, and
the plan was fixed. A second reading of the plan added cases S1 to S4. The
first transistor-level cut was then reviewed from its netlists, benches,
waveforms and a whole sign-off run (C1 to C7), and the revised plan read
once more (T1 to T5), the signed-off macro read again (D1 to D6) and the
plan for the drawn macro and the loop read twice (P1 to P5, N1 to N5).
Each figure names its run and says whether the blocks in it were
schematics or extracted layouts. "CI run" is the whole run of make check in
a fresh clone of this design.

1 Findings
==========

The table gives each finding, its fix, the test or run that covers it, and
where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - At slow_cold (1.08 V, -20 C) a core held to 300 fF a side carries about 15 uA a device and never starts.
     - high
     - Core budget of 700 fF a side. Pairs sized at the slow corners, nMOS 70/0.3 and pMOS 115/0.2, tail allowed into triode.
     - core_op bench, rows core_gm and core_capacitance at slow_cold and slow_hot; range bench at the slow corners.
     - Met: 9.62 mS and 676.5 fF a side at slow_cold on the extracted core, whose tail now saturates above 1.2 V (signoff sim, core_op).
   * - R2
     - The varactor's step sits near abs(Vth_p), so the code nearest the target can't tune down to 2412 MHz.
     - high
     - Well on vdd, series MIM five times the varactor, L of 0.2 um. Half-spans budgeted about 0.6 V.
     - tank bench at codes 0, 7, 15 and 0.2, 0.6, 1.0 V; range bench prints f at 0.2, 0.6 and 1.0 V.
     - Met at every corner in the second cut, with the well on vtune and the gate returns at 0.2 V (see C3).
   * - R3
     - A tail gate that slews through the RC ladder reaches 90% current after about 250 ns.
     - high
     - Filter stays charged while en is low; en closes a wide pMOS switch at the tail drain.
     - startup bench and row startup_tail_first.
     - Met in the second cut at every corner. With the VCO drawn the start-up bench takes the tail current from the drop across the enable switch; at fast_cold the tail reaches 90% 13.7 ns before t90 (signoff sim of the corrected bench); the other corners were not rerun after the correction.
   * - R4
     - A free-running divider passes the start-up and lo benches with a dead VCO.
     - medium
     - Output period must be twice the VCO period (0.1% for quadrature and frequency, 1% for t90).
     - Fault vco_tail_open opens the tail and must fail lo_typical.
     - Caught by lo_typical (signoff run, faults).
   * - R5
     - At slow_cold a fixed 0.75 V clock bias and a tail leave the clock pair almost no Vds.
     - medium
     - Clock bias from a replica fed by the bias block through the bias-T rppd; no tail.
     - divider_op bench prints Vds - Vdsat of every divider device at a clock crossing, with row divider_ratio at every corner; lo and range benches.
     - The clock devices work as switches in triode by design (-0.10 to 0 V). Every data, cross and replica device keeps 0.036 V or more at slow_cold and slow_hot (make headroom, schematic, doc/results/headroom.txt). The divider divides at every corner (see C1).
   * - R6
     - The inductor's Q stays 10 at 85 C.
     - medium
     - tc1 = 3.8e-3 on the series and substrate resistors.
     - inductor bench, rows inductor_q_27c and inductor_q_85c.
     - Met: Q is 10.01 at 27 C and 8.27 at 85 C.
   * - R7
     - A sigma of 0.5 degree fails in about 16% of 30-sample draws.
     - medium
     - Sigma budget of 0.40 degree, L of 0.3 um or more where matching matters.
     - quad bench, 30 samples; make quad300 for 300 samples.
     - Met in the second cut (see C4). The first cut gave 2.53 degrees. On the final design, with the divider extracted, make quad300 gives a sigma of 0.332 degree and a 3 sigma bound of -0.74 to +1.25 degrees over 300 samples.
   * - R8
     - The CPU budget left out the range search, the model runs and the faults.
     - medium
     - CPU table with every bench.
     - CPU-minutes of each bench and the wall time of a whole run, in the design notes.
     - Recorded: 51.5 CPU-minutes for the first cut, 119.5 for the second with the divider extracted, and 149.8 with the model, trim, logic and flow benches and three faults, 26.1 minutes on 8 cores (design notes, sections 10, 17 and 21).
   * - R9
     - With fb_div absent the trim keeps code 0 and raises trim_done.
     - low
     - Watchdog and count checks set trim_fail beside trim_done.
     - Logic bench cases.
     - Met: the logic bench (logic.failures = 0, signoff run) ends with trim_fail and no stale count when fb_div is held low or stops after two windows, and at model offsets of +8% and -8%; reset inside a window and trim dropped mid-search abort the search. Planted fault trim_stale_count is caught by logic_bench.
   * - S1
     - The fused code loses the band edge over temperature, and a range bench that searches again at each corner hides it.
     - high
     - The range bench finds the code at 27 C and 1.2 V on the corner's process and holds it at the corner's own temperature and supply.
     - range bench.
     - Done. At 0.6 V the held code moves +8.4 MHz at slow_cold and -8.0 MHz at fast_cold from its value at 27 C and 1.2 V (signoff sim, range).
   * - S2
     - The range bench may report the neighbour with the better margin, which the trim would not fuse.
     - medium
     - The range bench reports only the code that the trim's selection rule keeps.
     - range bench; tests of the code selection.
     - Done.
   * - S3
     - A 24 MHz band step and an asynchronous count can leave a 16 MHz trim error, and a count of 606 passes.
     - medium
     - Upper half-span of at least 60 MHz before drift; trim_fail beyond 3 counts; a tie goes to the higher frequency.
     - range bench for the half-span; logic bench for trim_fail.
     - Upper half-span 108 to 120 MHz where measured. raglo_trim sets trim_fail beyond 3 counts, and ties go to the lower frequency (T1); the logic bench passes at kept counts of 607 and 613 and fails them at 606 and 614 (signoff run).
   * - S4
     - A count can fall either side of a decision, so two codes can be kept.
     - high
     - Judge the band on every code it can keep.
     - range bench.
     - Met at the four corners and twelve crossings once the VCO tail saturates above 1.2 V, after four tank-only attempts missed at 1.32 V (signoff sim, range; make crossings; design notes, section 34).


2 Review of the first circuit
=============================

The table gives each finding against the first cut, its repair in the
second, and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - At slow_hot, code 8 and 0.6 V, the outputs swing 168 mVpp, and at the kept code's 0.2 V (5.19 GHz) the divider does not divide. Start-up and quadrature pass there only because neither bench looks at the swing.
     - high
     - Divider at L = 0.13 um, 380 Ohm loads, 3.3 to 5.8 mA, split matched devices. The lo and startup benches print the swing, with own rows of 600 mVpp.
     - divider_op bench at 4884 and 5500 MHz; rows lo_swing_i, lo_swing_q, startup_swing_i, startup_swing_q at every corner; range rows at slow_hot.
     - Met with the divider extracted (signoff run): lo swings 954 to 1281 mVpp, the start-up outputs 938 to 1284 mVpp and the trimmed code 922 to 1251 mVpp over the four corners; band_high and band_low are met at slow_hot (2603.5 and 2346.2 MHz). The divider divides 5.5 GHz at every corner (divider_op, schematic).
   * - C2
     - With fast MOS at 1.08 V and 85 C the kept code swings 291 mVpp, and slow_cold has 4% margin.
     - high
     - Swing budget of 690 mVpp at 85 C and 1.08 V at every process.
     - make crossings (doc/results/crossings.txt), lo and divider_op at tt, ss and ff at 85 C and 1.08 V.
     - Met at every crossing with the VCO and divider drawn (make crossings, doc/results/crossings.txt): the lo, startup and range swings stay at or above 814 mVpp, slow MOS with fast passives at 85 C and 1.08 V being the least.
   * - C3
     - With fast MOS at 1.08 V and 85 C the kept code tunes only 24 MHz below f(0.6 V), so band_low is missed. The varactor well on vdd moves the curve with the supply.
     - high
     - Varactor source, drain and well on vtune; gate returns to a level of about 0.15 V from the bias current; varactor 108/0.45 um behind 3.75 pF. Half-spans over the whole supply range at each process and temperature.
     - range bench at every corner and at the crossings; pushing bench and row supply_pushing.
     - Met: band_low and band_high hold at every corner and at the twelve crossings with every code the search can keep (range bench, make crossings). The VCO tail now saturates above about 1.2 V, and pushing is -35.2 MHz/V at typical (signoff sim; -170.0 with the tail in triode, first cut -126.9; design notes, section 34).
   * - C4
     - Quadrature 3 sigma 2.53 deg over 30 samples (sigma 0.88 deg over 300).
     - high
     - Divider swing of about 1250 mVpp at typical against the buffers' offsets; every matched device two separate instances.
     - quad bench at typical; the budget by block in the design notes.
     - Met with the VCO and divider drawn (CI run): -1.41 to +1.39 deg (mean and 3 sample sigma, 30 samples). On the schematic the sigma is 0.32 deg, of which the divider alone gives 0.28 and the buffers alone 0.19 (design notes, section 13).
   * - C5
     - L of 0.3 um or more wherever matching matters put a pole near 0.9 GHz on each divider output.
     - medium
     - Short L in the divider's data, cross and clock devices; buffer input pair at 0.2 um; matching by width and separate instances.
     - As C1 and C4.
     - Done with C1 and C4.
   * - C6
     - The search's rule of 4 counts lets a code 16 MHz off pass.
     - low
     - trim_fail beyond 3 counts, ties toward the lower frequency (the higher code).
     - Logic bench cases at 3 and 4 counts and a tie.
     - Met: the logic bench's cases at 3 and 4 counts from 610 and its tie cases in both measuring orders (signoff run); the range bench breaks ties the same way (tests of select_code).
   * - C7
     - The phase-noise estimate leaves out the noise of the varactors' rppd gate returns, about -121 dBc/Hz at 1 MHz by hand.
     - medium
     - The estimate adds the FM term of every resistor in the tank's bias network.
     - pnoise bench.
     - Done: the pnoise bench adds each term and prints it. It first read -98.5 to -103.7 dBc/Hz, the noise of the vret mirror and its bias line being the largest term, so vret now reaches the returns through a 400 kOhm, 10 pF low-pass (design notes, section 19). The estimate, on the schematic with the divider extracted, is in the datasheet.

3 Review of the revised plan
============================

The table gives each finding against the revised plan and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - A tie at 27 C kept toward the higher frequency, then held at slow_cold, leaves f(1.0 V) at 2428 MHz.
     - high
     - Half-spans budgeted as need plus 14 MHz of trim error plus drift; ties go to the lower frequency.
     - range bench at every corner and at the crossings; tests of kept_codes; logic bench tie case.
     - Met for the ties: raglo_trim and kept_codes break a tie toward the higher code (logic bench tie cases and tests, both orders). The range rows hold at every locked corner and at the twelve crossings of make crossings with every code held from 27 C and 1.2 V (C3).
   * - T2
     - A 500 mVpp divider output does not switch the first cut's buffer pair fully at slow_hot.
     - high
     - Divider output of 600 mVpp or more at every corner, above the buffer pair's full-switching level.
     - divider row swing_top (extracted), own swing rows of lo and startup, buffer_op's full-switching level.
     - Met. Extracted, swing_top is 757 to 1392 mVpp over the corners; the buffer pair switches fully at 612 mVpp at slow_hot against the divider's 725 mVpp at 5.5 GHz there (schematic).
   * - T3
     - Without a tail, three times the latch current at the same L triples the clock load on the tank.
     - high
     - Clock devices and replica at L = 0.13 um; clock load held to 60 fF a side.
     - divider_op bench's clock load; lo_typical.
     - Met: 56 to 58 fF a side over the corners and crossings (divider_op, schematic). Code 8 at 0.6 V sits at 2465.7 MHz at typical with the VCO and divider drawn (signoff sim, lo).
   * - T4
     - A sigma of 0.55 deg with a mean of 0.2 deg fails the 30-sample row in about one draw in four.
     - medium
     - Sigma budget of 0.45 deg, mean 0.2 deg.
     - quad bench; the budget by block.
     - Met: sigma 0.32 deg on the schematic (second cut) and 3 sigma bounds of -1.41 to +1.39 deg (sigma 0.468 deg) with the VCO and divider drawn (CI run). The nominal lag is 89.99 to 90.02 deg over the corners (CI run), which the 3 sigma figure includes.
   * - T5
     - A divider row that reads only the phase would pass a divider whose outputs are a fifth of the swing needed.
     - medium
     - The divider's locked row is its swing at 4968 MHz, printed only while it divides by two.
     - divider configuration, row swing_top.
     - Met: the divide bench checks every output period against twice the clock period before it prints swing_mvpp.

4 Review of the signed-off macro
================================

The macro that ended SIGNOFF PASS was read again as netlists, benches and
waveforms, with a whole sign-off run on a clean clone and three single runs
with extra probes. The table gives each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - Raising en lifts the tank's common mode by about 0.44 V, and the step reaches the 400 kOhm, 10 pF gate-return filter through the series MIMs. The output sits 55 to 113 MHz high after start-up and settles with a time constant of about 7 us.
     - high
     - The gate returns go to a stiff level, 3 mA from a mirror of the core's bias into 45 Ohm, switched on by en. The 400 kOhm filter sits on the mirror's gate, where no DC flows, and a 440 fF capacitor from en cancels the switch's kick on that gate.
     - settle bench, rows settle_frequency and settle_reference at slow_hot; make settle at every corner; pnoise bench counts the level's mirror.
     - Met at slow_hot: 0.00 MHz and 0.8 uV (make settle, doc/results/settle.txt, which gives 0.00, 0.00, 0.00 and 0.12 MHz at typical, slow_cold, slow_hot and fast_cold). Its mirror gate moves 11.2, 5.8, 0.8 and 32.3 uV between the windows, so the reference row, judged at slow_hot only, would miss at fast_cold (32.3 against 12 uV), while the frequency there is 0.12 MHz from its value at 1.08 us. CK was resized for the larger level mirror of section 34. A first repair with a settle timer was replaced, because the varactors' gate leakage then moved the filtered level (design notes, section 24).
   * - D2
     - Every whole-circuit frequency is read while the gate-return level is still pulled by the fixture's kick, about +9 MHz at typical.
     - medium
     - The short benches centre their kick on the running VCO's common mode, found in a first 5 ns run, so the series MIMs start with their running charge.
     - make slow-nodes (the lo deck's slow nodes over its window at every corner, doc/results/slow_nodes.txt).
     - Done: the return level and the mirror's gate move by at most 52 uV over the lo deck's window at the four corners, and the output 30 ns later lies within 1.52 MHz of the window's (make slow-nodes, doc/results/slow_nodes.txt). make crossings was rerun on this design (C3 gives its two misses).
   * - D3
     - The model's core capacitance was fitted at each compared point, so model_agreement passed by construction.
     - medium
     - The core is characterised once per corner against amplitude, and the model finds each point's amplitude and frequency from the inductor, the core, the tank and the divider's clock input.
     - model bench with held-out codes 3 and 11 at 0.4 and 0.8 V, row model_heldout.
     - Met at typical in the CI run: 0.323% at the nine points and 0.108% at the held-out points.
   * - D4
     - The phase-noise estimate takes vtune as noiseless, while a 10 kOhm tuning source gives about -109 dBc/Hz at typical.
     - low
     - The datasheet states the condition beside the figure and gives the tuning sources' own terms.
     - pnoise bench prints the terms of 10 kOhm sources on vtune and vfine.
     - Done: the datasheet gives both terms beside the estimate (section 4).
   * - D5
     - The review table quoted older runs' figures as the sign-off's, and the extracted clock load of 64.4 to 65.9 fF went unrecorded.
     - low
     - Every figure names its run; the clock load's excess is recorded.
     - Review of the records.
     - Done: the figures in this table name their runs, and the clock load is recorded with its effect in the design notes (section 27).
   * - D6
     - make lo failed on a fresh clone, because bench targets did not depend on the layouts that the configuration names.
     - medium
     - Bench targets depend on the netlists and every layout; CI runs make lo in its clean tree before the tests.
     - .ci/run.
     - Done: .ci/run runs make lo first in its fresh clone.

5 Review of the plan for the drawn macro and the loop
=====================================================

Sections 7 and 9 of the plan were read twice before any of it was built.
The table gives each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - A loop on vtune keeps only 38 to 43 degrees of margin with the third pole.
     - high
     - The loop tunes a fine varactor of 40 to 70 MHz/V.
     - synth_model's bandwidth and margin.
     - Met on the model at first cut: the worst margin at vfine 0.3 and 0.9 V is 60.18 degrees at typical and 57.84 at slow_cold, with the third pole and the slow path's zero (synth_model, signoff sim at the four corners). The filter is sized for b = 35 and a 700 kHz third pole, because b = 20 gave 44 to 47 degrees at slow_hot (design notes, section 32.1).
   * - P2
     - At the coarse KVCO the filter's resistors dominate the noise.
     - high
     - Two tuning paths, the pump on vfine.
     - synth_model's noise sum; tank_fine bench.
     - The filter's resistors are not the problem at first cut: R2 and R3 give -133.0 and -122.6 dBc/Hz at 1 MHz at typical. The closed-loop sum misses (-109.42 at 1 MHz, -75.73 at 50 kHz), set by the pump's noise and the macro's gate-return level (synth_model); open in signoff/pending.
   * - P3
     - synth_agree as first written could not pass.
     - high
     - Frequency offset from a short open-loop run, then 6 cycles compared.
     - synth_agree.
     - Built, not yet shown: make synth-agree runs the whole loop on transistors with its logic by d_cosim (70 CPU-minutes at typical) beside the model's per-cycle run from the same state and ratios, and compares the pump charge and the VCO increments within tolerances from the model's stated accuracy. Its first run's pump had not settled, so the bench now starts every pump node from a run of the pump and bias alone at lock; the run after that repair stopped with 'timestep too small' at its first reference edge and reached no cycle of the window, an edge that the closed run passes alone in a fresh ngspice, so the closed run must move to its own (design notes, section 32.5). On the first run's waveform the charges differ by 9 to 14 fC, about 4 fC of it from the model's static pump currents; open in signoff/pending as synth_agree.
   * - P4
     - CI was already near 30 minutes before the drawn blocks and the loop.
     - high
     - A CPU table for every configuration with measured figures; longest runs first; the rest as recorded make targets.
     - The design notes' CPU table and the CI wall time.
     - Recorded, not met: with the drawn cells simulated with merged fingers the whole .ci/run took 41.9 minutes (design notes, section 30), and with the loop and its gears 105.3 minutes (design notes, section 33), against the 30-minute aim; the configurations run side by side with every time-out tripled, and the whole-loop transistor run, 70 CPU-minutes, is a recorded make target.
   * - P5
     - The assembled macro's LVS would fail on the ideal wire loads, the inductor's network and the n-side band MIMs' orientation.
     - medium
     - Kit devices only in the macro's netlist, wire loads in a file of their own, ports ind_p and ind_n, one MIM orientation.
     - The assembled macro's configuration.
     - Netlist done: spice/raglo.spice holds kit devices only, spice/wires.spice the estimates, the benches attach the inductor, and every band MIM puts its top plate on the rail (tank LVS matched). The assembled macro is not drawn yet.
   * - N1
     - The slow path's zero sits at f_int Kc / Kf, and a MOS capacitor moves it.
     - high
     - Zero at 3 kHz or less; capacitance within 20% over vtune.
     - coarse bench; synth_model.
     - Met at every corner: the zero lies at 1.12 to 2.07 kHz at the largest ratio, and the capacitance, 100 pF of MIM, moves by under 0.001% over vtune 0.2 to 1.0 V (coarse bench). At the crossed corner with fast MOS, fast passives, 85 C and 1.08 V the bench's direction check fails and it gives no figure (make synth-crossings, design notes, section 32.7); open in signoff/pending.
   * - N2
     - The fine pair and the drawn tank lower code 0 below 2472 MHz at fast_cold.
     - high
     - The tank is re-centred; rows reach_high and reach_low at every corner.
     - tank_fine bench; trim bench at every corner.
     - Met at every corner in the CI run: code 0 reaches 2489.3 MHz at fast_cold, its lowest, and code 15 2391.0 MHz at slow_cold, its highest; trim_accuracy holds at every corner.
   * - N3
     - 40 to 60 MHz/V gives at most 18 MHz each way over 0.3 to 0.9 V.
     - medium
     - Slope 40 to 70 MHz/V and 20 MHz each way.
     - tank_fine bench.
     - Slope met at every corner (41.64 to 66.27 MHz/V, CI run); the range each way is 11 to 17 MHz and stays open after three recorded attempts (design notes, section 25).
   * - N4
     - The CPU table left out the settle bench and the extraction slowdown.
     - high
     - settle in CI at slow_hot only, every corner as a recorded make target; measured CPU table.
     - The design notes' CPU table.
     - Done: settle runs in CI at slow_hot only (one run of 24.3 minutes), make settle records every corner, and the CPU table of the merged netlists is in the design notes (section 30).
   * - N5
     - A 2 ns lock test waits about 100 us.
     - medium
     - Lock on counted edges with the phase error within 4 ns.
     - synth_model's lock time.
     - Built: the model's lock detector and raglo_synth_ctl's count fb and reference edges alike over 64 cycles with the phase error within about 4 ns. The lock time misses: 100.2 us at typical from below the channel at first cut, 57.9 us with the slow path's fast gear and 48.3 us with the wide gear on the pump and filter (synth_model, signoff sim at typical; design notes, section 32.3); open in signoff/pending.
