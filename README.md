# RAGLO

RAGLO is a trimmed quadrature LO macro for a 2.4 GHz ISM direct-conversion
radio, at transistor level on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). An
LC VCO runs at twice the carrier, 4.82 to 4.97 GHz, so that the power
amplifier can't pull it. A divide-by-two of two source-coupled latches gives
I and Q at 2412 to 2484 MHz, and CML buffers drive the mixers (300 fF per
side). A 4-bit switched-MIM array selects the band, a band-select search
picks the code at production test, and a fine varactor pair on vfine gives
the synthesizer loop its tuning input. The inductor lies outside the macro,
between ind_p and ind_n. The tank, the VCO core and the divider are drawn.
The supply is 1.08 to 1.32 V over -20 to 85 C. A fractional-N loop,
raglo_synth, is built around the macro at first cut (section 2).

```
 ibias, en --> bias ------------------------------------------------+
                |                                                  |
 vtune, vfine > tank <-- band[3:0]                                 |
                |                                                  |
 ind_p/n ====== vco_core --vco_p/n--> divider --I--+--> lo_buffer --> lo_i_p/n
  (inductor,    (RC-filtered          (AC-coupled  +--> fb_buffer --> fb_p/n
   outside)      pMOS tail)            clock)      |
                                                   +-Q-+--> lo_buffer --> lo_q_p/n
                                                       +--> fb_buffer (dummy load)

 ref_clk, fb_div, trim, band_fuse[3:0], rst_n --> raglo_trim --> band[3:0],
                                  trim_done, trim_fail, trim_code[3:0]
```

The tank sets the design apart. Inversion-mode pMOS varactors, with
source, drain and well on vtune, sit in series with MIM capacitors whose
midpoints return through rppd to a level of about 0.15 V, 3 mA from a
mirror of the bias current into 45 Ohm. The mirror's gate, not the level,
is filtered (400 kOhm and 20 pF), so neither the enable step nor the
varactors' gate leakage moves the level for longer than a few nanoseconds,
and the tuning curve does not move with the supply. The band array moves
the centre, and a smaller pair on vfine tunes finely. The logic block
raglo_trim, in SystemVerilog, finds the band code at production test, and
the real-number model raglo_model solves the output frequency and amplitude
from the blocks' large-signal admittances. The datasheet is
doc/datasheet.rst.

## 1 Results

The table gives the main figures at the four locked corners, from signoff
sim runs of each bench at the four corners on this design on 22 December
2026, with the fixed seeds that signoff run uses. A whole .ci/run in a
fresh clone on the same day (the CI run below) ended with every
specification row met or pending and the three drawn cells'
configurations passed. The tank, the VCO core and the divider are their
extracted layouts (capacitance only) in every transistor figure, simulated
with each device's fingers merged, and the buffers and bias block are
schematics with estimated wire loads. The trim error is on the model, from
block runs at each corner. The band rows hold every code that the band
search can keep. The fine slope row is the CI run's, on the final
enable-kick capacitor, and the CI run gave every other figure in the table
as the signoff sim runs did.

| Figure | Specification | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Output, code 8, 0.6 V (MHz) | 2412 to 2484 at typical | 2465.7 | | | |
| Q lag behind I, code 8 (deg) | 88 to 92 | 90.06 | 90.06 | 90.01 | 90.04 |
| Supply current (mA) | 20 at most, typical | 17.08 | | | |
| Codes kept by the search (27 C, 1.2 V) | | 10 | 11 | 11 | 7 |
| f at 0.2 V, kept codes (MHz) | 2484 at least | 2523.7 | 2527.6 | 2528.4 | 2526.9 |
| f at 1.0 V, kept codes (MHz) | 2412 at most | 2369.2 | 2369.2 | 2370.0 | 2373.1 |
| Output swing, kept codes, I (mVpp) | 600 at least | 1179.3 | 1067.7 | 922.6 | 1236.8 |
| Output swing, kept codes, Q (mVpp) | 600 at least | 1178.1 | 1066.6 | 920.4 | 1235.2 |
| Start-up t90, I (ns) | 200 at most | 17.59 | 21.91 | 24.66 | 14.27 |
| Start-up t90, Q (ns) | 200 at most | 17.69 | 22.01 | 24.36 | 14.37 |
| Trim error at 0.6 V, model (MHz) | -20 to 20 | 2.00 | -5.57 | 1.98 | 1.90 |
| Model against transistors, worst of nine (%) | 1 at most, typical | 0.248 | | | |
| Model against transistors, held-out points (%) | 1 at most, typical | 0.225 | | | |
| Frequency 1 us after en less settled (MHz) | -4 to 4, slow_hot | | | 0.00 | |
| Fine tuning slope, vfine 0.6 V (MHz/V) | 40 to 70 | 58.75 | 58.94 | 69.25 | 53.19 |
| Fine range, vfine 0.6 to 0.3 V (MHz) | 20 at least (open) | 15.52 | 14.04 | 17.28 | 14.81 |
| Fine range, vfine 0.6 to 0.9 V (MHz) | 20 at least (open) | 12.96 | 16.26 | 13.50 | 11.76 |
| Code 0, vfine and vtune 0.6 V (MHz) | 2472 at least | 2605.0 | 2668.7 | 2660.5 | 2536.1 |
| Code 15, vfine and vtune 0.6 V (MHz) | 2424 at most | 2359.7 | 2384.9 | 2364.7 | 2333.1 |
| Supply pushing, code 8 (MHz/V) | -200 to 200, typical | -35.2 | | | |
| Idle current, en low (uA) | 400 at most | 181.4 | 158.4 | 160.9 | 206.0 |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -112 (stretch) | -115.4 | -116.3 | -113.2 | -117.0 |

