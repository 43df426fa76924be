# RAGLO

RAGLO is a trimmed quadrature LO macro for a 2.4 GHz ISM direct-conversion
radio, at transistor level on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). An
LC VCO runs at twice the carrier, 4.82 to 4.97 GHz, so that the power
amplifier can't pull it. A divide-by-two of two source-coupled latches gives
I and Q at 2412 to 2484 MHz, and CML buffers drive the mixers (300 fF per
side). A 4-bit switched-MIM array selects the band, a band-select search
picks the code at production test, and a fine varactor pair on vfine gives
a synthesizer loop its tuning input. The inductor lies outside the macro,
between ind_p and ind_n. The tank, the VCO core and the divider are drawn.
The supply is 1.08 to 1.32 V over -20 to 85 C.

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
midpoints return through rppd to a level of about 0.2 V, 3 mA from a
mirror of the bias current into 64 Ohm. The mirror's gate, not the level,
is filtered (400 kOhm and 20 pF), so neither the enable step nor the
varactors' gate leakage moves the level for longer than a few nanoseconds,
and the tuning curve does not move with the supply. The band array moves
the centre, and a smaller pair on vfine tunes finely. The logic block
raglo_trim, in SystemVerilog, finds the band code at production test, and
the real-number model raglo_model solves the output frequency and amplitude
from the blocks' large-signal admittances. The datasheet is
doc/datasheet.rst.

## 1 Results

The table gives the main figures at the four locked corners, from one
whole .ci/run in a fresh clone on 21 December 2026 (the CI run below). Its
specification rows all ended met or pending, and the three drawn cells'
configurations passed. Its three faults of signoff/raglo.toml did not
build or run on the drawn cells, which was repaired after the run and
checked by a run of the faults alone (design notes, section 30). The tank,
the VCO core and the divider are their extracted layouts (capacitance
only) in every transistor figure, simulated with each device's fingers
merged, and the buffers and bias block are schematics with estimated wire
loads. The trim error is on the model, from block runs at each corner.

| Figure | Specification | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Output, code 8, 0.6 V (MHz) | 2412 to 2484 at typical | 2449.1 | | | |
| Q lag behind I, code 8 (deg) | 88 to 92 | 90.02 | 90.02 | 89.99 | 90.01 |
| Supply current (mA) | 20 at most, typical | 17.39 | | | |
| f at 0.2 V, trimmed code (MHz) | 2484 at least | 2522.1 | 2520.8 | 2526.8 | 2489.0 |
| f at 1.0 V, trimmed code (MHz) | 2412 at most | 2371.2 | 2366.5 | 2371.7 | 2345.9 |
| Output swing, trimmed code, I (mVpp) | 600 at least | 1192.4 | 1072.1 | 941.5 | 1259.4 |
| Output swing, trimmed code, Q (mVpp) | 600 at least | 1191.2 | 1071.1 | 939.2 | 1257.9 |
| Start-up t90, I (ns) | 200 at most | 17.42 | 21.96 | 25.30 | 14.19 |
| Start-up t90, Q (ns) | 200 at most | 17.52 | 22.06 | 25.01 | 14.29 |
| Trim error at 0.6 V, model (MHz) | -20 to 20 | -8.60 | -1.95 | -9.04 | -6.69 |
| Model against transistors, worst of nine (%) | 1 at most, typical | 0.323 | | | |
| Model against transistors, held-out points (%) | 1 at most, typical | 0.108 | | | |
| Frequency 1 us after en less settled (MHz) | -4 to 4, slow_hot | | | 0.13 | |
| Fine tuning slope, vfine 0.6 V (MHz/V) | 40 to 70 | 49.62 | 54.89 | 66.27 | 41.64 |
| Fine range, vfine 0.6 to 0.3 V (MHz) | 20 at least (open) | 12.30 | 12.10 | 14.56 | 10.98 |
| Fine range, vfine 0.6 to 0.9 V (MHz) | 20 at least (open) | 14.06 | 16.80 | 16.12 | 12.12 |
| Code 0, vfine and vtune 0.6 V (MHz) | 2472 at least | 2586.8 | 2678.2 | 2676.0 | 2489.3 |
| Code 15, vfine and vtune 0.6 V (MHz) | 2424 at most | 2345.2 | 2391.0 | 2382.2 | 2294.9 |
| Supply pushing, code 8 (MHz/V) | -200 to 200, typical | -170.0 | | | |
| Idle current, en low (uA) | 400 at most | 175.2 | 152.2 | 154.0 | 200.4 |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -112 (stretch) | -116.2 | -116.1 | -113.0 | -118.2 |

Over 30 fixed-seed mismatch samples at typical the quadrature error lies
within -1.22 and +1.51 degrees (mean and 3 sample sigma of the 30 samples'
printed figures, against 2) and the amplitude imbalance within -0.11 and
+0.10 dB (against 0.3). The record of 300 samples (make quad300,
doc/results/quad300.txt) predates the drawn VCO and was not rerun. The
phase-noise figure is an estimate from `.noise` and the stated tank Q of
10, not a periodic noise analysis. It adds the Leeson term of the core to
the FM noise of every varactor gate and of the band array. The sources
that drive vtune and vfine are not part of the macro and are not counted;
the datasheet gives the term of a 10 kOhm source on each. The two
fine-range rows are out of reach with this varactor (design notes, section
25) and stand open in `signoff/pending` with their figures.

The settle bench at slow_hot starts the whole macro from en low and finds
the output 1 us after en 0.13 MHz above its value at 1.08 us, with the
return level's filtered mirror gate moving 9.4 uV between the two windows.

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

## 2 Use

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
`make flow` takes raglo_trim through the stock OpenROAD flow. Longer runs
whose results are kept in `doc/results/` are `make settle` (the settle
bench at every corner, about 25 minutes a corner), `make slow-nodes` (the lo
deck's slow nodes at every corner), `make crossings` (every block's bench
at the crossed corners), `make
headroom` (the divider's Vds - Vdsat on the schematic), `make curves` (the
model's tuning curves of every code at every corner, about 36 CPU-minutes)
and `make quad300` (300 mismatch samples at typical, about 320 CPU-minutes). The
datasheet plots in `doc/plots/` are drawn by `make plots`, which needs
matplotlib, from make curves and the last whole sign-off run.

## 3 Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tank, vco_core, divider, lo_buffer, fb_buffer, bias |
| spice/ | the levels above the cells (vco, raglo), the estimated wire loads and the inductor model |
| rtl/ | raglo_trim, the band-select logic, and raglo_model, the real-number model |
| benches/ | ngspice decks and SystemVerilog testbenches, one per bench, the crossed corners and the plot runs |
| scripts/ | waveform measurements, the band-code search, the model's characterisation, the logic and flow benches, the plots |
| flow/ | the stock OpenROAD flow's configuration and constraints for raglo_trim |
| layout/ | the Magic Tcl scripts of the divider, the VCO core and the tank, and their GDS and picture steps |
| signoff/ | sign-off configurations (the macro, and each drawn cell alone), the locked limits, the open items |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | datasheet, design review, design notes, plots, the layout picture and recorded runs |
