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
```

The tank sets the design apart. Inversion-mode pMOS varactors, with
source, drain and well on vtune, sit in series with MIM capacitors whose
midpoints return through rppd to a 0.2 V level derived from the bias
current. The tuning curve therefore does not move with the supply, while
the band array moves the centre.

## 1 Results

The table gives the main figures of the second transistor-level cut at the
four locked corners. The divider is the extracted layout (capacitance only)
in every figure; the other blocks are schematics. Each figure comes from
one whole run `signoff run signoff/raglo.toml` on this design.

| Figure | Specification | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Output, code 8, 0.6 V (MHz) | 2412 to 2484 at typical | 2435.2 | | | |
| Q lag behind I, code 8 (deg) | 88 to 92 | 90.25 | 90.27 | 90.24 | 90.20 |
| Supply current (mA) | 20 at most, typical | 14.42 | | | |
| f at 0.2 V, trimmed code (MHz) | 2484 at least | 2562.5 | 2593.0 | 2603.5 | 2540.0 |
| f at 1.0 V, trimmed code (MHz) | 2412 at most | 2321.2 | 2334.9 | 2346.2 | 2307.6 |
| Output swing, trimmed code, I (mVpp) | 600 at least | 1184 | 1051 | 923 | 1251 |
| Output swing, trimmed code, Q (mVpp) | 600 at least | 1183 | 1050 | 922 | 1249 |
| Start-up t90, I (ns) | 200 at most | 17.7 | 22.9 | 25.8 | 14.4 |
| Start-up t90, Q (ns) | 200 at most | 17.8 | 23.0 | 25.9 | 14.5 |
| Supply pushing, code 8 (MHz/V) | | -110.2 | | | |
| Phase noise at 1 MHz, Leeson estimate (dBc/Hz) | -112 (stretch) | -122.0 | -123.7 | -120.1 | -122.7 |

Over 30 fixed-seed mismatch samples at typical the quadrature error lies
within -0.86 and +1.33 degrees (mean and 3 sigma, against 2) and the
amplitude imbalance within -0.11 and +0.09 dB (against 0.3). The nominal
circuit's Q lags I by 0.2 to 0.27 degree more than 90, which that figure
includes. The phase-noise figure is an estimate from `.noise` at the
core's balance point and the stated tank Q of 10, not a periodic noise
analysis, and it leaves out the FM noise of the varactors' bias network,
which a hand estimate puts near -111.5 dBc/Hz (open in `signoff/pending`).

The drawn divider is signed off alone by `signoff run signoff/divider.toml`
(SIGNOFF PASS): DRC clean, LVS matched, 5014 um2. Clocked at 4968 MHz from
a source no stronger than the VCO, extracted, its smaller output swing is
1176 mVpp at typical, 856 at slow_cold, 757 at slow_hot and 1392 at
fast_cold (600 at least).

Every binding row also holds at six crossed corners outside CI (slow MOS
with fast passives, cold and hot; slow and cold at 1.32 V; typical and
fast MOS at 85 C and 1.08 V; fast MOS with slow passives at 1.32 V), kept
in `doc/results/crossings.txt` by `make crossings`. The figures are on the
schematic of every block but the divider, which is extracted. The
real-number model, the trim logic and the other open items stand in
`signoff/pending` with their reasons.

## 2 Use

Run the LO at typical and print its figures:

    make lo

Run the tests and the whole sign-off (this is what CI runs):

    make check

The sign-off uses `signoff`, a tool the project needs and does not contain.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in `signoff/pending`. The flow also
needs ngspice, xschem, Magic, KLayout, Python 3 with NumPy and pytest, and
the IHP SG13G2 kit under `$PDK_ROOT`.

Build the divider layout, or its picture, with `make layout` and
`make layout-png`. Longer runs whose results are kept in `doc/results/`
are `make crossings` (every block's bench at the crossed corners, about
120 CPU-minutes), `make headroom` (the divider's Vds - Vdsat on the
schematic) and `make quad300` (300 mismatch samples, last run on the first
cut).

## 3 Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tank, vco_core, divider, lo_buffer, fb_buffer, bias |
| spice/ | the levels above the cells (vco, raglo) and the inductor model |
| benches/ | ngspice decks, one per bench, and the crossed corners |
| scripts/ | waveform measurements and the band-code search |
| layout/ | the divider's Magic Tcl script and its GDS and picture steps |
| signoff/ | sign-off configurations, the locked limits, the open items |
| tests/ | tests of the scripts, test inputs and planted faults |
| doc/ | design review, design notes, the layout picture and recorded runs |
