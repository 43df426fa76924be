# RAGLO

RAGLO is a trimmed quadrature LO macro for a 2.4 GHz ISM direct-conversion
radio, at transistor level on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). An
LC VCO runs at twice the carrier, 4.82 to 4.97 GHz, so that the power
amplifier can't pull it. A divide-by-two of two source-coupled latches gives
I and Q at 2412 to 2484 MHz, and CML buffers drive the mixers (300 fF per
side). A 4-bit switched-MIM array selects the band, and a band-select search
picks the code at production test. The supply is 1.08 to 1.32 V over -20 to
85 C.

```
 ibias, en --> bias ------------------------------------------------+
                |                                                  |
 vtune -------> tank <-- band[3:0]                                 |
                |                                                  |
 inductor ===== vco_core --vco_p/n--> divider --I--+--> lo_buffer --> lo_i_p/n
  (lumped,      (RC-filtered          (AC-coupled  +--> fb_buffer --> fb_p/n
   Q = 10)       pMOS tail)            clock)      |
                                                   +-Q-+--> lo_buffer --> lo_q_p/n
                                                       +--> fb_buffer (dummy load)

 ref_clk, fb_div, trim, band_fuse[3:0], rst_n --> raglo_trim --> band[3:0],
                                  trim_done, trim_fail, trim_code[3:0]
```

The tank sets the design apart. Inversion-mode pMOS varactors, with
source, drain and well on vtune, sit in series with MIM capacitors whose
midpoints return through rppd to a 0.2 V level derived from the bias
current and filtered by 400 kOhm and 10 pF. The tuning curve therefore does
not move with the supply, while the band array moves the centre. The logic
block raglo_trim, in SystemVerilog, finds the band code at production test,
and the real-number model raglo_model solves the output frequency and
amplitude from the blocks' large-signal admittances. The datasheet is doc/datasheet.rst.

## 1 Results

The table gives the main figures at the four locked corners. The divider
is the extracted layout (capacitance only) in every transistor figure; the
other blocks are schematics. Each figure comes from one whole run
`signoff run signoff/raglo.toml` on this design, which ends SIGNOFF PASS,
except the trim error and the model's agreement. These come from single
runs of the trim and model benches (signoff sim) after the model was
changed to solve the oscillation from block admittances (design notes,
section 18), and the trim error is on the model.

| Figure | Specification | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Output, code 8, 0.6 V (MHz) | 2412 to 2484 at typical | 2436.2 | | | |
| Q lag behind I, code 8 (deg) | 88 to 92 | 90.25 | 90.26 | 90.23 | 90.20 |
| Supply current (mA) | 20 at most, typical | 14.42 | | | |
| f at 0.2 V, trimmed code (MHz) | 2484 at least | 2563.0 | 2593.5 | 2604.3 | 2540.4 |
| f at 1.0 V, trimmed code (MHz) | 2412 at most | 2321.5 | 2335.4 | 2346.6 | 2307.9 |
| Output swing, trimmed code, I (mVpp) | 600 at least | 1184 | 1051 | 923 | 1251 |
| Output swing, trimmed code, Q (mVpp) | 600 at least | 1183 | 1050 | 921 | 1249 |
| Start-up t90, I (ns) | 200 at most | 17.4 | 22.4 | 25.4 | 14.0 |
| Start-up t90, Q (ns) | 200 at most | 17.5 | 22.1 | 25.1 | 14.1 |
| Trim error at 0.6 V, model (MHz) | -20 to 20 | +5.26 | +5.38 | -4.52 | -1.68 |
| Model against transistors, worst of nine (%) | 1 at most, typical | 0.79 | | | |
| Model against transistors, held-out points (%) | 1 at most, typical | 0.53 | | | |
| Supply pushing, code 8 (MHz/V) | | -113.7 | | | |
| Idle current, en low (uA) | | 279 | 245 | 249 | 314 |
| Phase noise at 1 MHz, estimate (dBc/Hz) | -112 (stretch) | -115.3 | -115.6 | -112.3 | -116.0 |

Over 30 fixed-seed mismatch samples at typical the quadrature error lies
within -0.59 and +1.35 degrees (mean and 3 sigma, against 2) and the
amplitude imbalance within -0.11 and +0.11 dB (against 0.3). The nominal
circuit's Q lags I by 0.2 to 0.26 degree more than 90, which that figure
includes. Over 300 samples (make quad300) the sigma is 0.332 degree, and
the 3 sigma bounds are -0.74 to +1.25 degrees and -0.10 to +0.09 dB. The phase-noise figure is an estimate from `.noise` and the
stated tank Q of 10, not a periodic noise analysis. It adds the Leeson term
of the core to the FM noise of every resistor in the tank's bias network.
The idle current comes from `signoff sim` of the idle bench at each corner.

The band-select logic passes its self-checking testbench around the model
(0 failures) and its reset test in Icarus (0 unknown outputs), and goes
through the stock OpenROAD flow with 7.526 and 0.296 ns of setup and hold
slack at the slow corner, 8.970 and 0.125 ns at the fast corner, with a 5%
derate, and no routing violation. Three planted faults are caught: an open
VCO tail (lo_typical), band bit 3's switch wired to band2 (trim_accuracy)
and a count taken without its acknowledge (logic_bench).

The drawn divider is signed off alone by `signoff run signoff/divider.toml`
(SIGNOFF PASS): DRC clean, LVS matched, 5014 um2. Clocked at 4968 MHz from
a source no stronger than the VCO, extracted, its smaller output swing is
1176 mVpp at typical, 856 at slow_cold, 757 at slow_hot and 1392 at
fast_cold (600 at least). A layout fault is caught by LVS.

Every binding row also holds at six crossed corners outside CI (slow MOS
with fast passives, cold and hot; slow and cold at 1.32 V; typical and
fast MOS at 85 C and 1.08 V; fast MOS with slow passives at 1.32 V), kept
in `doc/results/crossings.txt` by `make crossings`, run before the gate
return filter was added, which moves no DC level. `signoff/pending` lists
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

Build the divider layout, or its picture, with `make layout` and
`make layout-png`. `make logic` runs the logic testbench and reset test, and
`make flow` takes raglo_trim through the stock OpenROAD flow. Longer runs
whose results are kept in `doc/results/` are `make crossings` (every
block's bench at the crossed corners, about 120 CPU-minutes), `make
headroom` (the divider's Vds - Vdsat on the schematic), `make curves` (the
model's tuning curves of every code at every corner, about 36 CPU-minutes)
and `make quad300` (300 mismatch samples at typical, about 320 CPU-minutes). The
datasheet plots in `doc/plots/` are drawn by `make plots`, which needs
matplotlib, from make curves and the last whole sign-off run.

## 3 Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tank, vco_core, divider, lo_buffer, fb_buffer, bias |
| spice/ | the levels above the cells (vco, raglo) and the inductor model |
| rtl/ | raglo_trim, the band-select logic, and raglo_model, the real-number model |
| benches/ | ngspice decks and SystemVerilog testbenches, one per bench, the crossed corners and the plot runs |
| scripts/ | waveform measurements, the band-code search, the model's characterisation, the logic and flow benches, the plots |
| flow/ | the stock OpenROAD flow's configuration and constraints for raglo_trim |
| layout/ | the divider's Magic Tcl script and its GDS and picture steps |
| signoff/ | sign-off configurations, the locked limits, the open items |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | datasheet, design review, design notes, plots, the layout picture and recorded runs |