Over 30 fixed-seed mismatch samples at typical the quadrature error lies
within -1.41 and +1.80 degrees (mean and 3 sample sigma of the 30 samples'
printed figures, against 2) and the amplitude imbalance within -0.11 and
+0.09 dB (against 0.3). The record of 300 samples (make quad300,
doc/results/quad300.txt) predates the drawn VCO and was not rerun. The
phase-noise figure is an estimate from `.noise` and the stated tank Q of
10, not a periodic noise analysis. It adds the Leeson term of the core to
the FM noise of every varactor gate and of the band array. The sources
that drive vtune and vfine are not part of the macro and are not counted;
the datasheet gives the term of a 10 kOhm source on each. The two
fine-range rows are out of reach with this varactor (design notes, section
25) and stand open in `signoff/pending` with their figures. band_high and
band_low hold with every code that the search can keep, at the four
corners and at the twelve crossings of `make crossings`, because the VCO's
tail saturates from about 1.2 V and the output no longer follows the
supply there (design notes, section 34).

The settle bench at slow_hot starts the whole macro from en low and finds
the output 1 us after en within 0.01 MHz of its value at 1.08 us, with
the return level's filtered mirror gate moving 0.8 uV between the two
windows (make settle, which also gives 11.2, 5.8 and 32.3 uV at typical,
slow_cold and fast_cold).

The band-select logic passes its self-checking testbench around the model
(0 failures) and its reset test in Icarus (0 unknown outputs), and goes
through the stock OpenROAD flow with no routing violation and positive
setup and hold slack at the slow and fast corners with a 5% derate. Five
planted faults stand in signoff/raglo.toml and the drawn cells'
configurations: an open VCO tail in the core's schematic and layout
(lo_typical), band bit 3 wired to band2 in the tank's schematic and layout
(trim_accuracy), a count taken without its acknowledge (logic_bench), and
in the layouts a divider data device with a swapped drain and a band switch
with its drain open (LVS).

The drawn cells are signed off alone by `signoff run` of
signoff/divider.toml, signoff/vco_core.toml and signoff/tank.toml: DRC
clean, LVS matched, and one row each on the extracted cell (the divider's
swing at 4968 MHz, the core's negative conductance, the tank's capacitance
at code 0). All three ended SIGNOFF PASS in the CI run. make settle and
make crossings record their runs in doc/results/. `signoff/pending` lists
what is still open.

## 2 Synthesizer loop

raglo_synth closes a fractional-N loop around the macro at first cut. A
phase-frequency detector compares the 16 MHz reference with the retimed
divider output, and a charge pump drives a third-order passive filter onto
vfine. A gm-C integrator moves vtune so that vfine stays near vset (0.6 V)
while the die drifts. The multi-modulus divider is two CML 2/3 cells on
fb_p/fb_n (mmd_front) and five standard-cell 2/3 cells (mmd_back), and a
MASH 1-1-1 modulator with a dithered LSB sets its ratio. At enable and on
every channel change, raglo_synth_ctl holds vfine and vtune at vset, runs
raglo_trim's band search with the channel's target count, keeps the code
found and closes the loop. The analog cells are schematics; the logic is
SystemVerilog and goes through the stock OpenROAD flow.

```
 ref_clk --> pfd --up/dn--> charge_pump --> loop_filter --vfine--+--> raglo --> lo_i, lo_q
              ^                                                  |     ^ vtune    |
              |                              coarse (gm-C) <-----+-----+          fb_p/fb_n
              +-- retime <-- mmd_front (2 CML 2/3 cells) <---------------------------+
                    ^              | clk_out, CMOS
                    +---------- mmd_back (5 cells, /32 mode) <-- raglo_sdm <-- n_int, n_frac
 raglo_synth_ctl: hold, band search with raglo_trim, close, lock detector
```

The table gives the loop's figures at typical. Each names its source: a
block bench on the schematic (signoff sim at the four corners), the loop
model synth_model (its parameters from block runs and runs of the macro at
the same corner), or the logic benches in Icarus and the flow.

| Figure | Limit | typical | Source |
|---|---|---|---|
| Pump current at 0.6 V, up / dn (uA) | 30 to 50 | 43.18 / 43.16 | model's pump run |
| Pump up/dn mismatch, vfine 0.3 to 0.9 V (%) | 2 at most | 0.26 | charge_pump bench |
| Both switches at full current at zero error (%) | 95 at least | 99.8 | pfd bench |
| Pump buffer, replica loop margin (deg) | 60 at least | 90.1, 101.1 | charge_pump bench |
| Wide gear: pump ratio, R2-C2 zero ratio | 7.5 to 10, 2.6 to 3.3 | 8.57, 2.93 | charge_pump and loop_filter benches |
| Filter capacitance in all (pF) | 250 at most | 219.7 | loop_filter bench |
| Hold to vset, from 0 V (us) | 5 at most | 3.69 | loop_filter bench |
| Slow path's zero f_int Kc / Kf at the largest ratio (kHz) | 3 at most | 1.53 | coarse bench |
| Slow path capacitance spread, vtune 0.2 to 1.0 V (%) | 20 at most | under 0.001 | coarse bench |
| MMD front, ratios 4 to 7 at 3 and 2.4 GHz | exact within 0.02 | exact | mmd_front bench |
| MMD front input load per side (fF) | 20 at most | 14.6 | mmd_front bench |
| Retime clock-to-q / setup (ps) | | 132 / 91 | retime bench |
| Bandwidth at vfine 0.6 V (kHz) | 70 to 140 (plan) | 115.1 | model |
| Phase margin, worst of vfine 0.3 and 0.9 V (deg) | 50 at least | 53.78 | model |
| Phase noise at 1 MHz, closed loop (dBc/Hz) | -112 at most (open) | -108.09 | model |
| Phase noise at 50 kHz, closed loop (dBc/Hz) | -92 at most (open) | -76.32 | model |
| Integrated phase error, 1 kHz to 10 MHz (deg rms) | 1 at most (open) | 5.41 | model |
| Reference spur at 16 MHz (dBc) | -60 at most | -67.8 | model |
| Wide-gear phase margin, worst of vfine 0.3, 0.6 and 0.9 V (deg) | 45 at least | 49.81 | model |
| Lock after the search, worst of 2412 and 2484 MHz (us) | 40 at most (open) | 55.7 | model |
| Modulator mean ratio error over 2^16 cycles (1/65536) | 0 | 0 | sdm bench |
| Modulator noise slope (dB per decade) | 58 to 62 | 59.17 to 60.18 | sdm bench |
| Loop logic failures / unknown outputs after reset | 0 | 0 / 0 | synth_logic bench |
| Loop logic setup slack at 750 MHz, slow corner (ns) | 0 at least | 0.038 | flow |

The model's figures at every corner, its parameters and its equations are
in doc/synth_model.rst. The four rows marked open miss at first cut and
stand in `signoff/pending` with their figures. The pump's in-band noise sets
most of them, because its up switch conducts for 4.9 ns a cycle to carry
the reset overlap and the offset sink. For 22.5 us after the closing a
wide gear runs the pump at 8.6 times its current, R2 and R3 at a third and
the slow path six times faster. The lock then takes 55.7 us from above and
40.9 us from below at typical (synth_model). The return level of 0.15 V
that the band needs also flattens the fine curve above vset, to 15.6
MHz/V at vfine 0.9 V, and at fast_cold the slope of 12.0 MHz/V there puts
the slow path's zero at 3.5 kHz and the margins at 42.4 and 35.2 degrees
(judged at typical; doc/synth_model.rst gives every corner). At slow_hot
from above, vfine stays near 0.98 V and the lock takes 270.5 us. The whole
loop on transistors with its logic by d_cosim (make synth-agree) runs
outside CI beside the model's per-cycle run from the same state, with the
pump started from its state at lock, which a run of the pump and bias alone
gives. Its last recorded run at typical stopped on 'timestep too small' at
the first reference edge, so the comparison is not shown yet (design notes,
section 32.5). Its runs predate the wide gear, and the bench has not run
since that landed.

make synth-crossings runs the loop's block benches at the first six of the
macro's crossed corners (doc/results/synth_crossings.txt). The MMD front stopped
dividing at 85 C and 1.08 V with fast passives in its first run and was
repaired (design notes, section 32.7). In the recorded run every block
meets its rows there but two. vset, 10 uA into one rppd, reads 495.6 to
707.6 mV against 540 to 660 at four crossings, because the resistor's own
corner spread fills that window. The slow path's output mirror gives its
direction check the wrong sign with fast MOS at 85 C and 1.08 V. Both stand
open in `signoff/pending`. That run predates both gears and the VCO tail
that saturates above 1.2 V, whose larger bias diode the MMD front's and
the bias bench's copies now carry, and the loop's blocks have not run at
the crossings since.

Two planted faults stand in signoff/synth.toml. The pump's replica drawn
at the up source's full width sets up to a quarter of dn; cp_match catches
it, and so does the model's bench, whose detector run then finds no full
current and gives no figure. The modulator's second stage fed from the
third stage's residue is caught by the sdm bench's noise slope.

## 3 Use

Run the LO at typical and print its figures:

    make lo

Run the tests and the whole sign-off (this is what CI runs):

    make check

The sign-off uses `signoff`, a tool the project needs and does not contain.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in `signoff/pending`. The flow also
needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with
the stock flow scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest,
and the IHP SG13G2 kit under `$PDK_ROOT`.

Build the drawn cells' layouts (divider, vco_core, tank) under
build/layout, or their pictures in doc/, with `make layout` and
`make layout-png`. `make logic` runs the logic testbench and reset test, and
`make flow` takes raglo_trim through the stock OpenROAD flow. `make
extracted` writes the drawn cells' extracted netlists with each device's
fingers merged, which the whole-circuit benches simulate. `make cosim`
compiles the loop's divider logic and modulator for ngspice's d_cosim, and
`make synth-agree` runs the whole loop on transistors at typical (70
CPU-minutes in one run after 7 for the pump and bias alone, and 8 for the
model's block runs beside them). Longer runs
whose results are kept in `doc/results/` are `make settle` (the settle
bench at every corner, about 25 minutes a corner), `make slow-nodes` (the lo
deck's slow nodes at every corner), `make crossings` (every block's bench
at the crossed corners), `make synth-crossings` (the loop's block benches
at six of them), `make
headroom` (the divider's Vds - Vdsat on the schematic), `make curves` (the
model's tuning curves of every code at every corner, about 36 CPU-minutes)
and `make quad300` (300 mismatch samples at typical, about 320 CPU-minutes). The
datasheet plots in `doc/plots/` are drawn by `make plots`, which needs
matplotlib, from make curves and the last whole sign-off run.

## 4 Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells of the macro (tank, vco_core, divider, lo_buffer, fb_buffer, bias) and of the loop (pfd, charge_pump, loop_filter, coarse, mmd_front, retime, synth_bias) |
| spice/ | the levels above the cells (vco, raglo, raglo_synth), the estimated wire loads and the inductor model |
| rtl/ | raglo_trim, the band-select logic, raglo_model, the real-number model, and the loop's logic (raglo_synth_ctl, raglo_sdm, mmd_back, their flow top and the d_cosim wrapper) |
| benches/ | ngspice decks and SystemVerilog testbenches, one per bench, the crossed corners and the plot runs |
| scripts/ | waveform measurements, the band-code search, the model's characterisation, the finger merge, the logic and flow benches, the loop model, the plots |
| flow/ | the stock OpenROAD flow's configurations and constraints for raglo_trim and the loop's logic |
| layout/ | the Magic Tcl scripts of the divider, the VCO core and the tank, and their GDS and picture steps |
| signoff/ | sign-off configurations (the macro, the loop, and each drawn cell alone), the locked limits, the loop's own limits, the open items |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | datasheet, design review, design notes, the loop model's description, plots, the layout pictures and recorded runs |
